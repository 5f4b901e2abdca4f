* 1:8 branch at 2 Gb/s with the shared divider
.include ../blocks/cmos_inv.sp
.include ../blocks/cmos_nor2.sp
.include ../blocks/cmos_aoi21.sp
.include ../blocks/cmos_mux2.sp
.include ../blocks/cmos_dff.sp
.include ../blocks/cmos_dffn.sp
.include ../blocks/cmos_clkgate.sp
.include ../blocks/cmos_div8.sp
.include ../blocks/cmos_1to8.sp

* supplies, one for the branch and one for the rest
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}

* clk2g from the converter, 200 ohm and 20 fF
vclk clksrc 0 pwl(
+ 0 0  482p 0  518p {vdd}  732p {vdd}  768p 0  982p 0  1018p {vdd}  1232p {vdd}
+ 1268p 0  1482p 0  1518p {vdd}  1732p {vdd}  1768p 0  1982p 0  2018p {vdd}  2232p {vdd}
+ 2268p 0  2482p 0  2518p {vdd}  2732p {vdd}  2768p 0  2982p 0  3018p {vdd}  3232p {vdd}
+ 3268p 0  3482p 0  3518p {vdd}  3732p {vdd}  3768p 0  3982p 0  4018p {vdd}  4232p {vdd}
+ 4268p 0  4482p 0  4518p {vdd}  4732p {vdd}  4768p 0  4982p 0  5018p {vdd}  5232p {vdd}
+ 5268p 0  5482p 0  5518p {vdd}  5732p {vdd}  5768p 0  5982p 0  6018p {vdd}  6232p {vdd}
+ 6268p 0  6482p 0  6518p {vdd}  6732p {vdd}  6768p 0  6982p 0  7018p {vdd}  7232p {vdd}
+ 7268p 0  7482p 0  7518p {vdd}  7732p {vdd}  7768p 0  7982p 0  8018p {vdd}  8232p {vdd}
+ 8268p 0  8482p 0  8518p {vdd}  8732p {vdd}  8768p 0  8982p 0  9018p {vdd}  9232p {vdd}
+ 9268p 0  9482p 0  9518p {vdd}  9732p {vdd}  9768p 0  9982p 0  10018p {vdd}  10232p {vdd}
+ 10268p 0  10482p 0  10518p {vdd}  10732p {vdd}  10768p 0  10982p 0  11018p {vdd}  11232p {vdd}
+ 11268p 0  11482p 0  11518p {vdd}  11732p {vdd}  11768p 0  11982p 0  12018p {vdd}  12232p {vdd}
+ 12268p 0  12482p 0  12518p {vdd}  12732p {vdd}  12768p 0  12982p 0  13018p {vdd}  13232p {vdd}
+ 13268p 0  13482p 0  13518p {vdd}  13732p {vdd}  13768p 0  13982p 0  14018p {vdd}  14232p {vdd}
+ 14268p 0  14482p 0  14518p {vdd}  14732p {vdd}  14768p 0  14982p 0  15018p {vdd}  15232p {vdd}
+ 15268p 0  15482p 0  15518p {vdd}  15732p {vdd}  15768p 0  15982p 0  16018p {vdd}  16232p {vdd}
+ 16268p 0  16482p 0  16518p {vdd}  16732p {vdd}  16768p 0  16982p 0  17018p {vdd}  17232p {vdd}
+ 17268p 0  17482p 0  17518p {vdd}  17732p {vdd}  17768p 0  17982p 0  18018p {vdd}  18232p {vdd}
+ 18268p 0  18482p 0  18518p {vdd}  18732p {vdd}  18768p 0  18982p 0  19018p {vdd}  19232p {vdd}
+ 19268p 0  19482p 0  19518p {vdd}  19732p {vdd}  19768p 0  19982p 0  20018p {vdd}  20232p {vdd}
+ 20268p 0  20482p 0  20518p {vdd}  20732p {vdd}  20768p 0  20982p 0  21018p {vdd}  21232p {vdd}
+ 21268p 0  21482p 0  21518p {vdd}  21732p {vdd}  21768p 0  21982p 0  22018p {vdd}  22232p {vdd}
+ 22268p 0  22482p 0  22518p {vdd}  22732p {vdd}  22768p 0  22982p 0  23018p {vdd}  23232p {vdd}
+ 23268p 0  23482p 0  23518p {vdd}  23732p {vdd}  23768p 0  23982p 0  24018p {vdd}  24232p {vdd}
+ 24268p 0  24482p 0  24518p {vdd}  24732p {vdd}  24768p 0  24982p 0  25018p {vdd}  25232p {vdd}
+ 25268p 0  25482p 0  25518p {vdd}  25732p {vdd}  25768p 0  25982p 0  26018p {vdd}  26232p {vdd}
+ 26268p 0  26482p 0  26518p {vdd}  26732p {vdd}  26768p 0  26982p 0  27018p {vdd}  27232p {vdd}
+ 27268p 0  27482p 0  27518p {vdd}  27732p {vdd}  27768p 0  27982p 0  28018p {vdd}  28232p {vdd}
+ 28268p 0  28482p 0  28518p {vdd}  28732p {vdd}  28768p 0  28982p 0  29018p {vdd}  29232p {vdd}
+ 29268p 0  29482p 0  29518p {vdd}  29732p {vdd}  29768p 0  29982p 0  30018p {vdd}  30232p {vdd}
+ 30268p 0  30482p 0  30518p {vdd}  30732p {vdd}  30768p 0  30982p 0  31018p {vdd}  31232p {vdd}
+ 31268p 0  31482p 0  31518p {vdd}  31732p {vdd}  31768p 0  31982p 0  32018p {vdd}  32232p {vdd}
+ 32268p 0  32482p 0  32518p {vdd}  32732p {vdd}  32768p 0  32982p 0  33018p {vdd}  33232p {vdd}
+ 33268p 0  33482p 0  33518p {vdd}  33732p {vdd}  33768p 0  33982p 0  34018p {vdd}  34232p {vdd}
+ 34268p 0  34482p 0  34518p {vdd}  34732p {vdd}  34768p 0  34982p 0  35018p {vdd}  35232p {vdd}
+ 35268p 0  35482p 0  35518p {vdd}  35732p {vdd}  35768p 0  35982p 0  36018p {vdd}  36232p {vdd}
+ 36268p 0  36482p 0  36518p {vdd}  36732p {vdd}  36768p 0  36982p 0  37018p {vdd}  37232p {vdd}
+ 37268p 0  37482p 0  37518p {vdd}  37732p {vdd}  37768p 0  37982p 0  38018p {vdd}  38232p {vdd}
+ 38268p 0  38482p 0  38518p {vdd}  38732p {vdd}  38768p 0  38982p 0  39018p {vdd}  39232p {vdd}
+ 39268p 0  39482p 0  39518p {vdd}  39732p {vdd}  39768p 0  39982p 0  40018p {vdd}  40232p {vdd}
+ 40268p 0  40482p 0  40518p {vdd}  40732p {vdd}  40768p 0  40982p 0  41018p {vdd}  41232p {vdd}
+ 41268p 0  41482p 0  41518p {vdd}  41732p {vdd}  41768p 0  41982p 0  42018p {vdd}  42232p {vdd}
+ 42268p 0  42482p 0  42518p {vdd}  42732p {vdd}  42768p 0  42982p 0  43018p {vdd}  43232p {vdd}
+ 43268p 0  43482p 0  43518p {vdd}  43732p {vdd}  43768p 0  43982p 0  44018p {vdd}  44232p {vdd}
+ 44268p 0  44482p 0  44518p {vdd}  44732p {vdd}  44768p 0  44982p 0  45018p {vdd}  45232p {vdd}
+ 45268p 0)
rclk clksrc clk2g 200
cclk clk2g 0 20f

* PRBS7 data, moving 40 ps after each rising clk2g edge
vd dsrc 0 pwl(
+ 0 0  3522p 0  3558p {vdd}  4022p {vdd}  4058p 0  6522p 0  6558p {vdd}  7522p {vdd}
+ 7558p 0  9522p 0  9558p {vdd}  10022p {vdd}  10058p 0  10522p 0  10558p {vdd}  11022p {vdd}
+ 11058p 0  12522p 0  12558p {vdd}  14522p {vdd}  14558p 0  15522p 0  15558p {vdd}  16022p {vdd}
+ 16058p 0  17522p 0  17558p {vdd}  18022p {vdd}  18058p 0  18522p 0  18558p {vdd}  19522p {vdd}
+ 19558p 0  20522p 0  20558p {vdd}  22022p {vdd}  22058p 0  22522p 0  22558p {vdd}  23022p {vdd}
+ 23058p 0  23522p 0  23558p {vdd}  24022p {vdd}  24058p 0  25022p 0  25058p {vdd}  27522p {vdd}
+ 27558p 0  28022p 0  28058p {vdd}  28522p {vdd}  28558p 0  30522p 0  30558p {vdd}  32022p {vdd}
+ 32058p 0  33522p 0  33558p {vdd}  34022p {vdd}  34058p 0  35022p 0  35058p {vdd}  35522p {vdd}
+ 35558p 0  36522p 0  36558p {vdd}  37522p {vdd}  37558p 0  38022p 0  38058p {vdd}  39022p {vdd}
+ 39058p 0  39522p 0  39558p {vdd}  40022p {vdd}  40058p 0  40522p 0  40558p {vdd}  41522p {vdd}
+ 41558p 0  42022p 0  42058p {vdd}  44022p {vdd}  44058p 0  44522p 0  44558p {vdd})
rd dsrc d 200
cd d 0 20f

* reset, released between clk2g edges
vrst rst_n 0 pwl(0 0 3.2n 0 3.3n {vdd})

* shared divider and the branch under test
xdiv clk2g rst_n ld clk250 clk125 vdd 0 cmos_div8
xbr d clk2g ld q7 q6 q5 q4 q3 q2 q1 q0 vddb 0 cmos_1to8

* other nine branches, 6.2 fF each on clk2g and 5.8 fF on ld (charge per edge at tt)
cwclk9 clk2g 0 56f
cwld9 ld 0 52f

* routes across ten branches
cwclkroute clk2g 0 30f
cwldroute ld 0 30f

* logic and wiring on the outputs
cwq0 q0 0 5f
cwq1 q1 0 5f
cwq2 q2 0 5f
cwq3 q3 0 5f
cwq4 q4 0 5f
cwq5 q5 0 5f
cwq6 q6 0 5f
cwq7 q7 0 5f
cw250 clk250 0 50f
cw125 clk125 0 50f

* steps of up to 10 ps between edges, read on a 5 ps grid
* A 5 ps limit set most of the 10500 time points at tt. The 10 ps limit left 6000 and moved the
* output delays by under 0.2 ps and the branch power by 0.1 %.
.tran 5p 45600p 0 10p
.control
run

* sample on a uniform 5 ps grid
linearize v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(vdd) vdd#branch vddb#branch v(clk250) v(clk125)
let step = 5p

* branch power, plus a tenth of the divider, over whole words
let i1 = floor(7000p/step)
let i2 = floor(43000p/step)
let pbranch = -mean(v(vdd)[i1,i2]*vddb#branch[i1,i2])
let pdivider = -mean(v(vdd)[i1,i2]*vdd#branch[i1,i2])
let branch_power_uw = 1e6*(pbranch + pdivider/10)

* word w holds bits 5+8w to 12+8w of the PRBS7 sent from t = 0 (seed 0x7F).
* It is loaded on falling clk2g edge 13+8w (counted from 0.75 ns) and read 2.1 ns later, halfway to
* the next load.
* A bit counts as an error unless it sits within 20 % of the right rail.
compose expected values 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1
let high = 0.8*v(vdd)[i1]
let low = 0.2*v(vdd)[i1]
let bits_compared = 0
let bit_errors = 0
let w = 0
while w < 10
  let idx = floor((9350p + w*4n)/step + 0.5)
  let sample = vector(8)
  let sample[0] = v(q0)[idx]
  let sample[1] = v(q1)[idx]
  let sample[2] = v(q2)[idx]
  let sample[3] = v(q3)[idx]
  let sample[4] = v(q4)[idx]
  let sample[5] = v(q5)[idx]
  let sample[6] = v(q6)[idx]
  let sample[7] = v(q7)[idx]
  let k = 0
  while k < 8
    let e = expected[8*w + k]
    let s = sample[k]
    if e > 0.5
      if s < high
        let bit_errors = bit_errors + 1
      end
    else
      if s > low
        let bit_errors = bit_errors + 1
      end
    end
    let bits_compared = bits_compared + 1
    let k = k + 1
  end
  let w = w + 1
end

* skew between the rising clk250 and clk125 edges at the divider outputs, from the second clk125
* edge on, each against the clk250 edge nearest to it
let half = 0.5*v(vdd)[i1]
let clock_skew_ps = 0
let edge = 2
while edge <= 5
  meas tran t125 when v(clk125)=$&half rise=$&edge
  let from = t125 - 1n
  meas tran t250 when v(clk250)=$&half rise=1 td=$&from
  let gap = abs(t250 - t125)*1e12
  if gap > clock_skew_ps
    let clock_skew_ps = gap
  end
  let edge = edge + 1
end

* branch outputs against the falling clk250 edge of their load, earliest and latest
* Only the outputs that change across an edge are timed, so the count of timed edges is printed too.
let q_late_ps = -1e6
let q_early_ps = 1e6
let q_edges_timed = 0
let edge = 1
while edge <= 9
  meas tran tfall when v(clk250)=$&half fall=$&edge
  let before = floor((tfall - 1n)/step + 0.5)
  let after = floor((tfall + 1n)/step + 0.5)
  let from = tfall - 1n
  foreach node q0 q1 q2 q3 q4 q5 q6 q7
    if (v($node)[before] - half)*(v($node)[after] - half) < 0
      meas tran tq when v($node)=$&half cross=1 td=$&from
      let delay = (tq - tfall)*1e12
      if delay > q_late_ps
        let q_late_ps = delay
      end
      if delay < q_early_ps
        let q_early_ps = delay
      end
      let q_edges_timed = q_edges_timed + 1
    end
  end
  let edge = edge + 1
end
if q_edges_timed eq 0
  echo Error: no branch output changed across a clk250 fall
end

print bits_compared
print bit_errors
print branch_power_uw
print clock_skew_ps
print q_late_ps
print q_early_ps
print q_edges_timed
.endc
.end
