* DFE loop, both halves
.include ../blocks/bias.sp
.include ../blocks/cml_latch.sp
.include ../blocks/slicer.sp
.include ../blocks/slicer_dac.sp
.include ../blocks/cml_mux.sp
.include ../blocks/sel_follower.sp
.include ../blocks/dfe_half.sp

* supplies and bias
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
ir vcc iref 250u
xb iref vbn 0 bias

* 8 GHz clock, 50 ohm a side, 15 ps edges, D-level
vsp srcp 0 pulse({vcc-0.3} {vcc} 100p 15p 15p 47.5p 125p)
vsn srcn 0 pulse({vcc} {vcc-0.3} 100p 15p 15p 47.5p 125p)
rsp srcp ckbp 50
rsn srcn ckbn 50

* clock followers down to C-level
xqfp vcc ckbp clkp 0 npn13G2 Nx=1
xqfn vcc ckbn clkn 0 npn13G2 Nx=1
xmfp clkp vbn 0 0 sg13_lv_nmos w=4u l=0.5u m=8
xmfn clkn vbn 0 0 sg13_lv_nmos w=4u l=0.5u m=8
cwclkp clkp 0 20f  $ clock route to both halves
cwclkn clkn 0 20f

* data at the slicer inputs, one tap of ISI: 60 mV cursor, 100 mV h1
.param vcm={vcc-0.8}
vdp srcdp 0 pwl(0.00p {vcm+-0.0800} 128.75p {vcm+-0.0800} 148.75p {vcm+-0.0800} 191.25p {vcm+-0.0800} 211.25p {vcm+-0.0200} 253.75p {vcm+-0.0200} 273.75p {vcm+0.0200} 316.25p {vcm+0.0200} 336.25p {vcm+-0.0800} 378.75p {vcm+-0.0800} 398.75p {vcm+-0.0200} 441.25p {vcm+-0.0200} 461.25p {vcm+0.0800} 503.75p {vcm+0.0800} 523.75p {vcm+0.0200} 566.25p {vcm+0.0200} 586.25p {vcm+-0.0200} 628.75p {vcm+-0.0200} 648.75p {vcm+0.0800} 691.25p {vcm+0.0800} 711.25p {vcm+0.0800} 753.75p {vcm+0.0800} 773.75p {vcm+0.0200} 816.25p {vcm+0.0200} 836.25p {vcm+-0.0200} 878.75p {vcm+-0.0200} 898.75p {vcm+0.0200} 941.25p {vcm+0.0200} 961.25p {vcm+-0.0200} 1003.75p {vcm+-0.0200} 1023.75p {vcm+0.0200} 1066.25p {vcm+0.0200} 1086.25p {vcm+-0.0800} 1128.75p {vcm+-0.0800} 1148.75p {vcm+-0.0800} 1191.25p {vcm+-0.0800} 1211.25p {vcm+-0.0200} 1253.75p {vcm+-0.0200} 1273.75p {vcm+0.0800} 1316.25p {vcm+0.0800} 1336.25p {vcm+0.0200} 1378.75p {vcm+0.0200} 1398.75p {vcm+-0.0800} 1441.25p {vcm+-0.0800} 1461.25p {vcm+-0.0200} 1503.75p {vcm+-0.0200} 1523.75p {vcm+0.0200} 1566.25p {vcm+0.0200} 1586.25p {vcm+-0.0200} 1628.75p {vcm+-0.0200} 1648.75p {vcm+0.0800} 1691.25p {vcm+0.0800} 1711.25p {vcm+0.0200} 1753.75p {vcm+0.0200} 1773.75p {vcm+-0.0200})
vdn srcdn 0 pwl(0.00p {vcm--0.0800} 128.75p {vcm--0.0800} 148.75p {vcm--0.0800} 191.25p {vcm--0.0800} 211.25p {vcm--0.0200} 253.75p {vcm--0.0200} 273.75p {vcm-0.0200} 316.25p {vcm-0.0200} 336.25p {vcm--0.0800} 378.75p {vcm--0.0800} 398.75p {vcm--0.0200} 441.25p {vcm--0.0200} 461.25p {vcm-0.0800} 503.75p {vcm-0.0800} 523.75p {vcm-0.0200} 566.25p {vcm-0.0200} 586.25p {vcm--0.0200} 628.75p {vcm--0.0200} 648.75p {vcm-0.0800} 691.25p {vcm-0.0800} 711.25p {vcm-0.0800} 753.75p {vcm-0.0800} 773.75p {vcm-0.0200} 816.25p {vcm-0.0200} 836.25p {vcm--0.0200} 878.75p {vcm--0.0200} 898.75p {vcm-0.0200} 941.25p {vcm-0.0200} 961.25p {vcm--0.0200} 1003.75p {vcm--0.0200} 1023.75p {vcm-0.0200} 1066.25p {vcm-0.0200} 1086.25p {vcm--0.0800} 1128.75p {vcm--0.0800} 1148.75p {vcm--0.0800} 1191.25p {vcm--0.0800} 1211.25p {vcm--0.0200} 1253.75p {vcm--0.0200} 1273.75p {vcm-0.0800} 1316.25p {vcm-0.0800} 1336.25p {vcm-0.0200} 1378.75p {vcm-0.0200} 1398.75p {vcm--0.0800} 1441.25p {vcm--0.0800} 1461.25p {vcm--0.0200} 1503.75p {vcm--0.0200} 1523.75p {vcm-0.0200} 1566.25p {vcm-0.0200} 1586.25p {vcm--0.0200} 1628.75p {vcm--0.0200} 1648.75p {vcm-0.0800} 1691.25p {vcm-0.0800} 1711.25p {vcm-0.0200} 1753.75p {vcm-0.0200} 1773.75p {vcm--0.0200})
rdp srcdp inp 50
rdn srcdn inn 50

* codes: +h1 = 35, -h1 = -35, data level = 24
vone one 0 {vdd}
vzero zero 0 0

* even half samples on the rising clock, odd half on the falling
xeven inp inn clkp clkn sop son dep den sep sen eep een
+ zero zero one zero zero zero one one one one zero one one one zero one zero zero zero one one zero zero zero vbn vcc vdd 0 dfe_half
xodd inp inn clkn clkp sep sen dop don sop son eop eon
+ zero zero one zero zero zero one one one one zero one one one zero one zero zero zero one one zero zero zero vbn vcc vdd 0 dfe_half

* demux and sub-sampler inputs
cldep dep 0 8f  $ next stage base and route
clden den 0 8f  $ next stage base and route
cldop dop 0 8f  $ next stage base and route
cldon don 0 8f  $ next stage base and route
cleep eep 0 8f  $ next stage base and route
cleen een 0 8f  $ next stage base and route
cleop eop 0 8f  $ next stage base and route
cleon eon 0 8f  $ next stage base and route

* start the DAC cascode emitters near their bias
.nodeset v(xeven.xdp.casp)=1 v(xeven.xdp.casn)=1 v(xeven.xdp.dump)=1
.nodeset v(xeven.xdn.casp)=1 v(xeven.xdn.casn)=1 v(xeven.xdn.dump)=1
.nodeset v(xeven.xdl.casp)=1 v(xeven.xdl.casn)=1 v(xeven.xdl.dump)=1
.nodeset v(xodd.xdp.casp)=1 v(xodd.xdp.casn)=1 v(xodd.xdp.dump)=1
.nodeset v(xodd.xdn.casp)=1 v(xodd.xdn.casn)=1 v(xodd.xdn.dump)=1
.nodeset v(xodd.xdl.casp)=1 v(xodd.xdl.casn)=1 v(xodd.xdl.dump)=1

* differential probes
bce ck_even 0 v=v(clkp)-v(clkn)
bco ck_odd 0 v=v(clkn)-v(clkp)
bse sel_even 0 v=v(sop)-v(son)
bso sel_odd 0 v=v(sep)-v(sen)

.tran 0.5p 1.908n

* clock edge at one half to the settled select of the other
.meas tran even_odd_0 trig v(ck_even) val=0 rise=1 td=467.5p targ v(sel_odd) val=0 cross=1 td=467.5p
.meas tran even_odd_1 trig v(ck_even) val=0 rise=1 td=1092.5p targ v(sel_odd) val=0 cross=1 td=1092.5p
.meas tran even_odd_2 trig v(ck_even) val=0 rise=1 td=1217.5p targ v(sel_odd) val=0 cross=1 td=1217.5p
.meas tran odd_even_0 trig v(ck_odd) val=0 rise=1 td=530.0p targ v(sel_even) val=0 cross=1 td=530.0p
.meas tran odd_even_1 trig v(ck_odd) val=0 rise=1 td=655.0p targ v(sel_even) val=0 cross=1 td=655.0p
.meas tran odd_even_2 trig v(ck_odd) val=0 rise=1 td=780.0p targ v(sel_even) val=0 cross=1 td=780.0p
.meas tran loop_delay_ps param='max(max(max(max(max(even_odd_0,even_odd_1),even_odd_2),odd_even_0),odd_even_1),odd_even_2)*1e12'

* supply currents
.meas tran icc avg i(vcc) from=0.3n to=1.908n
.meas tran idd avg i(vdd) from=0.3n to=1.908n
.end
