* Slicer threshold DAC
.subckt slicer_dac c7 c6 c5 c4 c3 c2 c1 c0 thrp thrn vbn vcc vdd vss
* cascode base near 0.74 vcc
xrb1 vcc vcb vss rhigh w=0.5u l=9.5u b=0  $ 25 uA divider, keeps the cascode emitters near 1 V
xrb2 vcb vss vss rhigh w=0.5u l=27u b=0
xcb vcb vss cap_cmim w=6u l=6u  $ holds the base against switching kicks

* cascodes keep vcc off the lv cells
xqp thrp vcb casp vss npn13G2 Nx=1
xqn thrn vcb casn vss npn13G2 Nx=1
xqd vcc vcb dump vss npn13G2 Nx=1  $ takes the unused current

* keepers hold the idle cascode emitter inside the lv rating
xkp casp vbn vss vss sg13_lv_nmos w=1.1u l=4u m=1
xkn casn vbn vss vss sg13_lv_nmos w=1.1u l=4u m=1
xkd dump vbn vss vss sg13_lv_nmos w=1.1u l=4u m=1  $ at code -128 the dump carries nothing and its emitter rose to 1.38 V at ff

* complementary gates
xip0 cb0 c0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xin0 cb0 c0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xip1 cb1 c1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xin1 cb1 c1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xip2 cb2 c2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xin2 cb2 c2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xip3 cb3 c3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xin3 cb3 c3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xip4 cb4 c4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xin4 cb4 c4 vss vss sg13_lv_nmos w=0.15u l=0.13u
xip5 cb5 c5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xin5 cb5 c5 vss vss sg13_lv_nmos w=0.15u l=0.13u
xip6 cb6 c6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xin6 cb6 c6 vss vss sg13_lv_nmos w=0.15u l=0.13u
xip7 cb7 c7 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xin7 cb7 c7 vss vss sg13_lv_nmos w=0.15u l=0.13u

* magnitude cells, sign-steered
* A positive code sends its bits to thrp. A negative code sends the inverted bits and one
* extra unit to thrn, which is its magnitude, so the unused current goes to the dump.
* Each bit is m copies of one unit cell and one set of unit switches, so every cell sees the
* same switch drop and drain voltage and the bits stay in ratio at every corner.
xc0 s0 vbn vss vss sg13_lv_nmos w=0.47u l=4u m=1  $ unit near 4 uA in saturation, 2.5 mV at the input at ss; long gate for matching
xa0 pos0 cb7 s0 vss sg13_lv_nmos w=0.3u l=0.13u m=1  $ unit switch, leaves every cell at least 0.36 V of drain at ss
xb0 neg0 c7 s0 vss sg13_lv_nmos w=0.3u l=0.13u m=1
xp0 casp c0 pos0 vss sg13_lv_nmos w=0.3u l=0.13u m=1
xd0 dump cb0 pos0 vss sg13_lv_nmos w=0.3u l=0.13u m=1
xn0 casn cb0 neg0 vss sg13_lv_nmos w=0.3u l=0.13u m=1
xe0 dump c0 neg0 vss sg13_lv_nmos w=0.3u l=0.13u m=1
xc1 s1 vbn vss vss sg13_lv_nmos w=0.47u l=4u m=2
xa1 pos1 cb7 s1 vss sg13_lv_nmos w=0.3u l=0.13u m=2
xb1 neg1 c7 s1 vss sg13_lv_nmos w=0.3u l=0.13u m=2
xp1 casp c1 pos1 vss sg13_lv_nmos w=0.3u l=0.13u m=2
xd1 dump cb1 pos1 vss sg13_lv_nmos w=0.3u l=0.13u m=2
xn1 casn cb1 neg1 vss sg13_lv_nmos w=0.3u l=0.13u m=2
xe1 dump c1 neg1 vss sg13_lv_nmos w=0.3u l=0.13u m=2
xc2 s2 vbn vss vss sg13_lv_nmos w=0.47u l=4u m=4
xa2 pos2 cb7 s2 vss sg13_lv_nmos w=0.3u l=0.13u m=4
xb2 neg2 c7 s2 vss sg13_lv_nmos w=0.3u l=0.13u m=4
xp2 casp c2 pos2 vss sg13_lv_nmos w=0.3u l=0.13u m=4
xd2 dump cb2 pos2 vss sg13_lv_nmos w=0.3u l=0.13u m=4
xn2 casn cb2 neg2 vss sg13_lv_nmos w=0.3u l=0.13u m=4
xe2 dump c2 neg2 vss sg13_lv_nmos w=0.3u l=0.13u m=4
xc3 s3 vbn vss vss sg13_lv_nmos w=0.47u l=4u m=8
xa3 pos3 cb7 s3 vss sg13_lv_nmos w=0.3u l=0.13u m=8
xb3 neg3 c7 s3 vss sg13_lv_nmos w=0.3u l=0.13u m=8
xp3 casp c3 pos3 vss sg13_lv_nmos w=0.3u l=0.13u m=8
xd3 dump cb3 pos3 vss sg13_lv_nmos w=0.3u l=0.13u m=8
xn3 casn cb3 neg3 vss sg13_lv_nmos w=0.3u l=0.13u m=8
xe3 dump c3 neg3 vss sg13_lv_nmos w=0.3u l=0.13u m=8
xc4 s4 vbn vss vss sg13_lv_nmos w=0.47u l=4u m=16
xa4 pos4 cb7 s4 vss sg13_lv_nmos w=0.3u l=0.13u m=16
xb4 neg4 c7 s4 vss sg13_lv_nmos w=0.3u l=0.13u m=16
xp4 casp c4 pos4 vss sg13_lv_nmos w=0.3u l=0.13u m=16
xd4 dump cb4 pos4 vss sg13_lv_nmos w=0.3u l=0.13u m=16
xn4 casn cb4 neg4 vss sg13_lv_nmos w=0.3u l=0.13u m=16
xe4 dump c4 neg4 vss sg13_lv_nmos w=0.3u l=0.13u m=16
xc5 s5 vbn vss vss sg13_lv_nmos w=0.47u l=4u m=32
xa5 pos5 cb7 s5 vss sg13_lv_nmos w=0.3u l=0.13u m=32
xb5 neg5 c7 s5 vss sg13_lv_nmos w=0.3u l=0.13u m=32
xp5 casp c5 pos5 vss sg13_lv_nmos w=0.3u l=0.13u m=32
xd5 dump cb5 pos5 vss sg13_lv_nmos w=0.3u l=0.13u m=32
xn5 casn cb5 neg5 vss sg13_lv_nmos w=0.3u l=0.13u m=32
xe5 dump c5 neg5 vss sg13_lv_nmos w=0.3u l=0.13u m=32
xc6 s6 vbn vss vss sg13_lv_nmos w=0.47u l=4u m=64
xa6 pos6 cb7 s6 vss sg13_lv_nmos w=0.3u l=0.13u m=64
xb6 neg6 c7 s6 vss sg13_lv_nmos w=0.3u l=0.13u m=64
xp6 casp c6 pos6 vss sg13_lv_nmos w=0.3u l=0.13u m=64
xd6 dump cb6 pos6 vss sg13_lv_nmos w=0.3u l=0.13u m=64
xn6 casn cb6 neg6 vss sg13_lv_nmos w=0.3u l=0.13u m=64
xe6 dump c6 neg6 vss sg13_lv_nmos w=0.3u l=0.13u m=64

* extra unit for negative codes
xcx sx vbn vss vss sg13_lv_nmos w=0.47u l=4u m=1
xnx casn c7 sx vss sg13_lv_nmos w=0.3u l=0.13u m=1
xdx dump cb7 sx vss sg13_lv_nmos w=0.3u l=0.13u m=1

* wire loads
cwthrp thrp vss 3f
cwthrn thrn vss 3f
cwcasp casp vss 5f
cwcasn casn vss 5f
cwdump dump vss 5f
.ends slicer_dac
