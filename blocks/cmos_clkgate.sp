* CMOS clock gate
* gck pulses high while ck is high, in cycles whose enable was high when ck rose. The enable latch
* is open while ck is low and its output settles before ckn falls a stage after ck rises, so gck
* cannot glitch when en moves.
.subckt cmos_clkgate en ck ckn gck vdd vss
* latch phase
xi1 ck ckb vdd vss cmos_inv wn=0.3u wp=0.6u

* enable latch, open while ck is low
xnl en ckb m1 vss sg13_lv_nmos w=0.4u l=0.13u
xpl en ck m1 vdd sg13_lv_pmos w=0.4u l=0.13u
xpm enb m1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xnm enb m1 vss vss sg13_lv_nmos w=0.4u l=0.13u
xpk k enb vdd vdd sg13_lv_pmos w=0.15u l=0.13u  $ weak keeper
xnk k enb vss vss sg13_lv_nmos w=0.15u l=0.13u
xnf k ck m1 vss sg13_lv_nmos w=0.15u l=0.13u
xpf k ckb m1 vdd sg13_lv_pmos w=0.15u l=0.13u

* gate, sized to rise with an inverter on ckn
xg ckn enb gck vdd vss cmos_nor2 wn=1u wp=5u

cwm enb vss 0.5f
.ends cmos_clkgate
