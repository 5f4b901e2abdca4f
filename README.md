# suweq

suweq is a 16 GBd NRZ receiver lane in IHP SG13G2 for a link between accelerator cards over a
4 dB board trace or a 16 dB twinax cable (loss at 8 GHz). It takes one differential lane from two
pads to eight 2 Gb/s CMOS streams, and ten sg13_lv 1:8 branches deserialise those and the two error
streams for the logic, which will make a 128-bit word at 125 MHz. The logic is not built yet. The analog path is npn13G2
CML on `vcc` (2.5 V) and sg13_lv CMOS on `vdd` (1.2 V), both ±5 %, from −20 to 105 °C.

```
 bench TX ─ channel ─ pad/ESD ─ term ─ CTLE ─┬─ even: slicer +h1, −h1, dLev ─ mux ─ hold ─ 1:4 demux ─ 4 × cml2cmos
 (800 mVppd, 50 Ω,   (AC-coupled,  (boost)   │           sel ◄── hold (odd)
  150 fF pad)         100 nF/side)           └─ odd:  slicer +h1, −h1, dLev ─ mux ─ hold ─ 1:4 demux ─ 4 × cml2cmos
 error: each dLev slicer ─ hold ─ 2 GHz sub-sampling flip-flop ─ cml2cmos
 each converter output ─ sg13_lv 1:8 branch (one shared ÷8 makes the load strobe, 250 and 125 MHz)
 clk 8 GHz ─ clock buffer ─ slicers, holds ─ ÷2 (4 GHz) ─ ÷2 (2 GHz) ─ demux, sub-samplers, cml2cmos clock
```

The equaliser is a hybrid passive/active CTLE: an RC high-pass of rppd and cap_cmim feeds one
emitter-degenerated HBT stage with a folded active-inductor load, and a 4-bit switched cap_cmim code
sets the boost. A half-rate, loop-unrolled, one-tap DFE follows. Each half has two slicers at +h1
and −h1 whose outputs a CML mux selects by the other half's last decision, and a third slicer at
the data level that gives the error sign. The even half samples on the rising edge of the 8 GHz
clock and the odd half on the falling edge.

## Quick start

On a fresh machine with the kit and tools of this project's image:

| what | command |
|---|---|
| Main job: the lane at tt, its figures and eye plot | `make lane` |
| Tests: build, known-answer tests, whole sign-off, open items | `make check` |

`make check` is what CI runs (`.ci/run` installs the packages first). `make lane` leaves its run in
`build/signoff/suweq.sim.lane/` and the eye plot in `build/lane_eye_tt.png`.

## Sign-off

The project needs the `signoff` command, which judges the benches against the specification's
limits in `signoff/suweq.limits.toml`. That file is a locked copy and is never edited here. The
project's benches, cells and faults are in `signoff/suweq.toml`. Only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the list of open items
in `signoff/pending`, which `make check` prints.

## Blocks

Every leaf block is one SPICE subcircuit in `blocks/`, with the reason for each size beside the
device. `dfe_half`, `demux_1to4` and `lane` only instantiate leaves. CML cells use two levels:
D-level data (high at `vcc`, 0.3 V single-ended swing) and C-level clocks one emitter-follower VBE
lower. Every tail is an sg13_lv nMOS mirrored from `vbn`, which the `bias` block makes from a
250 µA reference.

| block | function | ports besides supplies |
|---|---|---|
| `esd_pad` | kit 2 kV ESD diodes (150 fF at the pad bias) and 25 fF of pad metal | `pad` |
| `rx_term` | 50 Ω rppd a side to `vtt`, ground-referenced VBE replica for `vtt`, thick-oxide calibration short | `inp inn vtt cal_short` |
| `level_up` | 1.2 V to 2.5 V control shifter with no static current | `a y` |
| `ctle` | RC high-pass, degenerated npn13G2 pair, folded active-inductor load, 4-bit boost bank | `inp inn outp outn b3..b0 vbn` |
| `slicer` | degenerated summer with the DAC's load nodes, then a CML latch | `inp inn clkp clkn qp qn thrp thrn vbn` |
| `slicer_dac` | 8-bit sign-magnitude current DAC into the summer load, two's-complement code | `c7..c0 thrp thrn vbn` |
| `cml_mux` | 2:1 selector of the ±h1 decisions | `ap an bp bn selp seln yp yn vbn` |
| `sel_follower` | emitter followers that drive the other half's select | `dp dn qp qn vbn` |
| `cml_latch` | hold, retime, demux, divider and sub-sampler latch | `dp dn clkp clkn qp qn vbn` |
| `clk_buf` | 8 GHz input termination, buffer and follower tree | `clkinp clkinn ckep cken ckop ckon ckdp ckdn vbn` |
| `cml_div2` | static ÷2 with quadrature C-level outputs and D-level slave outputs | `clkp clkn ip in qp qn sp sn vbn` |
| `demux_1to2` | master-slave and master-slave-master flip-flops | `dp dn clkp clkn q0p q0n q1p q1n vbn` |
| `cml2cmos` | follower, divider and two sg13_lv amplifiers to a 1.2 V CMOS output | `inp inn out vbn` |
| `bias` | mirror reference | `iref vbn` |
| `cmos_1to8` | 1:8 branch: shift register on the falling edge of `clk2g`, byte register loaded once a word | `d clk2g ld q7..q0` |
| `cmos_div8` | the one ÷8 shared by all ten branches, with a reset released on `clk2g` | `clk2g rst_n ld clk250 clk125` |
| `cmos_*` | CMOS cells of the branch (inverter, NOR, AOI, mux, flip-flops, clock gate) | |

The lane's eight converter outputs `d0` to `d7` carry serial bits 8m to 8m + 7 (the even half's
1:4 outputs on even positions, the odd half's on odd positions), `err0` and `err1` carry each
half's error bit 4m, and `ck2g` is the converted 2 GHz clock.

## Benches

| bench | kind | what it runs |
|---|---|---|
| `lane` | command `python3 -m suweq.lane` | front-end pulse response and PDA, DAC and clock-delay runs, then the whole transistor lane with PRBS7 over the long channel |
| `ctle` | AC deck, post `suweq.measure peaking` | gain from the pads to the CTLE output at codes 15 and 0 |
| `rl` | AC deck, post `suweq.measure rl` | differential input impedance at the pads, codes 0 and 15 |
| `model` | command `python3 -m suweq.lane --model-only` | the lane bench's block runs and peak-distortion pass, for both channels |
| `branch` | transient deck | one 1:8 branch and the shared divider with PRBS7 at 2 Gb/s, nine more branches as their input capacitance |

The lane bench takes its DAC codes from a peak-distortion pass over the pulse response at the
slicer input (front end and both DFE halves in transistors, clocks held), so the +h1 and -h1
slicers get thresholds of ±h1 and the error slicer gets h0 + h1. The clock phase puts the slicers'
sampling edge on the latch-input pulse's best PDA phase, with the measured delay of the clock
buffer included. The transmitter sends PRBS7 at 16 GBd, 800 mVppd into a matched load, with 50 Ω
and 150 fF a side and 20 ps edges, through the long channel with its bulk delay cut to 1 ns and
100 nF of coupling a side. The 8 GHz clock (300 mVppd into 50 Ω, 15 ps edges) and the 250 µA bias
reference come through their own source impedances. After 5 ns, the eight converter outputs are
captured on the edge of the converted 2 GHz clock that lies farthest from every data transition,
interleaved in serial order and compared with the bits sent at the best single lag.

## Results

Every figure below comes from a schematic simulation in ngspice 45 with the kit's models, estimated
wire loads and junction areas. Nothing is drawn or extracted yet. "Model" rows are peak-distortion
figures computed from a transistor pulse response. A short run proves no low error rate: the lane
compares 192 bits a corner, and ngspice's devices are silent in transient, so no noise or jitter
is simulated.

The lane figures come from the `lane` bench of the CI run (`.ci/run`, which runs `make check`) on a
clean clone of commit 415bd8f. `signoff run` ran the four corners side by side on 8 cores, and the
whole CI run took 19.4 minutes of wall time and 104 CPU-minutes. It ended `SIGNOFF OPEN`, with every
failure on the pending list. Each lane run simulates 272 UI; its bits are compared from 5 ns on.

| figure (lane bench, schematic) | limit | tt | ss | ss_cold | ff |
|---|---|---|---|---|---|
| PRBS7 bit errors at the 8 converter outputs | 0 | 0 | 0 | 0 | 0 |
| bits compared after settling | ≥ 127 | 192 | 192 | 192 | 192 |
| eye height at the selected latch input (mV) | ≥ 50 at ss, ss_cold | 284.4 | 230.3 | 302.5 | 317.6 |
| eye width at the selected latch input (UI) | ≥ 0.30 at ss, ss_cold | 0.761 | 0.684 | 0.704 | 0.798 |
| eye centre against the sampling edge, even / odd (ps) | | 3.6 / 4.0 | 2.5 / 2.8 | 3.0 / 3.3 | 2.1 / 2.3 |
| model eye for the same pattern (mV) | | 283.6 | 234.2 | 292.8 | 307.4 |
| model against transistors (%) | ≤ 20 | 0.3 | 1.7 | 3.2 | 3.2 |
| energy per bit, lane run plus ten branches (pJ) | ≤ 20 at tt | 18.17 | 16.21 | 15.91 | 20.38 |
| lane power without branches (mW) | | 283.6 | 253.0 | 248.2 | 317.9 |
| clock source phase used (ps) | | 116.6 | 120.2 | 119.1 | 113.1 |
| clock delay to the slicer clock pins (ps) | | 9.9 | 12.4 | 11.0 | 8.0 |
| capture margin on the falling 2 GHz edge (ps) | | 227.0 | 222.3 | 231.4 | 226.9 |
| h0 / h1 at the slicer input (mV) | | 248.8 / −44.8 | 247.0 / −9.3 | 283.9 / −48.6 | 230.9 / −50.4 |
| DAC codes +h1 / −h1 / dLev | | −14 / 14 / 63 | −4 / 4 / 95 | −18 / 18 / 86 | −13 / 13 / 47 |

The energy row is held at tt only, as the specification sets it; at ff the same count gives
20.38 pJ. The model eye superposes the latch-input pulse response of the same corner with the
PRBS7 bits sent and the DAC thresholds, so it is a linear prediction of the transistor eye.

| figure (other benches, same CI run, schematic unless stated) | limit | tt | ss | ss_cold | ff |
|---|---|---|---|---|---|
| peak-distortion eye, long channel, code 15 (model, mV) | ≥ 30 at ss, ss_cold | 348.4 | 290.8 | 365.4 | 354.1 |
| peak-distortion eye, short channel, code 2 (model, mV) | ≥ 30 at ss, ss_cold | 533.2 | 551.1 | 586.2 | 496.0 |
| CTLE peaking at 8 GHz, code 15 (dB) | ≥ 11 at ss, ss_cold | 14.87 * | 13.04 | 15.06 | 15.18 * |
| CTLE peaking at 8 GHz, code 0 (dB) | ≤ 3 at ss, ss_cold | 1.09 * | 1.09 | 1.09 | 1.07 * |
| return loss at the pad, 0.1 to 8 GHz, worse code (dB) | ≥ 10 | 12.31 | 11.72 | 11.98 | 12.75 |
| stretch: the same (dB) | ≥ 13, gates nothing | missed | missed | missed | missed |
| 1:8 branch bit errors of 80 | 0 | 0 | 0 | 0 | 0 |
| 1:8 branch power with a tenth of the divider (µW) | | 713 | 626 | 629 | 808 |

\* The `ctle` bench runs where its rows apply (ss and ss_cold). The tt and ff peaking come from a
run of the same deck by hand with the same corner models, outside the CI run.

The peak-distortion figures come from a transient pulse through the channel's transient form and
the transistor front end with both DFE halves loaded and their clocks held. The model's channel
forms agree within 0.01 dB of |S21| up to 25 GHz, so the shortened form stands in for the full
length there.

Open rows and parts are listed in `signoff/pending`, which `make check` prints at the end.

## Documents

- `doc/design_review.rst`: the design review's findings, their fixes and what covers each.
- `doc/design_notes.rst`: design failures met while building the blocks, with cause and fix.
- `doc/img/`: channel loss (model) and the lane's eye at tt (schematic).
