* CMOS clock divider, 2 GHz to 250 and 125 MHz
* Framing rule: this one divider serves all ten 1:8 branches, and only its ld decides on which clk2g
* edge they load their bytes. Every branch therefore frames at the same bit after every power-up and
* every reset. Dividers per branch would each start in any of eight phases and scramble the word.
* Every flip-flop runs on the falling edge of clk2g, the capture edge of the branches. ld is high for
* one cycle in eight and the branches load on the edge that ends it, on which clk250 falls, half a
* clk250 period from its rising edges.
* The first Johnson stage is self-correcting, so any power-up state joins the count within eight
* cycles. rst_n passes two flip-flops and then holds the count and clk125, so both restart on a known
* clk2g edge.
.subckt cmos_div8 clk2g rst_n ld clk250 clk125 vdd vss
* clock, falling clk2g edges
xck clk2g clkb vdd vss cmos_inv wn=1.5u wp=3u  $ nine flip-flops

* reset synchroniser
xs1 rst_n clkb r1 r1b vdd vss cmos_dff
xs2 r1 clkb rsn rst vdd vss cmos_dff

* Johnson count 0000 1000 1100 1110 1111 0111 0011 0001
xj0 d0 clkb j0 j0b vdd vss cmos_dff
xj1 d1 clkb j1 j1b vdd vss cmos_dff
xj2 j1 clkb j2 j2b vdd vss cmos_dff
xj3 j2 clkb j3 j3b vdd vss cmos_dff

* feedback, self-correcting, and reset into stage 1
xf0 j1b j2 j3 d0 vdd vss cmos_aoi21
xf1 j0b rst d1 vdd vss cmos_nor2

* clk125 toggle, enabled in state 1110 so it changes with the rise of j3
xt0 j1b j2 td vdd vss cmos_nor2
xt1 td clkb t tb vdd vss cmos_dff
xt2 j4b j4 t tb m4 vdd vss cmos_mux2
xt3 m4 rst d4 vdd vss cmos_nor2
xt4 d4 clkb j4 j4b vdd vss cmos_dff

* load enable in state 0001, the cycle before j3 falls
* ld must reach the gates of all branches within one clk2g cycle at ss. Decode it a state early and
* launch it from a flip-flop on clk2g itself, two stages sooner than the flip-flops on clkb.
xe0 j0 j1b ed vdd vss cmos_nor2
xe1 ed clkb ea eab vdd vss cmos_dff
xe2 ea clk2g eb ebb vdd vss cmos_dffn
xe3 eb ldb vdd vss cmos_inv wn=1.2u wp=2.4u
xe4 ldb ld vdd vss cmos_inv wn=4u wp=8u  $ ld runs to all ten branches

* output clocks, equal paths to keep their rising edges together
xa1 j3 a1 vdd vss cmos_inv wn=0.4u wp=0.8u
xa2 a1 clk250 vdd vss cmos_inv wn=1.5u wp=3u
xc1 j4 c1 vdd vss cmos_inv wn=0.4u wp=0.8u
xc2 c1 clk125 vdd vss cmos_inv wn=1.5u wp=3u

* wire loads
cwclk clk2g vss 5f
cwclkb clkb vss 5f
cwa1 a1 vss 1f
cwc1 c1 vss 1f
.ends cmos_div8
