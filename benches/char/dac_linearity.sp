* Slicer DAC linearity over all codes
.include ../../blocks/bias.sp
.include ../../blocks/cml_latch.sp
.include ../../blocks/slicer.sp
.include ../../blocks/slicer_dac.sp

* supplies and bias
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
ir vcc iref 250u
xb iref vbn 0 bias

* input at the middle of the accepted common-mode range
.param vcm={vcc-0.65}
vid vid 0 0
ep inp 0 vol='vcm + v(vid)/2'
en inn 0 vol='vcm - v(vid)/2'

* clock held, latch in hold
vckp clkp 0 {vcc-0.75}
vckn clkn 0 {vcc-1.1}

* code bits, set by the loop below
vc7 c7 0 0
vc6 c6 0 0
vc5 c5 0 0
vc4 c4 0 0
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0

xs inp inn clkp clkn qp qn tp tn vbn vcc 0 slicer
xd c7 c6 c5 c4 c3 c2 c1 c0 tp tn vbn vcc vdd 0 slicer_dac

* start the DAC cascodes and the held latch near their operating point
.nodeset v(xd.casp)=1 v(xd.casn)=1 v(xd.dump)=1
.nodeset v(qp)={vcc} v(qn)={vcc-0.3}

* Some codes fail gmin and source stepping at ss_cold, and nodesets on the summer load that cured
* them made every code fall back to a transient operating point at ff. 1 Tohm from every node to
* ground converges at both and draws at most a few pA.
.option rshunt=1e12

.control
* Work vectors live in the const plot, which every analysis plot can read.
setplot const
let thresholds = vector(256) * 0
let codes = vector(256) - 128

* summer gain at code 0
* The zero-input output over this gain refers each code to the input. It reads a little
* high near full scale, where the summer compresses, and leaves the steps between codes.
op
setplot const
let high = op1.v(vdd)
destroy op1
dc vid -10m 10m 1m
setplot const
let gain = (dc1.v(tp)[20] - dc1.v(tn)[20] - dc1.v(tp)[0] + dc1.v(tn)[0]) / 20m
destroy dc1
echo dac_summer_gain = $&gain
if gain < 0.3
  echo error: summer gain too small to refer the DAC to the input
  quit 1
end

* every code from -128 to 127
let index = 0
while index < 256
  let code = index - 128
  let unsigned = index + 128 - 256 * floor((index + 128) / 256)
  let bit = 0
  while bit < 8
    let level = high * (floor(unsigned / 2^bit) - 2 * floor(unsigned / 2^(bit + 1)))
    let which = bit
    alter vc$&which dc = $&level
    let bit = bit + 1
  end

  * refer the summer output at zero input to the input
  op
  setplot const
  let thresholds[index] = (op1.v(tn) - op1.v(tp)) / gain
  destroy op1
  let index = index + 1
end

* endpoint LSB, worst step error and monotonicity
* Check the count first, because ngspice clamps an index past the end without an error.
if length(thresholds) <> 256
  echo error: expected 256 thresholds
  quit 1
end
let lsb = (thresholds[255] - thresholds[0]) / 255
let worst = 0
let monotonic = 1
let index = 1
while index < 256
  let step = thresholds[index] - thresholds[index - 1]
  let error = step / lsb - 1
  if abs(error) > abs(worst)
    let worst = error
  end
  if step <= 0
    let monotonic = 0
  end
  let index = index + 1
end
let lsb_mv = lsb * 1000
let worst_magnitude = abs(worst)
echo dac_lsb_endpoint_mv = $&lsb_mv
echo dac_dnl_signed_lsb = $&worst
echo dac_dnl_lsb = $&worst_magnitude
echo dac_monotonic = $&monotonic
let bottom_mv = thresholds[0] * 1000
let top_mv = thresholds[255] * 1000
echo dac_full_scale_neg_mv = $&bottom_mv
echo dac_full_scale_pos_mv = $&top_mv

* thresholds by code
let index = 0
while index < 256
  let code = index - 128
  let millivolts = thresholds[index] * 1000
  if code < 0
    let magnitude = -code
    echo vth_mv_n$&magnitude = $&millivolts
  else
    echo vth_mv_p$&code = $&millivolts
  end
  let index = index + 1
end
.endc
.end
