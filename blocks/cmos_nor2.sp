* CMOS NOR2
.subckt cmos_nor2 a b y vdd vss wn=0.3u wp=0.8u
xpa m a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xpb y b m vdd sg13_lv_pmos w={wp} l=0.13u
xna y a vss vss sg13_lv_nmos w={wn} l=0.13u
xnb y b vss vss sg13_lv_nmos w={wn} l=0.13u
cwy y vss 1f
.ends cmos_nor2
