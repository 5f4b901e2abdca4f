* CTLE headroom under full input swing
.include ../../blocks/esd_pad.sp
.include ../../blocks/level_up.sp
.include ../../blocks/rx_term.sp
.include ../../blocks/bias.sp
.include ../../blocks/ctle.sp

.param code=15 lossy=1

* supplies and bias
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
ir vcc iref 250u
xbias iref vbn 0 bias

* 1.6 Vppd open circuit behind 50 ohm a side gives 800 mVppd at matched pads
* The pattern starts at its midpoint, so the coupling capacitors hold no offset.
vsp srcp 0 pwl(
+ 0.0p 0.00 20.0p 0.40 1000.0p 0.40 1020.0p -0.40 1062.5p -0.40 1082.5p 0.40 1125.0p 0.40
+ 1145.0p -0.40 1187.5p -0.40 1207.5p 0.40 1250.0p 0.40 1270.0p -0.40 1312.5p -0.40 1332.5p 0.40 1375.0p 0.40
+ 1395.0p -0.40 1437.5p -0.40 1457.5p 0.40 1500.0p 0.40 1520.0p -0.40 1562.5p -0.40 1582.5p 0.40 1625.0p 0.40
+ 1645.0p -0.40 1687.5p -0.40 1707.5p 0.40 1750.0p 0.40 1770.0p -0.40 2750.0p -0.40 2770.0p 0.40 2812.5p 0.40
+ 2832.5p -0.40 2875.0p -0.40 2895.0p 0.40 2937.5p 0.40 2957.5p -0.40 3000.0p -0.40 3020.0p 0.40 3062.5p 0.40
+ 3082.5p -0.40 3125.0p -0.40 3145.0p 0.40 3187.5p 0.40 3207.5p -0.40 3250.0p -0.40 3270.0p 0.40 3312.5p 0.40
+ 3332.5p -0.40 3375.0p -0.40 3395.0p 0.40 3437.5p 0.40 3457.5p -0.40 3500.0p -0.40 3520.0p 0.40 4000.0p 0.40
+ 4020.0p -0.40 4500.0p -0.40
+ )
vsn srcn 0 pwl(
+ 0.0p 0.00 20.0p -0.40 1000.0p -0.40 1020.0p 0.40 1062.5p 0.40 1082.5p -0.40 1125.0p -0.40
+ 1145.0p 0.40 1187.5p 0.40 1207.5p -0.40 1250.0p -0.40 1270.0p 0.40 1312.5p 0.40 1332.5p -0.40 1375.0p -0.40
+ 1395.0p 0.40 1437.5p 0.40 1457.5p -0.40 1500.0p -0.40 1520.0p 0.40 1562.5p 0.40 1582.5p -0.40 1625.0p -0.40
+ 1645.0p 0.40 1687.5p 0.40 1707.5p -0.40 1750.0p -0.40 1770.0p 0.40 2750.0p 0.40 2770.0p -0.40 2812.5p -0.40
+ 2832.5p 0.40 2875.0p 0.40 2895.0p -0.40 2937.5p -0.40 2957.5p 0.40 3000.0p 0.40 3020.0p -0.40 3062.5p -0.40
+ 3082.5p 0.40 3125.0p 0.40 3145.0p -0.40 3187.5p -0.40 3207.5p 0.40 3250.0p 0.40 3270.0p -0.40 3312.5p -0.40
+ 3332.5p 0.40 3375.0p 0.40 3395.0p -0.40 3437.5p -0.40 3457.5p 0.40 3500.0p 0.40 3520.0p -0.40 4000.0p -0.40
+ 4020.0p 0.40 4500.0p 0.40
+ )

* Pass the pattern through a single pole at 1.28 GHz (16 dB at 8 GHz, like the long channel)
* when lossy=1, and unfiltered when lossy=0.
rfp srcp lpp 1k
rfn srcn lpn 1k
cfp lpp 0 124.3f
cfn lpn 0 124.3f
elossp mixp 0 lpp 0 {lossy}
erawp drvp mixp srcp 0 {1-lossy}
elossn mixn 0 lpn 0 {lossy}
erawn drvn mixn srcn 0 {1-lossy}
rsp drvp acp 50
rsn drvn acn 50
ccp acp padp 100n
ccn acn padn 100n

* front end
xpadp padp vcc 0 esd_pad
xpadn padn vcc 0 esd_pad
xterm padp padn vtt 0 vcc vdd 0 rx_term
xctle padp padn outp outn b3 b2 b1 b0 vbn vcc vdd 0 ctle
cloadp outp 0 78f
cloadn outn 0 78f

* boost code
vb3 b3 0 {vdd*floor(code/8)}
vb2 b2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb0 b0 0 {vdd*(code-2*floor(code/2))}

.control
set wr_singlescale
set wr_vecnames

* run code 15 behind the lossy path
alterparam code=15
alterparam lossy=1
reset
tran 1p 4.5n
let vbc_top = max(vecmax(v(xctle.bp) - v(outn)), vecmax(v(xctle.bn) - v(outp)))
let vce_top = max(vecmax(v(outn) - v(xctle.e1)), vecmax(v(outp) - v(xctle.e2)))
let vbc_inductor_top = max(vecmax(v(xctle.gp) - v(outp)), vecmax(v(xctle.gn) - v(outn)))
let vce_inductor_top = max(vecmax(v(outp) - v(xctle.fp)), vecmax(v(outn) - v(xctle.fn)))
let tail_vds_min_top = min(min(vecmin(v(xctle.e1)), vecmin(v(xctle.e2))), vecmin(v(xctle.ft)))
let tail_vds_max_top = max(max(vecmax(v(xctle.e1)), vecmax(v(xctle.e2))), vecmax(v(xctle.ft)))
let swing_top = vecmax(abs(v(outp) - v(outn)))
print vbc_top vce_top vbc_inductor_top vce_inductor_top
print tail_vds_min_top tail_vds_max_top swing_top
wrdata ctle_op_top.data v(outp) v(outn) v(padp) v(padn)

* run code 0 unfiltered
alterparam code=0
alterparam lossy=0
reset
tran 1p 4.5n
let vbc_bottom = max(vecmax(v(xctle.bp) - v(outn)), vecmax(v(xctle.bn) - v(outp)))
let vce_bottom = max(vecmax(v(outn) - v(xctle.e1)), vecmax(v(outp) - v(xctle.e2)))
let vbc_inductor_bottom = max(vecmax(v(xctle.gp) - v(outp)), vecmax(v(xctle.gn) - v(outn)))
let vce_inductor_bottom = max(vecmax(v(outp) - v(xctle.fp)), vecmax(v(outn) - v(xctle.fn)))
let tail_vds_min_bottom = min(min(vecmin(v(xctle.e1)), vecmin(v(xctle.e2))), vecmin(v(xctle.ft)))
let tail_vds_max_bottom = max(max(vecmax(v(xctle.e1)), vecmax(v(xctle.e2))), vecmax(v(xctle.ft)))
let swing_bottom = vecmax(abs(v(outp) - v(outn)))
print vbc_bottom vce_bottom vbc_inductor_bottom vce_inductor_bottom
print tail_vds_min_bottom tail_vds_max_bottom swing_bottom
wrdata ctle_op_bottom.data v(outp) v(outn) v(padp) v(padn)

.endc

.end
