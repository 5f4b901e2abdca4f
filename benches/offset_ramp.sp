* Slicer offset by two-way ramps
.include ../blocks/esd_pad.sp
.include ../blocks/level_up.sp
.include ../blocks/rx_term.sp
.include ../blocks/bias.sp
.include ../blocks/ctle.sp
.include ../blocks/cml_latch.sp
.include ../blocks/slicer.sp
.include ../blocks/slicer_dac.sp
.include ../blocks/clk_buf.sp

* code to DAC bits, two's complement
* The code is a source voltage so that a search can alter it without reparsing the deck. Each
* bit is filtered to a 10 ps edge like the test inputs.
.subckt code_bits code c7 c6 c5 c4 c3 c2 c1 c0
bc7 c7h 0 v={vdd}*(1-floor((v(code)+128.5)/128))
rc7 c7h c7 1k
cc7 c7 0 10f
bc6 c6h 0 v={vdd}*(floor((v(code)+128.5)/64)-2*floor((v(code)+128.5)/128))
rc6 c6h c6 1k
cc6 c6 0 10f
bc5 c5h 0 v={vdd}*(floor((v(code)+128.5)/32)-2*floor((v(code)+128.5)/64))
rc5 c5h c5 1k
cc5 c5 0 10f
bc4 c4h 0 v={vdd}*(floor((v(code)+128.5)/16)-2*floor((v(code)+128.5)/32))
rc4 c4h c4 1k
cc4 c4 0 10f
bc3 c3h 0 v={vdd}*(floor((v(code)+128.5)/8)-2*floor((v(code)+128.5)/16))
rc3 c3h c3 1k
cc3 c3 0 10f
bc2 c2h 0 v={vdd}*(floor((v(code)+128.5)/4)-2*floor((v(code)+128.5)/8))
rc2 c2h c2 1k
cc2 c2 0 10f
bc1 c1h 0 v={vdd}*(floor((v(code)+128.5)/2)-2*floor((v(code)+128.5)/4))
rc1 c1h c1 1k
cc1 c1 0 10f
bc0 c0h 0 v={vdd}*(floor(v(code)+128.5)-2*floor((v(code)+128.5)/2))
rc0 c0h c0 1k
cc0 c0 0 10f
.ends code_bits

* supplies and bias
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
iref 0 iref 250u
rref iref 0 1meg
cref iref 0 1p
xbias iref vbn 0 bias

* quiet far end, 50 ohm a side, AC-coupled
vsp srcp 0 0
vsn srcn 0 0
rsp srcp acp 50
rsn srcn acn 50
ccp acp padp 100n
ccn acn padn 100n

* front end, calibration short on, top boost code
xpadp padp vcc 0 esd_pad
xpadn padn vcc 0 esd_pad
xterm padp padn vtt vdd vcc vdd 0 rx_term
xctle padp padn outp outn vdd vdd vdd vdd vbn vcc vdd 0 ctle
cwoutp outp 0 30f
cwoutn outn 0 30f

* 8 GHz clock, 300 mVppd at the matched pins, 15 ps sine-arc edges, AC-coupled
* The edges are a function of time rather than a PWL. A PWL's corners are breakpoints that cut
* the time step 16 times a period, which tripled the run time. The waveform holds its mean for
* 50 ps, so the coupling capacitors start charged to the input common mode and the latches leave
* their balanced operating point before the first edge.
bckp cksp 0 v=(time > 50p) ? 0.15*sin(1.5707963*max(-1, min(1, (31.25p - abs(time - 18.75p
+ - 125p*floor((time - 18.75p)/125p) - 62.5p))/7.5p))) : 0
bckn cksn 0 v=-v(cksp)
rckp cksp ckap 50
rckn cksn ckan 50
cckp ckap clkinp 10p
cckn ckan clkinn 10p
xck clkinp clkinn ckep cken ckop ckon ckdp ckdn vbn vcc 0 clk_buf
cwckep ckep 0 50f
cwcken cken 0 50f
cwckop ckop 0 50f
cwckon ckon 0 50f
cwckdp ckdp 0 10f
cwckdn ckdn 0 10f

* test inputs
* Each slicer input sits behind its own pair of series sources, which are shorts at 0 V. The
* bench sets vset to add that many volts at one slicer alone, and vshift adds to all six for the
* summer gain. The 10 ps filter turns each step into a smooth edge, because a hard step during
* latch regeneration stops the solver. The 1 ohm of wire behind each source keeps the solver
* from stopping at the first time point, and it moves the input by under 10 uV.
vshift shift 0 0
vset0 setd0 shift 0
rset0 setd0 set0 1k
cset0 set0 0 10f
eip0 sep0 outp set0 0 0.5
ein0 sen0 outn set0 0 -0.5
rip0 sep0 sip0 1
rin0 sen0 sin0 1
vset1 setd1 shift 0
rset1 setd1 set1 1k
cset1 set1 0 10f
eip1 sep1 outp set1 0 0.5
ein1 sen1 outn set1 0 -0.5
rip1 sep1 sip1 1
rin1 sen1 sin1 1
vset2 setd2 shift 0
rset2 setd2 set2 1k
cset2 set2 0 10f
eip2 sep2 outp set2 0 0.5
ein2 sen2 outn set2 0 -0.5
rip2 sep2 sip2 1
rin2 sen2 sin2 1
vset3 setd3 shift 0
rset3 setd3 set3 1k
cset3 set3 0 10f
eip3 sep3 outp set3 0 0.5
ein3 sen3 outn set3 0 -0.5
rip3 sep3 sip3 1
rin3 sen3 sin3 1
vset4 setd4 shift 0
rset4 setd4 set4 1k
cset4 set4 0 10f
eip4 sep4 outp set4 0 0.5
ein4 sen4 outn set4 0 -0.5
rip4 sep4 sip4 1
rin4 sen4 sin4 1
vset5 setd5 shift 0
rset5 setd5 set5 1k
cset5 set5 0 10f
eip5 sep5 outp set5 0 0.5
ein5 sen5 outn set5 0 -0.5
rip5 sep5 sip5 1
rin5 sen5 sin5 1

* even slicers at +h1, -h1 and the data level
xs0 sip0 sin0 ckep cken qp0 qn0 thp0 thn0 vbn vcc 0 slicer
xs1 sip1 sin1 ckep cken qp1 qn1 thp1 thn1 vbn vcc 0 slicer
xs2 sip2 sin2 ckep cken qp2 qn2 thp2 thn2 vbn vcc 0 slicer

* odd slicers
xs3 sip3 sin3 ckop ckon qp3 qn3 thp3 thn3 vbn vcc 0 slicer
xs4 sip4 sin4 ckop ckon qp4 qn4 thp4 thn4 vbn vcc 0 slicer
xs5 sip5 sin5 ckop ckon qp5 qn5 thp5 thn5 vbn vcc 0 slicer

* threshold DACs and their codes
* vcodeshift moves all six codes at once for the DAC's static steps.
vcodeshift codeshift 0 0
vcode0 code0 codeshift 0
vcode1 code1 codeshift 0
vcode2 code2 codeshift 0
vcode3 code3 codeshift 0
vcode4 code4 codeshift 0
vcode5 code5 codeshift 0
xb0 code0 c07 c06 c05 c04 c03 c02 c01 c00 code_bits
xb1 code1 c17 c16 c15 c14 c13 c12 c11 c10 code_bits
xb2 code2 c27 c26 c25 c24 c23 c22 c21 c20 code_bits
xb3 code3 c37 c36 c35 c34 c33 c32 c31 c30 code_bits
xb4 code4 c47 c46 c45 c44 c43 c42 c41 c40 code_bits
xb5 code5 c57 c56 c55 c54 c53 c52 c51 c50 code_bits
xd0 c07 c06 c05 c04 c03 c02 c01 c00 thp0 thn0 vbn vcc vdd 0 slicer_dac
xd1 c17 c16 c15 c14 c13 c12 c11 c10 thp1 thn1 vbn vcc vdd 0 slicer_dac
xd2 c27 c26 c25 c24 c23 c22 c21 c20 thp2 thn2 vbn vcc vdd 0 slicer_dac
xd3 c37 c36 c35 c34 c33 c32 c31 c30 thp3 thn3 vbn vcc vdd 0 slicer_dac
xd4 c47 c46 c45 c44 c43 c42 c41 c40 thp4 thn4 vbn vcc vdd 0 slicer_dac
xd5 c57 c56 c55 c54 c53 c52 c51 c50 thp5 thn5 vbn vcc vdd 0 slicer_dac

* mux and hold-latch inputs
clp0 qp0 0 8f
cln0 qn0 0 8f
clp1 qp1 0 8f
cln1 qn1 0 8f
clp2 qp2 0 8f
cln2 qn2 0 8f
clp3 qp3 0 8f
cln3 qn3 0 8f
clp4 qp4 0 8f
cln4 qn4 0 8f
clp5 qp5 0 8f
cln5 qn5 0 8f

* integrate with gear, 1 Gohm from every node to ground
* Trapezoidal ringing on the regenerating latches moved a flip by a few mV. In some mismatch
* samples the HBT thermal nodes went to NaN and stopped the solver (timestep too small), which
* the shunts avoided in the runs made. They draw at most 2.6 nA a node.
.options method=gear itl4=100 rshunt=1e9

* start the DAC cascode emitters near their bias
.nodeset v(xd0.casp)=1 v(xd0.casn)=1 v(xd0.dump)=1 v(xd1.casp)=1 v(xd1.casn)=1 v(xd1.dump)=1
.nodeset v(xd2.casp)=1 v(xd2.casn)=1 v(xd2.dump)=1 v(xd3.casp)=1 v(xd3.casn)=1 v(xd3.dump)=1
.nodeset v(xd4.casp)=1 v(xd4.casn)=1 v(xd4.dump)=1 v(xd5.casp)=1 v(xd5.casn)=1 v(xd5.dump)=1


.control
setplot new
set state = $curplot

* read and set times
* The even slicers hold while the buffered clock is high, from about 60 ps to 122.5 ps of every
* period, and the odd slicers in the other half. Each half is read and set 22.5 ps before its
* hold ends, so a new input has 85 ps to settle before the next decision. Every read checks that
* its half is holding, so a clock path with another delay fails the run instead of reading a
* tracking latch.
let period = 125p
let first = 350p
let periods = 48
let passes = 4

* search settings, in mV
* Every slicer takes its trials from two ramps in turn, one rising from below its predicted flip
* and one falling from above it, a step a ramp every second decision. The rising ramp ends at its
* first 1, which follows a 1 of the falling ramp, and the falling ramp at its first 0, which
* follows a 0. The mean of the two flips cancels the latch's memory of its last decision and
* their difference is that memory (hysteresis). A ramp that has ended parks well outside the
* flip, so the decisions keep alternating. That holds the ones density at one half, because the
* latch transistors heat with their decisions and a run of equal decisions moves the flip by
* several mV for nanoseconds.
let first_window = 6
let first_step = 2
let window = 2
let step = 0.5
let ramp_steps = 24
let restarts = 4

* summer gain, static null and DAC step of every slicer
* A code step is static, which suits a DAC that holds its code through a pass.
dc vshift 0 4m 4m vcodeshift 0 16 16
set sweep = $curplot
setplot $state
foreach k 0 1 2 3 4 5
  let vd = {$sweep}.thp$k - {$sweep}.thn$k
  let gain$k = ((vd[1] - vd[0]) + (vd[3] - vd[2]))/(2*4)
  let lsb$k = ((vd[0] - vd[2]) + (vd[1] - vd[3]))/(2*16*gain$k)
  if (gain$k le 0) or (lsb$k le 0)
    echo slicer $k: the summer or the DAC step has the wrong sign
    quit 1
  end
  let code$k = 0
  let start$k = -vd[0]/gain$k
  let below$k = -999
  let above$k = 999
  let settled$k = 0
  let flip_below$k = 0
  let hysteresis_below$k = 0
end
let pass = 0
let going = 1
while going

  * start every slicer of the pass with the rising ramp below its predicted flip
  let ramp_window = window
  let ramp_step = step
  if pass eq 0
    let ramp_window = first_window
    let ramp_step = first_step
  end
  foreach k 0 1 2 3 4 5
    let low$k = start$k - ramp_window
    let high$k = start$k + ramp_window
    let mode$k = 0
    let falling$k = 0
    let rises$k = 0
    let falls$k = 0
    let lows$k = 0
    let highs$k = 0
    let up$k = 0
    let down$k = 0
    let have_up$k = 0
    let have_down$k = 0
    let vs = (low$k - 2*ramp_window)/1000
    let code = code$k
    alter vset$k dc = $&vs
    alter vcode$k dc = $&code
  end
  delete all
  let j = 0
  while j lt periods
    let te = first + j*period
    let to = te + period/2
    stop when time = $&te
    stop when time = $&to
    let j = j + 1
  end
  let tstop = first + periods*period
  tran 2p $&tstop 0 3p
  set run = $curplot
  setplot $state

  * read a half, then set its next trials
  let p = 0
  let busy = 1
  while busy
    setplot $run
    let last = length(time) - 1
    let reached = time[last]
    let hold_even = v(ckep)[last] gt v(cken)[last]
    let hold_odd = v(ckop)[last] gt v(ckon)[last]
    foreach k 0 1 2 3 4 5
      let one$k = 2
      let one$k = v(qp$k)[last] gt v(qn$k)[last]
    end
    setplot $state
    let odd = p - 2*floor(p/2)
    let expected = first + floor(p/2)*period + odd*period/2
    let reached = {$run}.reached
    if abs(reached - expected) gt 1p
      echo pass $&pass: the transient stopped at $&reached s
      quit 1
    end
    if odd
      set ks = ( 3 4 5 )
      let hold = {$run}.hold_odd
    else
      set ks = ( 0 1 2 )
      let hold = {$run}.hold_even
    end
    if hold eq 0
      echo pass $&pass: half $&odd read at $&reached s while tracking
      quit 1
    end
    foreach k $ks
      let one = {$run}.one$k
      if (one ne 0) and (one ne 1)
        echo pass $&pass: slicer $k has no decision to read
        quit 1
      end

      * leave the first read, a 0 well below the flip, for the falling ramp's first trial
      if mode$k eq 0
        let mode$k = 1
        let falling$k = 1
        let trial$k = high$k
      else
        * rising ramp: its first 1 ends it
        let ended = 0
        if falling$k eq 0
          if have_up$k eq 0
            if one
              if rises$k eq 0
                let low$k = low$k - ramp_window*2^lows$k
                let lows$k = lows$k + 1
              else
                let up$k = low$k - ramp_step/2
                let have_up$k = 1
                let ended = 1
                let low$k = up$k - 2*ramp_window
              end
            else
              let low$k = low$k + ramp_step
              let rises$k = rises$k + 1
            end
          end

        * falling ramp: its first 0 ends it
        else
          if have_down$k eq 0
            if one eq 0
              if falls$k eq 0
                let high$k = high$k + ramp_window*2^highs$k
                let highs$k = highs$k + 1
              else
                let down$k = high$k + ramp_step/2
                let have_down$k = 1
                let ended = 1
                let high$k = down$k + 2*ramp_window
              end
            else
              let high$k = high$k - ramp_step
              let falls$k = falls$k + 1
            end
          end
        end
        if (lows$k gt restarts) or (highs$k gt restarts)
          echo slicer $k: no flip within $&restarts moves of its window
          let mode$k = 6
        end
        if (rises$k gt ramp_steps) or (falls$k gt ramp_steps)
          echo slicer $k: no flip within $&ramp_steps steps
          let mode$k = 6
        end
        if have_up$k and have_down$k and (mode$k lt 5)
          let mode$k = 5
        end

        * present the other ramp next
        * A ramp that has just ended is presented once more at its parked value, so the other ramp
        * goes on after the decision that it must follow.
        if ended eq 0
          let falling$k = 1 - falling$k
        end
        let trial$k = low$k
        if falling$k
          let trial$k = high$k
        end
      end
      let vs = trial$k/1000
      alter vset$k dc = $&vs
    end

    * end the pass when every slicer is done
    let busy = 0
    let failed = 0
    foreach k 0 1 2 3 4 5
      if mode$k lt 5
        let busy = 1
      end
      if mode$k eq 6
        let failed = failed + 1
      end
    end
    if failed gt 0
      echo pass $&pass: $&failed searches failed
      quit 1
    end
    let p = p + 1
    if busy
      if p ge 2*periods
        echo pass $&pass: a search did not end within $&periods periods
        quit 1
      end
      resume
    end
  end
  delete all
  let decisions = floor(p/2)
  echo pass $&pass at codes done after $&decisions periods

  * apply the trim rule of rx_train (rtl/rx_train.sv)
  * The logic takes the highest code at which the slicer gives more than 3/4 ones and the highest
  * at which it gives more than 1/4, and trims to their rounded-up mean. A slicer without noise
  * gives all ones or all zeros at one code, so both searches end on the highest code whose flip
  * lies below the zero input, and that is the code here. A code counts once it was measured
  * below zero and the next code was measured at or above zero or lies one step higher.
  let going = 0
  foreach k 0 1 2 3 4 5
    let flip$k = (up$k + down$k)/2
    let hysteresis$k = down$k - up$k
    if pass eq 0
      let untrimmed$k = -flip$k
      let hysteresis_code0$k = hysteresis$k
    end
    if settled$k eq 0
      if flip$k lt 0
        if code$k ge below$k
          let below$k = code$k
          let flip_below$k = flip$k
          let hysteresis_below$k = hysteresis$k
        end
        if code$k ge above$k
          let above$k = 999
        end
      else
        if code$k lt above$k
          let above$k = code$k
        end
        if code$k le below$k
          let below$k = -999
        end
      end
      if below$k gt -999
        if (above$k eq below$k + 1) or (flip_below$k + lsb$k ge 0)
          let settled$k = 1
        end
      end

      * measure the first pass's code again with the fine step
      if settled$k
        if pass eq 0
          let settled$k = 0
          let start$k = flip$k
          let going = 1
        end
      else
        let next = code$k - floor(flip$k/lsb$k) - 1
        if next ge above$k
          let next = above$k - 1
        end
        if next le below$k
          let next = below$k + 1
        end
        if (next lt -128) or (next gt 127)
          echo slicer $k: trim code $&next outside the DAC
          quit 1
        end
        let start$k = flip$k + (next - code$k)*lsb$k
        let code$k = next
        let going = 1
      end
    end
  end
  let pass = pass + 1
  if going and (pass ge passes)
    echo no trim code settled within $&passes passes
    quit 1
  end
end

* offsets referred to the slicer input, in mV
* The untrimmed figure includes the CTLE's own output offset, which the trim also removes.
let untrimmed_mv = 0
let residual_mv = 0
let hysteresis_mv = 0
let trimmed_hysteresis_mv = 0
foreach k 0 1 2 3 4 5
  let residual$k = -flip_below$k
  let trim$k = below$k
  let hysteresis_trim$k = hysteresis_below$k
  print untrimmed$k residual$k trim$k hysteresis_code0$k hysteresis_trim$k
  if abs(untrimmed$k) gt untrimmed_mv
    let untrimmed_mv = abs(untrimmed$k)
  end
  if abs(residual$k) gt residual_mv
    let residual_mv = abs(residual$k)
  end
  if abs(hysteresis_code0$k) gt hysteresis_mv
    let hysteresis_mv = abs(hysteresis_code0$k)
  end
  if abs(hysteresis_trim$k) gt trimmed_hysteresis_mv
    let trimmed_hysteresis_mv = abs(hysteresis_trim$k)
  end
end
let transients = pass
print untrimmed_mv residual_mv hysteresis_mv trimmed_hysteresis_mv transients
.endc

.end
