* CMOS 1:8 deserialiser branch
* Framing rule: the byte boundary is set only by ld from the one divider shared by all ten branches,
* never by a local count. After every power-up and every reset each branch loads its byte on the same
* clk2g edge, so all branches frame alike. q0 holds the first bit received after the word boundary and
* q7 the last.
* d moves just after each rising clk2g edge and is captured on the falling edge, half a bit away. d is
* delayed about as much as the local clock to keep the sampling instant there.
* The byte register has its own gated clock, which pulses only on the edge that ends the ld cycle. Its
* data then have a whole clk2g cycle to settle, and it draws no clock power in the other seven cycles.
.subckt cmos_1to8 d clk2g ld q7 q6 q5 q4 q3 q2 q1 q0 vdd vss
* invert clk2g once for both clocks
xc1 clk2g c1 vdd vss cmos_inv wn=0.7u wp=1.4u

* shift clock, three stages from clk2g
xc2 c1 c2 vdd vss cmos_inv wn=1.2u wp=2.4u
xc3 c2 clkf vdd vss cmos_inv wn=1.5u wp=3u

* byte clock, three stages from clk2g, so both rise together
xg ld c1 c2 gclk vdd vss cmos_clkgate

* delay d
xd1 d d1 vdd vss cmos_inv
xd2 d1 d2 vdd vss cmos_inv
xd3 d2 d3 vdd vss cmos_inv
xd4 d3 dd vdd vss cmos_inv

* shift register, newest bit in s0
xs0 dd clkf s0 s0b vdd vss cmos_dff
xs1 s0 clkf s1 s1b vdd vss cmos_dff
xs2 s1 clkf s2 s2b vdd vss cmos_dff
xs3 s2 clkf s3 s3b vdd vss cmos_dff
xs4 s3 clkf s4 s4b vdd vss cmos_dff
xs5 s4 clkf s5 s5b vdd vss cmos_dff
xs6 s5 clkf s6 s6b vdd vss cmos_dff
xs7 s6 clkf s7 s7b vdd vss cmos_dff

* byte register, oldest bit in q0
xp0 s7 gclk q0 p0b vdd vss cmos_dff
xp1 s6 gclk q1 p1b vdd vss cmos_dff
xp2 s5 gclk q2 p2b vdd vss cmos_dff
xp3 s4 gclk q3 p3b vdd vss cmos_dff
xp4 s3 gclk q4 p4b vdd vss cmos_dff
xp5 s2 gclk q5 p5b vdd vss cmos_dff
xp6 s1 gclk q6 p6b vdd vss cmos_dff
xp7 s0 gclk q7 p7b vdd vss cmos_dff

* wire loads
cwclk clk2g vss 2f
cwc1 c1 vss 2f
cwc2 c2 vss 2f
cwclkf clkf vss 5f
cwgclk gclk vss 5f
cwld ld vss 2f
cwd d vss 1f
.ends cmos_1to8
