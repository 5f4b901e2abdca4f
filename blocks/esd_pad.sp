* Receiver pad with ESD
.subckt esd_pad pad vcc vss
* ESD diodes, three whole 2 kV pairs
xdup1 vcc pad vss diodevdd_2kv  $ each pair 45.7 fF at the tt pad bias of 1.51 V
xddn1 vcc pad vss diodevss_2kv
xdup2 vcc pad vss diodevdd_2kv
xddn2 vcc pad vss diodevss_2kv
xdup3 vcc pad vss diodevdd_2kv
xddn3 vcc pad vss diodevss_2kv

* remainder to 150 fF
* The antenna diode's series resistance (about 11 kohm at this size) hides its capacitance
* above a few hundred MHz, so at 8 GHz the pad shows close to the 137 fF of the pairs alone.
xdc vss pad dantenna w=4.4u l=4.4u  $ 13 fF at 1.51 V reverse bias, 150.1 fF in all

* pad metal, estimated since the kit's bondpad model is empty
cwpad pad vss 25f
.ends esd_pad
