* CML 2:1 mux
.subckt cml_mux ap an bp bn selp seln yp yn vbn vcc vss
* loads, 0.3 V swing at 2 mA
xrlp vcc yp vss rppd w=4u l=2.17u b=0
xrln vcc yn vss rppd w=4u l=2.17u b=0

* input a
xqa1 yn ap ea vss npn13G2 Nx=1  $ 2 mA near peak fT
xqa2 yp an ea vss npn13G2 Nx=1

* input b
xqb1 yn bp eb vss npn13G2 Nx=1
xqb2 yp bn eb vss npn13G2 Nx=1

* select pair, C-level bases
xqs1 ea selp es vss npn13G2 Nx=1
xqs2 eb seln es vss npn13G2 Nx=1

* tail
xmt es vbn vss vss sg13_lv_nmos w=4u l=0.5u m=8  $ 2 mA

* wire loads
cwyp yp vss 5f
cwyn yn vss 5f
cwea ea vss 1f
cweb eb vss 1f
cwes es vss 1f
.ends cml_mux
