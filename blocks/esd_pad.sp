* Receiver pad with ESD
.subckt esd_pad pad vcc vss
* ESD diodes
xdup vcc pad vss diodevdd_2kv m=3.3  $ 3.3 pairs give 150 fF at the tt pad bias of 1.51 V
xddn vcc pad vss diodevss_2kv m=3.3

* pad metal, estimated since the kit's bondpad model is empty
cwpad pad vss 25f
.ends esd_pad
