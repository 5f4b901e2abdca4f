* CMOS AND-OR-invert, y = not (a and b or c)
.subckt cmos_aoi21 a b c y vdd vss
xpa m a vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xpb m b vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xpc y c m vdd sg13_lv_pmos w=1.2u l=0.13u
xna y a n vss sg13_lv_nmos w=0.6u l=0.13u
xnb n b vss vss sg13_lv_nmos w=0.6u l=0.13u
xnc y c vss vss sg13_lv_nmos w=0.3u l=0.13u
cwy y vss 1f
.ends cmos_aoi21
