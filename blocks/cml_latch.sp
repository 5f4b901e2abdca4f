* CML latch
.subckt cml_latch dp dn clkp clkn qp qn vbn vcc vss units=8
* loads: 1200 ohm / units, 0.3 V swing at 250 uA a unit
xrlp vcc qp vss rppd w={units*0.5u} l=2.17u b=0
xrln vcc qn vss rppd w={units*0.5u} l=2.17u b=0

* track pair
xq1 qn dp et vss npn13G2 Nx=1  $ 2 mA at Nx=1 sits just under peak fT
xq2 qp dn et vss npn13G2 Nx=1

* hold pair, cross-coupled
xq3 qn qp eh vss npn13G2 Nx=1
xq4 qp qn eh vss npn13G2 Nx=1

* clock pair, C-level bases
* At the crossing of a 2 mA latch an Nx=2 device has 34 mV less VBE than Nx=1 at ss_cold, which the
* tail needs, and half the emitter resistance, so it switches fully on the 0.25 V clock. Latches of
* 1 mA and less keep Nx=1.
xq5 et clkp ec vss npn13G2 Nx={units>=8?2:1}
xq6 eh clkn ec vss npn13G2 Nx={units>=8?2:1}

* tail
xmt ec vbn vss vss sg13_lv_nmos w=4u l=0.5u m={units}  $ units x 250 uA mirror of vbn

* wire loads
cwqp qp vss 4f
cwqn qn vss 4f
cwet et vss 1f
cweh eh vss 1f
cwec ec vss 1f
.ends cml_latch
