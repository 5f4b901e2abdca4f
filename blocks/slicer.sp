* Slicer with threshold summer
.subckt slicer inp inn clkp clkn qp qn thrp thrn vbn vcc vss
* summer loads, also the DAC load
xrlp vcc thrp vss rppd w=1u l=1.62u b=0  $ 457 ohm, 0.23 V drop at 0.5 mA keeps the latch clock pair out of saturation
xrln vcc thrn vss rppd w=1u l=1.62u b=0

* degenerated input pair
* Split tails with the degeneration between the emitters leave no DC drop in it.
xq1 thrn inp e1 vss npn13G2 Nx=1  $ 0.5 mA, small base for the 8 fF input budget
xq2 thrp inn e2 vss npn13G2 Nx=1
xrd e1 e2 vss rppd w=1u l=3.6u b=0  $ 1.2 kohm, gain 0.8 and linear past 400 mV
* The emitters reach 1.71 V at ff and 105 C at full pad swing, so each tail hangs below 1.1 kohm,
* which drops 0.5 to 0.6 V and still leaves the tails 0.47 V at ss_cold.
xrs1 e1 t1 vss rppd w=1u l=4u b=0  $ 1.1 kohm
xrs2 e2 t2 vss rppd w=1u l=4u b=0
xm1 t1 vbn vss vss sg13_lv_nmos w=4u l=0.5u m=2  $ 0.5 mA each side
xm2 t2 vbn vss vss sg13_lv_nmos w=4u l=0.5u m=2

* latch, holds while clkp is high
xl thrp thrn clkn clkp qp qn vbn vcc vss cml_latch units=8

* wire loads
cwthrp thrp vss 4f
cwthrn thrn vss 4f
cwinp inp vss 2f
cwinn inn vss 2f
cwe1 e1 vss 1f
cwe2 e2 vss 1f
.ends slicer
