* CMOS transmission-gate multiplexer, y = b when s is high
.subckt cmos_mux2 a b s sb y vdd vss
xna a sb y vss sg13_lv_nmos w=0.8u l=0.13u
xpa a s y vdd sg13_lv_pmos w=0.8u l=0.13u
xnb b s y vss sg13_lv_nmos w=0.8u l=0.13u
xpb b sb y vdd sg13_lv_pmos w=0.8u l=0.13u
cwy y vss 1f
.ends cmos_mux2
