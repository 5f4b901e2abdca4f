* Half-rate DFE half
.subckt dfe_half inp inn clkp clkn selp seln dp dn sp sn ep en
+ hp7 hp6 hp5 hp4 hp3 hp2 hp1 hp0 hn7 hn6 hn5 hn4 hn3 hn2 hn1 hn0
+ dl7 dl6 dl5 dl4 dl3 dl2 dl1 dl0 vbn vcc vdd vss

* slicers at +h1, -h1 and the data level
xsp inp inn clkp clkn plus_p plus_n sum_plus_p sum_plus_n vbn vcc vss slicer
xsn inp inn clkp clkn minus_p minus_n sum_minus_p sum_minus_n vbn vcc vss slicer
xsl inp inn clkp clkn level_p level_n sum_level_p sum_level_n vbn vcc vss slicer

* threshold DACs
xdp hp7 hp6 hp5 hp4 hp3 hp2 hp1 hp0 sum_plus_p sum_plus_n vbn vcc vdd vss slicer_dac
xdn hn7 hn6 hn5 hn4 hn3 hn2 hn1 hn0 sum_minus_p sum_minus_n vbn vcc vdd vss slicer_dac
xdl dl7 dl6 dl5 dl4 dl3 dl2 dl1 dl0 sum_level_p sum_level_n vbn vcc vdd vss slicer_dac

* unrolled tap, other half's decision selects
xmx plus_p plus_n minus_p minus_n selp seln mux_p mux_n vbn vcc vss cml_mux

* hold latches, open while the slicers hold
xhd mux_p mux_n clkp clkn dp dn vbn vcc vss cml_latch units=8
xhe level_p level_n clkp clkn ep en vbn vcc vss cml_latch units=1  $ one sub-sampler, read at 2 GHz

* select drive to the other half
xfs dp dn sp sn vbn vcc vss sel_follower
.ends dfe_half
