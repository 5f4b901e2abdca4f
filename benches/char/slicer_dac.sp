* Slicer DAC and summer DC characterisation
.include ../../blocks/bias.sp
.include ../../blocks/cml_latch.sp
.include ../../blocks/slicer.sp
.include ../../blocks/slicer_dac.sp

* supplies and bias
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
ir vcc iref 250u
xb iref vbn 0 bias

* input at the equaliser's output level
.param vcm={vcc-0.42}
vid vid 0 0
ep inp 0 vol='vcm + v(vid)/2'
en inn 0 vol='vcm - v(vid)/2'

* latches off
* Both clock bases sit at ground, so the latches draw nothing and load the summers as in hold. A
* held latch is bistable, and with it the operating point failed at ff.
vckp clkp 0 0
vckn clkn 0 0

* code logic levels
vone one 0 {vdd}
vzero zero 0 0

* code 0 (00000000)
xs0 inp inn clkp clkn q0p q0n t0p t0n vbn vcc 0 slicer
xd0 zero zero zero zero zero zero zero zero t0p t0n vbn vcc vdd 0 slicer_dac

* code +64 (01000000)
xs1 inp inn clkp clkn q1p q1n t1p t1n vbn vcc 0 slicer
xd1 zero one zero zero zero zero zero zero t1p t1n vbn vcc vdd 0 slicer_dac

* code -64 (11000000)
xs2 inp inn clkp clkn q2p q2n t2p t2n vbn vcc 0 slicer
xd2 one one zero zero zero zero zero zero t2p t2n vbn vcc vdd 0 slicer_dac

* code +127 (01111111)
xs3 inp inn clkp clkn q3p q3n t3p t3n vbn vcc 0 slicer
xd3 zero one one one one one one one t3p t3n vbn vcc vdd 0 slicer_dac

* code -128 (10000000)
xs4 inp inn clkp clkn q4p q4n t4p t4n vbn vcc 0 slicer
xd4 one zero zero zero zero zero zero zero t4p t4n vbn vcc vdd 0 slicer_dac

* start the DAC cascode emitters near their bias, the operating point fails to converge without it
.nodeset v(xd0.casp)=1 v(xd0.casn)=1 v(xd0.dump)=1 v(xd1.casp)=1 v(xd1.casn)=1 v(xd1.dump)=1
.nodeset v(xd2.casp)=1 v(xd2.casn)=1 v(xd2.dump)=1 v(xd3.casp)=1 v(xd3.casn)=1 v(xd3.dump)=1
.nodeset v(xd4.casp)=1 v(xd4.casn)=1 v(xd4.dump)=1

.dc vid -0.8 0.8 2m

* thresholds, input-referred
.meas dc vth_zero when par('v(t0p)-v(t0n)')=0
.meas dc vth_plus when par('v(t1p)-v(t1n)')=0
.meas dc vth_minus when par('v(t2p)-v(t2n)')=0
.meas dc vth_top when par('v(t3p)-v(t3n)')=0
.meas dc vth_bottom when par('v(t4p)-v(t4n)')=0
.meas dc dac_lsb_mv param='(vth_plus-vth_minus)/128*1000'
.meas dc offset_mv param='vth_zero*1000'
.meas dc full_scale_pos_mv param='vth_top*1000'
.meas dc full_scale_neg_mv param='vth_bottom*1000'

* summer gain at zero input and its compression at 400 mV
.meas dc out_small_pos find par('v(t0p)-v(t0n)') at=0.01
.meas dc out_small_neg find par('v(t0p)-v(t0n)') at=-0.01
.meas dc summer_gain param='(out_small_pos-out_small_neg)/0.02'
.meas dc out_pos find par('v(t0p)-v(t0n)') at=0.4
.meas dc out_neg find par('v(t0p)-v(t0n)') at=-0.4
.meas dc compression_400mv param='(out_pos-out_neg)/(0.8*summer_gain)'
.meas dc cm_drop_mv find par('(2*vcc-v(t0p)-v(t0n))*500') at=0
.end
