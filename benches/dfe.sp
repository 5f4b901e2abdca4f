* DFE loop delay, both halves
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

* 8 GHz clock, 50 ohm a side, 15 ps edges, D-level with the swing of clk_buf at wcs
* The clock starts at 96.5 ps, so that behind 1.25 mA followers and Nx=2 clock pairs its edges
* reach the latch pins where the bits are centred.
vsp srcp 0 pulse({vcc-0.25} {vcc} 96.5p 15p 15p 47.5p 125p)
vsn srcn 0 pulse({vcc} {vcc-0.25} 96.5p 15p 15p 47.5p 125p)
rsp srcp ckbp 50
rsn srcn ckbn 50

* clock followers down to C-level
* They draw the 1.25 mA of the clk_buf followers, so the clock levels and the latch tails are those
* of the lane.
xqfp vcc ckbp clkp 0 npn13G2 Nx=1
xqfn vcc ckbn clkn 0 npn13G2 Nx=1
xmfp clkp vbn 0 0 sg13_lv_nmos w=4u l=0.5u m=5
xmfn clkn vbn 0 0 sg13_lv_nmos w=4u l=0.5u m=5
cwclkp clkp 0 20f  $ clock route to both halves
cwclkn clkn 0 20f

* input at the slicers, 50 ohm a side
* Each bit lies od beyond the threshold of the slicer that the previous bit selects (thp after a
* one, thn after a zero), a one-tap channel at the eye limit. The serial pattern
* 110011001100011001100110 toggles both decisions at every edge but the even one at 864 ps,
* whose run of three moves the even half to the other phase, so each half meets all four pairs
* of previous and present bit. Bits are centred on the clock edges at the slicers, as the lane
* places them.
.param vcm={vcc-0.8} od=0.025 thp=0 thn=0
vpat pat 0 pwl(0 0 66.25p 0 86.25p {thn+od} 128.75p {thn+od} 148.75p {thp+od} 191.25p {thp+od}
+ 211.25p {thp-od} 253.75p {thp-od} 273.75p {thn-od} 316.25p {thn-od} 336.25p {thn+od}
+ 378.75p {thn+od} 398.75p {thp+od} 441.25p {thp+od} 461.25p {thp-od} 503.75p {thp-od}
+ 523.75p {thn-od} 566.25p {thn-od} 586.25p {thn+od} 628.75p {thn+od} 648.75p {thp+od}
+ 691.25p {thp+od} 711.25p {thp-od} 753.75p {thp-od} 773.75p {thn-od} 816.25p {thn-od}
+ 836.25p {thn-od} 878.75p {thn-od} 898.75p {thn+od} 941.25p {thn+od} 961.25p {thp+od}
+ 1003.75p {thp+od} 1023.75p {thp-od} 1066.25p {thp-od} 1086.25p {thn-od} 1128.75p {thn-od}
+ 1148.75p {thn+od} 1191.25p {thn+od} 1211.25p {thp+od} 1253.75p {thp+od} 1273.75p {thp-od}
+ 1316.25p {thp-od} 1336.25p {thn-od} 1378.75p {thn-od} 1398.75p {thn+od} 1441.25p {thn+od}
+ 1461.25p {thp+od} 1503.75p {thp+od} 1523.75p {thp-od})
vx xin pat dc 0 ac 1
ep srcdp 0 vol='vcm + v(xin)/2'
en srcdn 0 vol='vcm - v(xin)/2'
rdp srcdp inp 50
rdn srcdn inn 50

* codes: +h1 slicer -16, -h1 slicer +16, data level 63
vone one 0 {vdd}
vzero zero 0 0

* even half samples on the rising clock, odd half on the falling
xeven inp inn clkp clkn sop son dep den sep sen eep een
+ one one one one zero zero zero zero zero zero zero one zero zero zero zero
+ zero zero one one one one one one vbn vcc vdd 0 dfe_half
xodd inp inn clkn clkp sep sen dop don sop son eop eon
+ one one one one zero zero zero zero zero zero zero one zero zero zero zero
+ zero zero one one one one one one vbn vcc vdd 0 dfe_half

* demux and sub-sampler inputs
cldep dep 0 8f  $ next stage base and route
clden den 0 8f
cldop dop 0 8f
cldon don 0 8f
cleep eep 0 8f
cleen een 0 8f
cleop eop 0 8f
cleon eon 0 8f

* start the DAC cascode emitters near their bias
.nodeset v(xeven.xdp.casp)=1 v(xeven.xdp.casn)=1 v(xeven.xdp.dump)=1
.nodeset v(xeven.xdn.casp)=1 v(xeven.xdn.casn)=1 v(xeven.xdn.dump)=1
.nodeset v(xeven.xdl.casp)=1 v(xeven.xdl.casn)=1 v(xeven.xdl.dump)=1
.nodeset v(xodd.xdp.casp)=1 v(xodd.xdp.casn)=1 v(xodd.xdp.dump)=1
.nodeset v(xodd.xdn.casp)=1 v(xodd.xdn.casn)=1 v(xodd.xdn.dump)=1
.nodeset v(xodd.xdl.casp)=1 v(xodd.xdl.casn)=1 v(xodd.xdl.dump)=1

.control
* find the input-referred thresholds of both h1 slicers
* Each comes from the summer output at zero input and its small-signal gain there, because the
* operating point does not converge at a nonzero input at ff and ss_cold. Where a DC sweep did
* converge, its thresholds lay within 2.3 mV of these.
op
let plus_zero = v(xeven.sum_plus_p)-v(xeven.sum_plus_n)
let minus_zero = v(xeven.sum_minus_p)-v(xeven.sum_minus_n)
set plus_zero = "$&plus_zero"
set minus_zero = "$&minus_zero"
ac lin 1 1meg 1meg
let threshold_plus = -$plus_zero/real(v(xeven.sum_plus_p)-v(xeven.sum_plus_n))
let threshold_minus = -$minus_zero/real(v(xeven.sum_minus_p)-v(xeven.sum_minus_n))
let threshold_plus_mv = 1000*threshold_plus
let threshold_minus_mv = 1000*threshold_minus
print threshold_plus_mv threshold_minus_mv
alterparam thp = $&threshold_plus
alterparam thn = $&threshold_minus
reset

* run the pattern
tran 0.5p 1.6n
set tranplot = $curplot
let ck_even = v(clkp)-v(clkn)
let ck_odd = v(clkn)-v(clkp)
let sel_odd = v(sep)-v(sen)
let sel_even = v(sop)-v(son)

* lead of the selected latch input's threshold crossing on the clock edge
let latch_even_plus = v(xeven.sum_plus_p)-v(xeven.sum_plus_n)
let latch_even_minus = v(xeven.sum_minus_p)-v(xeven.sum_minus_n)
let latch_odd_plus = v(xodd.sum_plus_p)-v(xodd.sum_plus_n)
let latch_odd_minus = v(xodd.sum_minus_p)-v(xodd.sum_minus_n)
meas tran lead_even_3 trig latch_even_plus val=0 fall=1 td=420p targ ck_even val=0 rise=1 td=435p
meas tran lead_even_4 trig latch_even_minus val=0 rise=1 td=545p targ ck_even val=0 rise=1 td=560p
meas tran lead_odd_8 trig latch_odd_minus val=0 rise=1 td=1105p targ ck_odd val=0 rise=1 td=1120p
meas tran lead_odd_9 trig latch_odd_plus val=0 fall=1 td=1230p targ ck_odd val=0 rise=1 td=1245p
let lead_ps = 1e12*min(vecmin(lead_even_3),min(vecmin(lead_even_4),min(vecmin(lead_odd_8),vecmin(lead_odd_9))))
print lead_ps

* settled select at 90 % of its swing
meas tran sel_odd_high max sel_odd from=400p to=1.6n
meas tran sel_odd_low min sel_odd from=400p to=1.6n
meas tran sel_even_high max sel_even from=400p to=1.6n
meas tran sel_even_low min sel_even from=400p to=1.6n
let odd_rise = sel_odd_low+0.9*(sel_odd_high-sel_odd_low)
let odd_fall = sel_odd_high-0.9*(sel_odd_high-sel_odd_low)
let even_rise = sel_even_low+0.9*(sel_even_high-sel_even_low)
let even_fall = sel_even_high-0.9*(sel_even_high-sel_even_low)

* clock edge at one half to the settled select of the other
meas tran even_3 trig ck_even val=0 rise=1 td=435p targ sel_odd val=$&odd_fall fall=1 td=435p
meas tran even_4 trig ck_even val=0 rise=1 td=560p targ sel_odd val=$&odd_rise rise=1 td=560p
meas tran even_8 trig ck_even val=0 rise=1 td=1060p targ sel_odd val=$&odd_fall fall=1 td=1060p
meas tran even_9 trig ck_even val=0 rise=1 td=1185p targ sel_odd val=$&odd_rise rise=1 td=1185p
meas tran odd_3 trig ck_odd val=0 rise=1 td=495p targ sel_even val=$&even_fall fall=1 td=495p
meas tran odd_4 trig ck_odd val=0 rise=1 td=620p targ sel_even val=$&even_rise rise=1 td=620p
meas tran odd_8 trig ck_odd val=0 rise=1 td=1120p targ sel_even val=$&even_rise rise=1 td=1120p
meas tran odd_9 trig ck_odd val=0 rise=1 td=1245p targ sel_even val=$&even_fall fall=1 td=1245p
let loop_delay_ps = 1e12*max(vecmax(even_3),max(vecmax(even_4),max(vecmax(even_8),max(vecmax(even_9),max(vecmax(odd_3),max(vecmax(odd_4),max(vecmax(odd_8),vecmax(odd_9))))))))
let shortest_ps = 1e12*min(vecmin(even_3),min(vecmin(even_4),min(vecmin(even_8),min(vecmin(even_9),min(vecmin(odd_3),min(vecmin(odd_4),min(vecmin(odd_8),vecmin(odd_9))))))))
print shortest_ps

* tails at the crossings of the measured decisions
* A slicer decides where its clock rises and its hold latch where that clock falls next. The mux
* tail is taken where its select crosses, when the select pair shares the current.
let slicer_even = min(v(xeven.xsp.xl.ec), min(v(xeven.xsn.xl.ec), v(xeven.xsl.xl.ec)))
let slicer_odd = min(v(xodd.xsp.xl.ec), min(v(xodd.xsn.xl.ec), v(xodd.xsl.xl.ec)))
let hold_even = min(v(xeven.xhd.ec), v(xeven.xhe.ec))
let hold_odd = min(v(xodd.xhd.ec), v(xodd.xhe.ec))
let tail_slicer = 10
let tail_hold = 10
let tail_mux = 10
foreach edge 435p 560p 1060p 1185p
  meas tran slice_at when ck_even=0 rise=1 td=$edge
  meas tran hold_at when ck_even=0 fall=1 td=$edge
  meas tran select_at when sel_odd=0 cross=1 td=$edge
  meas tran slicer_tail find slicer_even at=$&slice_at
  meas tran hold_tail find hold_even at=$&hold_at
  meas tran mux_tail find v(xodd.xmx.es) at=$&select_at
  let tail_slicer = min(tail_slicer, slicer_tail)
  let tail_hold = min(tail_hold, hold_tail)
  let tail_mux = min(tail_mux, mux_tail)
end
foreach edge 495p 620p 1120p 1245p
  meas tran slice_at when ck_odd=0 rise=1 td=$edge
  meas tran hold_at when ck_odd=0 fall=1 td=$edge
  meas tran select_at when sel_even=0 cross=1 td=$edge
  meas tran slicer_tail find slicer_odd at=$&slice_at
  meas tran hold_tail find hold_odd at=$&hold_at
  meas tran mux_tail find v(xeven.xmx.es) at=$&select_at
  let tail_slicer = min(tail_slicer, slicer_tail)
  let tail_hold = min(tail_hold, hold_tail)
  let tail_mux = min(tail_mux, mux_tail)
end
let tail_slicer_mv = 1000*tail_slicer
let tail_hold_mv = 1000*tail_hold
let tail_mux_mv = 1000*tail_mux
print tail_slicer_mv tail_hold_mv tail_mux_mv

* supply currents
meas tran icc avg i(vcc) from=0.3n to=1.6n
meas tran idd avg i(vdd) from=0.3n to=1.6n

* check every decision 100 ps after its clock edge
* A wrong decision can still leave a crossing in the measured direction near the edge, so the loop
* delay is printed only when every decision of edges 1 to 10 is right.
linearize sel_odd sel_even
compose even_bits values 1 0 1 0 1 0 0 1 0 1 0 1
compose odd_bits values 1 0 1 0 1 0 1 0 1 0 1 0
set wrong = 0
let k = 1
while k < 11
  let even_at = floor((215e-12+125e-12*k)/0.5e-12)
  let odd_at = floor((277.5e-12+125e-12*k)/0.5e-12)
  let even_ok = sel_odd[$&even_at]*(2*even_bits[$&k]-1)
  let odd_ok = sel_even[$&odd_at]*(2*odd_bits[$&k]-1)
  if even_ok < 0.1
    let count = $wrong + 1
    set wrong = "$&count"
  end
  if odd_ok < 0.1
    let count = $wrong + 1
    set wrong = "$&count"
  end
  let k = k + 1
end
setplot $tranplot
let decision_errors = $wrong
print decision_errors
if decision_errors = 0
  print loop_delay_ps
else
  echo "loop delay withheld: a decision did not follow the pattern"
end
.endc
.end
