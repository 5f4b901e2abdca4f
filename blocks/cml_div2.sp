* Static divide-by-2
* sp and sn are the slave latch outputs at D-level, for the clock converter
.subckt cml_div2 clkp clkn ip in qp qn sp sn vbn vcc vss fu=3 fi=3 units=8
* master open on clock high, slave on clock low, inverted feedback
xm sn sp clkp clkn mp mn vbn vcc vss cml_latch units={units}
xs mp mn clkn clkp sp sn vbn vcc vss cml_latch units={units}

* followers, i from the master and q from the slave
xqip vcc mp ip vss npn13G2 Nx=1
xqin vcc mn in vss npn13G2 Nx=1
xqqp vcc sp qp vss npn13G2 Nx=1
xqqn vcc sn qn vss npn13G2 Nx=1

* follower sinks
* Each series rppd is sized at ff and 105 C, where VBE is smallest and the sink draws about 280 uA
* a unit on 237 ohm/sq. It drops 0.65 V there, which holds the sink to 1.19 V, and 0.72 V at
* ss_cold, where the sink keeps at least 0.44 V.
xrip ip sip vss rppd w=1u l={(0.66/(fi*280u)-32)/237*1u} b=0
xrin in sin vss rppd w=1u l={(0.66/(fi*280u)-32)/237*1u} b=0
xrqp qp sqp vss rppd w=1u l={(0.66/(fu*280u)-32)/237*1u} b=0
xrqn qn sqn vss rppd w=1u l={(0.66/(fu*280u)-32)/237*1u} b=0
xmip sip vbn vss vss sg13_lv_nmos w=4u l=0.5u m={fi}  $ fi and fu x 250 uA by fan-out
xmin sin vbn vss vss sg13_lv_nmos w=4u l=0.5u m={fi}
xmqp sqp vbn vss vss sg13_lv_nmos w=4u l=0.5u m={fu}
xmqn sqn vbn vss vss sg13_lv_nmos w=4u l=0.5u m={fu}

* wire loads
cwip ip vss 3f
cwin in vss 3f
cwqp qp vss 3f
cwqn qn vss 3f
.ends cml_div2
