* Select follower
.subckt sel_follower dp dn qp qn vbn vcc vss
xq1 vcc dp qp vss npn13G2 Nx=1  $ one VBE down to C-level
xq2 vcc dn qn vss npn13G2 Nx=1
xm1 sp vbn vss vss sg13_lv_nmos w=4u l=0.5u m=3  $ 0.75 mA pulls the select pair and the route down fast
xm2 sn vbn vss vss sg13_lv_nmos w=4u l=0.5u m=3

* sink drop
* The follower output sits 1.6 to 1.85 V above ground at ff, over the sg13_lv rating, so a series
* rppd takes 0.6 V (bcs) to 0.73 V (wcs). The sink then sees at most 1.17 V at ff and 105 C and
* at least 0.41 V at ss_cold.
xrp qp sp vss rppd w=1u l=3.3u b=0
xrn qn sn vss rppd w=1u l=3.3u b=0

* route to the other half
cwqp qp vss 10f
cwqn qn vss 10f
cwsp sp vss 1f
cwsn sn vss 1f
.ends sel_follower
