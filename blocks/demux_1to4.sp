* CML 1:4 demultiplexer
.subckt demux_1to4 dp dn ck4p ck4n ck2p ck2n q0p q0n q1p q1n q2p q2n q3p q3n vbn vcc vss
* split at 4 GHz into bits 2k and 2k+1
xd4 dp dn ck4p ck4n xp xn yp yn vbn vcc vss demux_1to2 units=4

* split each at 2 GHz
xdx xp xn ck2p ck2n q0p q0n q2p q2n vbn vcc vss demux_1to2 units=2
xdy yp yn ck2p ck2n q1p q1n q3p q3n vbn vcc vss demux_1to2 units=2
.ends demux_1to4
