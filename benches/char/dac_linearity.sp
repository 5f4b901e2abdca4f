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

* input at the equaliser's output level
.param vcm={vcc-0.42}
vid vid 0 0
ep inp 0 vol='vcm + v(vid)/2'
en inn 0 vol='vcm - v(vid)/2'

* turn the latch clock pair off
* A held latch is bistable and symmetric, so source stepping follows its metastable branch, and
* at ff the operating point of some codes failed. With both clock bases at ground the latch has one
* solution, and its track pair is off as in hold, so the summer sees the same load.
vckp clkp 0 0
vckn clkn 0 0

* set the code bits from the sweep index
* The index runs from 0 to 255 for codes -128 to 127. Between two whole indices each bit ramps
* linearly to its next value, so each sweep point starts from its neighbour instead of a fresh
* operating point, and a whole index gives the bits at the rails.
vindex index 0 0
.func unsigned(n) {n + 256 - 256 * floor((n + 256) / 256)}
.func bitof(n, k) {floor(unsigned(n) / 2^k) - 2 * floor(unsigned(n) / 2^(k + 1))}
.func ramp(s, k) {bitof(floor(s) - 128, k) + (bitof(floor(s) - 127, k) - bitof(floor(s) - 128, k)) * (s - floor(s))}
bc7 c7 0 v = v(vdd) * ramp(v(index), 7)
bc6 c6 0 v = v(vdd) * ramp(v(index), 6)
bc5 c5 0 v = v(vdd) * ramp(v(index), 5)
bc4 c4 0 v = v(vdd) * ramp(v(index), 4)
bc3 c3 0 v = v(vdd) * ramp(v(index), 3)
bc2 c2 0 v = v(vdd) * ramp(v(index), 2)
bc1 c1 0 v = v(vdd) * ramp(v(index), 1)
bc0 c0 0 v = v(vdd) * ramp(v(index), 0)

xs inp inn clkp clkn qp qn tp tn vbn vcc 0 slicer
xd c7 c6 c5 c4 c3 c2 c1 c0 tp tn vbn vcc vdd 0 slicer_dac

* start the DAC cascodes near their operating point
.nodeset v(xd.casp)=1 v(xd.casn)=1 v(xd.dump)=1

* skip the plain Newton start of a fresh operating point
* Some sweep points where a bit falls fail Newton from their neighbour, and ngspice solves them
* again from zero. Plain Newton from zero failed at those points in every run without this option,
* so such a point goes straight to gmin stepping.
.option noopiter

.control
set wr_singlescale
set wr_vecnames

* every code at zero input, sixteen steps a code
dc vindex 0 255 0.0625
let vout = v(tp) - v(tn)
wrdata dac_codes.data v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(vdd) vout
destroy all

* summer gain at code 0
alter vindex dc = 128
dc vid -10m 10m 1m
let vout = v(tp) - v(tn)
wrdata dac_gain.data vout
quit 0
.endc
.end
