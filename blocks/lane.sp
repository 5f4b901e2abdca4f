* Receiver lane
.subckt lane padp padn clkinp clkinn iref cal_short b3 b2 b1 b0
+ ehp7 ehp6 ehp5 ehp4 ehp3 ehp2 ehp1 ehp0
+ ehn7 ehn6 ehn5 ehn4 ehn3 ehn2 ehn1 ehn0
+ edl7 edl6 edl5 edl4 edl3 edl2 edl1 edl0
+ ohp7 ohp6 ohp5 ohp4 ohp3 ohp2 ohp1 ohp0
+ ohn7 ohn6 ohn5 ohn4 ohn3 ohn2 ohn1 ohn0
+ odl7 odl6 odl5 odl4 odl3 odl2 odl1 odl0
+ d0 d1 d2 d3 d4 d5 d6 d7 err0 err1 ck2g vcc vdd vss

* bias
xbias iref vbn vss bias

* pads, termination and equaliser
xpadp padp vcc vss esd_pad
xpadn padn vcc vss esd_pad
xterm padp padn vtt cal_short vcc vdd vss rx_term
xctle padp padn ctlep ctlen b3 b2 b1 b0 vbn vcc vdd vss ctle
cwctlep ctlep vss 30f  $ wire to six slicers
cwctlen ctlen vss 30f

* clock buffer and dividers
xck clkinp clkinn ckep cken ckop ckon ckdp ckdn vbn vcc vss clk_buf
xdiv4 ckdp ckdn c4ip c4in c4qp c4qn c4dp c4dn vbn vcc vss cml_div2 fu=3
* 500 uA latches toggle at 4 GHz. The q line takes 22 latch clocks and i only two sub-samplers.
xdiv2 c4qp c4qn c2ip c2in c2qp c2qn c2dp c2dn vbn vcc vss cml_div2 fu=4 fi=1 units=2
cwckep ckep vss 50f
cwcken cken vss 50f
cwckop ckop vss 50f
cwckon ckon vss 50f
cwckdp ckdp vss 10f
cwckdn ckdn vss 10f
cw4ip c4ip vss 10f
cw4in c4in vss 10f
cw4qp c4qp vss 20f
cw4qn c4qn vss 20f
cw2ip c2ip vss 20f
cw2in c2in vss 20f
cw2qp c2qp vss 40f
cw2qn c2qn vss 40f

* DFE halves, even on the rising clock edge, odd on the falling
xeven ctlep ctlen ckep cken slop slon dep den slep slen erep eren
+ ehp7 ehp6 ehp5 ehp4 ehp3 ehp2 ehp1 ehp0 ehn7 ehn6 ehn5 ehn4 ehn3 ehn2 ehn1 ehn0 edl7 edl6 edl5 edl4 edl3 edl2 edl1 edl0 vbn vcc vdd vss dfe_half
xodd ctlep ctlen ckop ckon slep slen dop don slop slon erop eron
+ ohp7 ohp6 ohp5 ohp4 ohp3 ohp2 ohp1 ohp0 ohn7 ohn6 ohn5 ohn4 ohn3 ohn2 ohn1 ohn0 odl7 odl6 odl5 odl4 odl3 odl2 odl1 odl0 vbn vcc vdd vss dfe_half

* demultiplexers, even half on q4 and odd half on inverted i4
xdme dep den c4qp c4qn c2qp c2qn e0p e0n e1p e1n e2p e2n e3p e3n vbn vcc vss demux_1to4
xdmo dop don c4in c4ip c2qp c2qn o0p o0n o1p o1n o2p o2n o3p o3n vbn vcc vss demux_1to4

* error sub-samplers at 2 GHz
* Each drives one latch or converter follower, so 250 uA on 1.2 kohm settles well inside 250 ps.
xsem erep eren c2qn c2qp sem1p sem1n vbn vcc vss cml_latch units=1
xses sem1p sem1n c2qp c2qn sep sen vbn vcc vss cml_latch units=1
xsor erop eron c4in c4ip sorp sorn vbn vcc vss cml_latch units=1
xsom sorp sorn c2ip c2in som1p som1n vbn vcc vss cml_latch units=1
xsos som1p som1n c2in c2ip sop son vbn vcc vss cml_latch units=1

* converters in serial order
xcv0 e0p e0n d0 vbn vcc vdd vss cml2cmos
xcv1 o0p o0n d1 vbn vcc vdd vss cml2cmos
xcv2 e1p e1n d2 vbn vcc vdd vss cml2cmos
xcv3 o1p o1n d3 vbn vcc vdd vss cml2cmos
xcv4 e2p e2n d4 vbn vcc vdd vss cml2cmos
xcv5 o2p o2n d5 vbn vcc vdd vss cml2cmos
xcv6 e3p e3n d6 vbn vcc vdd vss cml2cmos
xcv7 o3p o3n d7 vbn vcc vdd vss cml2cmos
xcve0 sep sen err0 vbn vcc vdd vss cml2cmos
xcve1 sop son err1 vbn vcc vdd vss cml2cmos
xcvck c2dp c2dn ck2g vbn vcc vdd vss cml2cmos
.ends lane
