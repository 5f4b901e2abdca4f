* Control level shifter, 1.2 V to 2.5 V
.subckt level_up a y vcc vdd vss
* invert input
xip ab a vdd vdd sg13_lv_pmos w=1u l=0.13u
xin ab a vss vss sg13_lv_nmos w=0.5u l=0.13u

* pull down
xnb yb a vss vss sg13_hv_nmos w=2u l=0.45u  $ 4x the pMOS, to flip it with 1.14 V on thick oxide
xny y ab vss vss sg13_hv_nmos w=2u l=0.45u

* cross-coupled pull up
xpb yb y vcc vcc sg13_hv_pmos w=0.5u l=0.45u
xpy y yb vcc vcc sg13_hv_pmos w=0.5u l=0.45u
.ends level_up
