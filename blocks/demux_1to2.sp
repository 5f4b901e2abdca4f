* CML 1:2 demultiplexer
.subckt demux_1to2 dp dn clkp clkn q0p q0n q1p q1n vbn vcc vss units=4
* master-slave-master, samples on the falling clock edge
xb1 dp dn clkp clkn b1p b1n vbn vcc vss cml_latch units={units}
xb2 b1p b1n clkn clkp b2p b2n vbn vcc vss cml_latch units={units}
xb3 b2p b2n clkp clkn q0p q0n vbn vcc vss cml_latch units={units}

* master-slave, samples on the rising clock edge
xa1 dp dn clkn clkp a1p a1n vbn vcc vss cml_latch units={units}
xa2 a1p a1n clkp clkn q1p q1n vbn vcc vss cml_latch units={units}
.ends demux_1to2
