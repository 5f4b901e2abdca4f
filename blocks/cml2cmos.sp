* CML to CMOS converter
.subckt cml2cmos inp inn out vbn vcc vdd vss
* input followers, one VBE down
xqfp vcc inp ep vss npn13G2 Nx=1  $ about 0.23 mA with its divider and pull-down
xqfn vcc inn en vss npn13G2 Nx=1

* dividers to the lv gates
* The ratio scales the shift with vcc and VBE, so the high gate level stays near 1.05 V at ff.
* At 2.7 and 6.3 kohm a side draws 0.23 mA, and the 54 fF speed-up carries the edges.
xr1p ep gp vss rppd w=2u l=20.4u b=0  $ 2.7 kohm
xr2p gp vss vss rppd w=2u l=48u b=0  $ 6.3 kohm
xr1n en gn vss rppd w=2u l=20.4u b=0
xr2n gn vss vss rppd w=2u l=48u b=0
xc1p ep gp cap_cmim w=6u l=6u  $ 54 fF speed-up across the top resistor
xc1n en gn cap_cmim w=6u l=6u
xmfp gp vbn vss vss sg13_lv_nmos w=1.33u l=0.5u m=1  $ 83 uA pull-down, scaled with the divider current
xmfn gn vbn vss vss sg13_lv_nmos w=1.33u l=0.5u m=1

* true amplifier, a low while inp is high
xma1 da gn sa vss sg13_lv_nmos w=12u l=0.13u ng=8  $ wide pair switches 500 uA on 0.4 Vppd
xma2 a gp sa vss sg13_lv_nmos w=12u l=0.13u ng=8
xmat sa vbn vss vss sg13_lv_nmos w=4u l=0.5u m=2  $ 500 uA
xma3 da da vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4
xma4 a da vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4

* complement amplifier, ab low while inn is high
xmb1 db gp sb vss sg13_lv_nmos w=12u l=0.13u ng=8
xmb2 ab gn sb vss sg13_lv_nmos w=12u l=0.13u ng=8
xmbt sb vbn vss vss sg13_lv_nmos w=4u l=0.5u m=2
xmb3 db db vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4
xmb4 ab db vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4

* first inverters
xmi1n b a vss vss sg13_lv_nmos w=2u l=0.13u
xmi1p b a vdd vdd sg13_lv_pmos w=4u l=0.13u
xmj1n bb ab vss vss sg13_lv_nmos w=2u l=0.13u
xmj1p bb ab vdd vdd sg13_lv_pmos w=4u l=0.13u

* weak cross-coupled pairs
* They pull the two chains to switch together, so the edge errors of the two amplifiers average out.
xmk1n bb b vss vss sg13_lv_nmos w=0.5u l=0.13u
xmk1p bb b vdd vdd sg13_lv_pmos w=1u l=0.13u
xmk2n b bb vss vss sg13_lv_nmos w=0.5u l=0.13u
xmk2p b bb vdd vdd sg13_lv_pmos w=1u l=0.13u

* second inverters
xmi2n c b vss vss sg13_lv_nmos w=6u l=0.13u
xmi2p c b vdd vdd sg13_lv_pmos w=12u l=0.13u
xmj2n cb bb vss vss sg13_lv_nmos w=6u l=0.13u
xmj2p cb bb vdd vdd sg13_lv_pmos w=12u l=0.13u
xml1n cb c vss vss sg13_lv_nmos w=0.5u l=0.13u
xml1p cb c vdd vdd sg13_lv_pmos w=1u l=0.13u
xml2n c cb vss vss sg13_lv_nmos w=0.5u l=0.13u
xml2p c cb vdd vdd sg13_lv_pmos w=1u l=0.13u

* output driver
xmo3n out c vss vss sg13_lv_nmos w=20u l=0.13u ng=2  $ sized for ten branch clock inputs and 60 fF of wire
xmo3p out c vdd vdd sg13_lv_pmos w=40u l=0.13u ng=4

* wire loads
cwep ep vss 2f
cwen en vss 2f
cwgp gp vss 3f
cwgn gn vss 3f
cwa a vss 2f
cwab ab vss 2f
cwb b vss 2f
cwbb bb vss 2f
cwc c vss 2f
cwcb cb vss 2f
cwout out vss 5f
.ends cml2cmos
