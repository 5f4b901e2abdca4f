* CMOS flip-flop, falling edge
* The clock reaches the transmission gates directly and through one inverter, a stage less than the
* rising-edge flip-flop, so q follows the falling clock edge sooner.
.subckt cmos_dffn d clkn q qb vdd vss
* clock phase
xpc ckp clkn vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xnc ckp clkn vss vss sg13_lv_nmos w=0.4u l=0.13u

* master, open while clkn is high
xnm1 d clkn m1 vss sg13_lv_nmos w=0.4u l=0.13u
xpm1 d ckp m1 vdd sg13_lv_pmos w=0.4u l=0.13u
xpm2 m2 m1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xnm2 m2 m1 vss vss sg13_lv_nmos w=0.4u l=0.13u
xpm3 m3 m2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u  $ weak keeper
xnm3 m3 m2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xnm4 m3 ckp m1 vss sg13_lv_nmos w=0.15u l=0.13u
xpm4 m3 clkn m1 vdd sg13_lv_pmos w=0.15u l=0.13u

* slave, open while clkn is low
xns1 m2 ckp s1 vss sg13_lv_nmos w=0.4u l=0.13u
xps1 m2 clkn s1 vdd sg13_lv_pmos w=0.4u l=0.13u
xps2 q s1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xns2 q s1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xps3 s3 q vdd vdd sg13_lv_pmos w=0.15u l=0.13u  $ weak keeper
xns3 s3 q vss vss sg13_lv_nmos w=0.15u l=0.13u
xns4 s3 clkn s1 vss sg13_lv_nmos w=0.15u l=0.13u
xps4 s3 ckp s1 vdd sg13_lv_pmos w=0.15u l=0.13u

* complement output
xpq qb q vdd vdd sg13_lv_pmos w=0.4u l=0.13u
xnq qb q vss vss sg13_lv_nmos w=0.2u l=0.13u

* wire loads
cwck ckp vss 1f
cwm m2 vss 0.5f
cwq q vss 1f
.ends cmos_dffn
