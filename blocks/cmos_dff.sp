* CMOS flip-flop, rising edge
.subckt cmos_dff d clk q qb vdd vss
* clock phases
xpc1 ckb clk vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xnc1 ckb clk vss vss sg13_lv_nmos w=0.4u l=0.13u
xpc2 ck ckb vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xnc2 ck ckb vss vss sg13_lv_nmos w=0.4u l=0.13u

* master, open while clk is low
xnm1 d ckb m1 vss sg13_lv_nmos w=0.4u l=0.13u
xpm1 d ck m1 vdd sg13_lv_pmos w=0.4u l=0.13u
xpm2 m2 m1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xnm2 m2 m1 vss vss sg13_lv_nmos w=0.4u l=0.13u
xpm3 m3 m2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u  $ weak keeper
xnm3 m3 m2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xnm4 m3 ck m1 vss sg13_lv_nmos w=0.15u l=0.13u
xpm4 m3 ckb m1 vdd sg13_lv_pmos w=0.15u l=0.13u

* slave, open while clk is high
xns1 m2 ck s1 vss sg13_lv_nmos w=0.4u l=0.13u
xps1 m2 ckb s1 vdd sg13_lv_pmos w=0.4u l=0.13u
xps2 q s1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xns2 q s1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xps3 s3 q vdd vdd sg13_lv_pmos w=0.15u l=0.13u  $ weak keeper
xns3 s3 q vss vss sg13_lv_nmos w=0.15u l=0.13u
xns4 s3 ckb s1 vss sg13_lv_nmos w=0.15u l=0.13u
xps4 s3 ck s1 vdd sg13_lv_pmos w=0.15u l=0.13u

* complement output
xpq qb q vdd vdd sg13_lv_pmos w=0.4u l=0.13u
xnq qb q vss vss sg13_lv_nmos w=0.2u l=0.13u

* wire loads
cwck ck vss 1f
cwckb ckb vss 1f
cwm m2 vss 0.5f
cwq q vss 1f
.ends cmos_dff
