* Select follower
.subckt sel_follower dp dn qp qn vbn vcc vss
xq1 vcc dp qp vss npn13G2 Nx=1  $ one VBE down to C-level
xq2 vcc dn qn vss npn13G2 Nx=1
xm1 qp vbn vss vss sg13_lv_nmos w=4u l=0.5u m=3  $ 0.75 mA pulls the select pair and the route down fast
xm2 qn vbn vss vss sg13_lv_nmos w=4u l=0.5u m=3

* route to the other half
cwqp qp vss 10f
cwqn qn vss 10f
.ends sel_follower
