* Bias reference
.subckt bias iref vbn vss
* mirror reference, the unit tail device of every block
xmd iref iref vss vss sg13_lv_nmos w=4u l=0.5u m=1  $ 250 uA sets vbn about 0.72 V
xrg iref vbn vss rppd w=1u l=10u b=0  $ 2.6 kohm with the decap filters tail noise near 20 MHz
xcd vbn vss cap_cmim w=20u l=20u  $ 0.6 pF decap against clock kickback from the tails
cwiref iref vss 20f
cwvbn vbn vss 50f
.ends bias
