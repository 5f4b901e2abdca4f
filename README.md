# suweq

suweq is a 16 GBd NRZ receiver lane in IHP SG13G2 for a link between accelerator cards over a
4 dB board trace or a 16 dB twinax cable (loss at 8 GHz). It takes one differential lane from two
pads to a 128-bit word at 125 MHz. The analog path ends in eight 2 Gb/s CMOS streams and two error
streams, ten sg13_lv 1:8 branches deserialise them, and the logic assembles the word, trims the
slicers and adapts the DFE. The analog path is npn13G2 CML on `vcc` (2.5 V) and sg13_lv CMOS on
`vdd` (1.2 V), both ±5 %, from −20 to 105 °C.

```
 bench TX ─ channel ─ pad/ESD ─ term ─ CTLE ─┬─ even: slicer +h1, −h1, dLev ─ mux ─ hold ─ 1:4 demux ─ 4 × cml2cmos ─ 4 × 1:8 ─┐
 (800 mVppd, 50 Ω,   (AC-coupled,  (boost)   │           sel ◄── hold (odd) │                                                     ├ rx_logic ─ word[127:0] @125 MHz
  150 fF pad)         100 nF/side)           └─ odd:  slicer +h1, −h1, dLev ─ mux ─ hold ─ 1:4 demux ─ 4 × cml2cmos ─ 4 × 1:8 ─┘   gearbox, PRBS, training, registers
 error: each dLev slicer ─ hold ─ 2 GHz sub-sampler ─ cml2cmos ─ its own 1:8 ─ err[15:0]
 clk 8 GHz ─ clock buffer ─ slicers, holds ─ ÷2 (4 GHz) ─ ÷2 (2 GHz) ─ demux, sub-samplers, cml2cmos clock ─ one CMOS ÷8 (250, 125 MHz)
```

The equaliser is a hybrid passive/active CTLE: an RC high-pass of rppd and cap_cmim feeds one
emitter-degenerated HBT stage with a folded active-inductor load, and a 4-bit switched cap_cmim code
sets the boost. A half-rate, loop-unrolled, one-tap DFE follows. Each half has two slicers at +h1
and −h1 whose outputs a CML mux selects by the other half's last decision, and a third slicer at
the data level that gives the error sign. The even half samples on the rising edge of the 8 GHz
clock and the odd half on the falling edge. Every slicer threshold is an 8-bit current DAC code
that the logic sets.

## Quick start

On a fresh machine with the kit and tools of this project's image:

| what | command |
|---|---|
| Main job: the lane at tt, trained by the logic on the model, its figures and eye plot | `make lane` |
| Tests: build, lint and synthesis, known-answer tests, whole sign-off, open items | `make check` |

`make check` is what CI runs (`.ci/run` installs the packages first, and at the end prints the
run's wall time and CPU time and writes them to `build/ci_times.txt`). Both build the layout of the
drawn cells into `build/layout/` first (`make layout`). signoff prints a bench's figures only when
it ends, so while it runs you see a progress line every 30 s (every 60 s in `make check`, and
`make lane EVERY=10` sets another interval). Each line names the step that is running and how far
the transient of its deck has got, from the `Reference value` records in the deck's log. The decks
that signoff runs itself print no such records, so for them only the step and its time are shown.
A line from a run of the errpath bench at tt (`signoff sim signoff/suweq.toml errpath --corner tt`)
reads:

    progress after 11 min 01 s: errpath tt: errpath, transient at 58 % (7.813 ns of 13.25 ns), 10 min 55 s in this deck

`make lane` leaves its run in `build/signoff/suweq.sim.lane/` and the eye plot in
`build/lane_eye_tt.png`. These targets run outside CI, with the same progress lines:

| target | what it does |
|---|---|
| `make model-params` | rewrites the model snapshot at tt that the logic bench reads |
| `make modes` | the model at every boost code and corner, then `doc/modes.rst` with the codes of both modes |
| `make dfe-proof` | the transistor lane at tt at the DFE proof's boost code, on the logic's codes and with both h1 slicers at 0 |
| `make flow`, `make flow-png` | `rx_logic` through the OpenROAD flow alone, and the picture of the routed block |
| `make lane-start` | the lane deck's operating point at each corner, stored in `benches/lane_start.txt` as the first start of the lane bench's search (run it when a block changes its nets) |
| `make results RUN=...` | the results tables of this README and the datasheet from the run folders of a `make check` |
| `make crossed`, `make offset`, `make offset-ramp`, `make dac`, `make op-sweep` | the short benches at the crossed corners, the long offset search, the two-way ramp offset bench, the DAC linearity deck at the four corners, and the short channel's boost code of widest output swing |
| `make offset-start`, `make offset-static` | the stored nominal start of the `offset` bench at each corner (`benches/offset_start.txt`), and that bench with ten samples at each corner |

## Sign-off

The project needs the `signoff` command, which judges the benches against the specification's
limits. It has two configurations, and each is signed off on its own last line:

| configuration | kind | what it judges |
|---|---|---|
| `signoff/suweq.toml` (includes `signoff/suweq.limits.toml`) | models | the lane, model, logic and block benches, with `rx_term` and `ctle` as their extracted layouts and every other block as its schematic |
| `signoff/suweq_front.toml` (includes `signoff/suweq_front.limits.toml`) | analog | the drawn `rx_term` and `ctle`: DRC, LVS, extraction and return loss at the pad on the extracted cells |

The two limits files are locked copies and are never edited here. The project's benches, cells,
own rows and faults are in the two configurations. Only a last line of `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that every failure is on the list of open items in `signoff/pending`,
which `make check` prints.

## Blocks

Every leaf block is one SPICE subcircuit in `blocks/`, with the reason for each size beside the
device. `dfe_half`, `demux_1to4` and `lane` only instantiate leaves. CML cells use two levels:
D-level data (high at `vcc`, 0.3 V single-ended swing) and C-level clocks one emitter-follower VBE
lower. Every tail is an sg13_lv nMOS mirrored from `vbn`, which the `bias` block makes from a
250 µA reference.

| block | function | ports besides supplies |
|---|---|---|
| `esd_pad` | three whole kit 2 kV ESD pairs and a `dantenna` remainder (150 fF at the pad bias), 25 fF of pad metal | `pad` |
| `rx_term` (drawn) | 50 Ω rppd a side to `vtt`, VBE replica that sets `vtt` at 0.38 vcc + 0.62 VBE, thick-oxide calibration short | `inp inn vtt cal_short` |
| `level_up` | 1.2 V to 2.5 V control shifter with no static current, drawn flat inside `rx_term` | `a y` |
| `ctle` (drawn) | RC high-pass, degenerated npn13G2 pair, folded active-inductor load, 4-bit boost bank of matched units | `inp inn outp outn b3..b0 vbn` |
| `slicer` | degenerated summer with the DAC's load nodes, then a CML latch | `inp inn clkp clkn qp qn thrp thrn vbn` |
| `slicer_dac` | 8-bit sign-magnitude current DAC built from one unit cell, two's-complement code | `c7..c0 thrp thrn vbn` |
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

The eight converter outputs `d0` to `d7` carry serial bits 8m to 8m + 7 (the even half's 1:4
outputs on even positions, the odd half's on odd positions), and `ck2g` is the converted 2 GHz
clock. The error path is one 2 GHz word shorter than the data path, so `err0` carries the even
half's error sign of serial bit 8m + 8 and `err1` the odd half's of serial bit 8m + 9. The
`errpath` bench confirms these positions at every corner.

## Layout

The termination and the equaliser are drawn. `layout/rx_term.py` and `layout/ctle.py` are gdstk
scripts that place kit devices, made by the kit's KLayout PCells (`layout/pcells.py`) or taken
from the kit's fixed cells, and draw every wire. `layout/kit.py` holds the layer numbers, rule
figures and the via and port steps that both use. `make layout` writes `build/layout/rx_term.gds`
and `build/layout/ctle.gds`, and `make layout-png` redraws the pictures in `doc/img/`. The pads'
ESD and metal and every other block stay schematic.

| cell | area (µm²) | wiring capacitance (fF) | ports on |
|---|---|---|---|
| `rx_term` with `level_up` | 2168.8 | 35.3 | `inp inn vcc vdd cal_short` Metal2, `vss` Metal5, `vtt` TopMetal1 |
| `ctle` | 5634.1 | 299.2 | `inp inn` TopMetal1, `outp outn vcc` Metal4, `b3..b0 vbn vss vdd` Metal2 |

Both cells are drawn symmetric about one vertical axis. In `rx_term` the two 50 Ω legs meet at
`vtt` on the axis, the calibration short straddles the axis with one finger, and the 2 pF `vtt`
capacitor lies under the replica and the level shifter. The `ctle` input pair is split into Nx = 2
halves placed ABBA in one guard ring, the loads are two segments a side placed n p p n, and each
side's boost bank is 15 units of one 7 µm `cap_cmim` with its switches under the plates, the right
array the mirror of the left. `inp` and `inn` of the `ctle` arrive on TopMetal1 at the bottom edge,
straight onto the input capacitors' top plates. The wiring capacitance is Magic's capacitance-only
extraction as `signoff` runs it; most of the `ctle`'s share sits on the emitter nodes, in parallel
with the boost bank. The `ctle` schematic's `vdd` port has no device, and its layout carries it as
a labelled strip.

![rx_term layout](doc/img/layout_rx_term.png)
![ctle layout](doc/img/layout_ctle.png)

## Logic

The logic in `rtl/` is synthesisable SystemVerilog. `make rtl` lints it with
`verilator --lint-only -Wall` and synthesises it with Yosys (read_slang), which gives about 8400
generic cells. `rx_logic` is the top, with `rx_gearbox`, `prbs_gen`, `prbs_check`, `rx_train` and
`rx_regs` below it. It runs on `clk250` and `clk125` from the CMOS divider, whose rising edges are
aligned.

| port | dir | width | function |
|---|---|---|---|
| `clk250`, `clk125` | in | 1 | clocks from `cmos_div8` |
| `rst_n` | in | 1 | asynchronous reset, active low |
| `data` | in | 64 | branch k's byte on bits 8k to 8k + 7; `data[8k + j]` is serial bit 8j + k of the cycle |
| `err` | in | 16 | error branches; `err[8h + j]` is the error sign of serial bit 8j + POS[h], POS = (8, 9) |
| `reg_address`, `reg_write_data`, `reg_write` | in | 8, 32, 1 | register writes on a rising `clk250` edge |
| `reg_read_data` | out | 32 | register read, combinational |
| `word` | out | 128 | serial order at 125 MHz, `word[0]` oldest |
| `word_err` | out | 32 | `word_err[2m + h]` is the error sign of `word[8m + POS[h] % 8]` |
| `dac_code` | out | 48 | six 8-bit two's-complement codes: even +h1, even −h1, even dLev, odd +h1, odd −h1, odd dLev from bit 0, from a register |
| `boost` | out | 4 | CTLE boost code, 0 until adaptation starts, then the selected mode's code, from a register |
| `cal_short` | out | 1 | calibration short across the pads |

The gearbox puts the chunk that arrives on the `clk250` edge aligned with a `clk125` edge in
`word[63:0]` and the next chunk in `word[127:64]`. It moves each error sign to the octet of its own
bit, holding the signs that belong to the next chunk for one cycle. The PRBS checker takes PRBS7
(x⁷ + x⁶ + 1) or PRBS31 (x³¹ + x²⁸ + 1), 128 bits a cycle, loads its state from the received word
and locks when its prediction holds. It locks on inverted data too, as after a swap of P and N on
the board, and then shows 1 in PRBS_LOCK [1]. It refuses an all-zero state, so an idle input never
locks it. A word with more than 32 errors drops the lock, and the checker loads its state again.
Errors are counted only while the checker is locked. Neither the word that drops the lock nor the
word before it is counted, because a far end that stops or slips mid-word leaves that word with
fewer errors than the limit. Reset, a change of pattern and a write of 1 to PRBS [1] clear the
count.

### Training

After reset the sequencer asserts `cal_short`, holds `boost` at 0 and trims the six slicers one at
a time. A slicer's trim is the mean of two binary searches, one for the code where the ones density
falls through 3/4 and one for 1/4, because the latch's limited sensitivity leaves a flat 50 %
region. To trim an even data slicer, both odd data slicers are driven to full scale, so the odd
decisions and the even mux select stay constant; the error slicers are read on `err`. After each
search the density must be at most 5 % four codes above the trim and at least 95 % four codes
below, and the mean even and odd trims must agree within the mismatch bound, or trim ends "input
not quiet". A trim that reaches the end of the DAC range ends "trim at range end". Each window of
the search begins after the settle count, which must cover the cycles from a new code to the first
chunk decided with it. These are one for the code register, two from the DAC lines to the branch
data (as the logic bench models the DAC and the branches), one for the gearbox register, and one
more because the error signs at positions 8 and 9 arrive a cycle ahead of their data. The least
settle count is therefore 5, and TRIM_TIMING stores 5 for any smaller value. The far end must be
idle during the trim, because `cal_short` passes most of a live far end's signal.

The sequencer then waits in "ready for data" until you set the start bit. Only then does it release
`cal_short` and apply the boost code of the selected mode, so that no far end drives the equaliser
at a boost code that its channel does not need. It then adapts h1 and the data level dLev by
sign-sign LMS with a pattern filter. The error slicer's code is its trim plus dLev + s·h1, rounded
as a whole, with s alternating every 16 cycles, and only error samples with d[n] = 1 and
d[n−1] = s update dLev ← dLev + µe and h1 ← h1 + µse. The first settle cycles after each turn of s
are not counted, because their error samples saw the other sign's code. The data slicers run at
trim ± h1. Adaptation fails when dLev stays below its minimum ("data level low") or when a code
would leave the DAC range ("level out of range"). Every phase has a time-out.

Sign-sign LMS does not stop at a code. h1 and dLev keep moving about their balance, by a spread that
grows with µ and with the flatness of the error slicer's response. On the long channel of the
model's tt snapshot (`tests/cases/model_tt.json`), P(e = 1) changes by about 1 % a code near the
balance with PRBS31, so a single reading of the LMS register at µ = 1/16 can stand 2 codes from
the balance. Average several readings when you need h1 to better than that.

To train again, write CONTROL with the restart bit set. The sequencer starts over from the trim with
`cal_short` asserted, `boost` at 0 and h1 and dLev at 0, and the updates still in the LMS pipeline
are dropped, so the release applies the trims alone. The other registers keep their values. With
the start bit cleared in the same write, it stops in "ready for data" after the trim; with the
start bit set, adaptation follows the trim at once. Write the mode bit with every CONTROL write,
because a write that changes it moves `boost` at once. The PRBS select sits in a register of its
own, so checking the link never writes CONTROL.

| address | register | fields (reset value) |
|---|---|---|
| 0x00 | CONTROL | [0] start (0), [1] mode, 0 long or 1 short (0), [3] restart, a one-cycle pulse (reads 0) |
| 0x01 | BOOST | [3:0] long-mode code (15), [7:4] short-mode code (1) |
| 0x02 | TRIM_TIMEOUT | [19:0] `clk250` cycles that the whole trim may take, counted from reset or restart (10000) |
| 0x03 | TRIM_TIMING | [3:0] settle cycles, a value below 5 stored as 5 (6), [15:8] cycles a window (32) |
| 0x04 | BOOST_WAIT | [15:0] `clk250` cycles from the release of `cal_short` to adaptation (250) |
| 0x05 | ADAPT_CYCLES | [19:0] `clk250` cycles of adaptation (5000) |
| 0x06 | ADAPT_SETUP | [3:0] µ shift, µ = 2^−shift code, a shift above 8 acting as 8 (4, µ = 1/16 code), [15:8] even and odd mismatch bound in codes (8), [23:16] dLev minimum in codes (16) |
| 0x07 | PRBS | [0] checker pattern, 0 PRBS7 or 1 PRBS31 (0), [1] clear PRBS_ERRORS, write 1 (reads 0) |
| 0x08 | STATUS (read) | [3:0] status, [6:4] failing slicer, 7 for the even and odd balance, [8] `cal_short`, [15:12] `boost` |
| 0x09 | CODES_LOW (read) | [31:0] DAC codes of slicers 0 to 3, slicer i in bits 8i + 7 to 8i |
| 0x0A | CODES_HIGH (read) | [15:0] DAC codes of slicers 4 and 5 |
| 0x0B | TRIMS_LOW (read) | [31:0] trims of slicers 0 to 3, as CODES_LOW |
| 0x0C | TRIMS_HIGH (read) | [15:0] trims of slicers 4 and 5 |
| 0x0D | LMS (read) | [15:0] h1, [31:16] dLev, both signed in codes × 256 |
| 0x0E | PRBS_ERRORS (read) | [31:0] bit errors counted while the checker is locked, saturating |
| 0x0F | PRBS_LOCK (read) | [0] locked, [1] locked on inverted data |

The table is checked against `rtl/rx_regs.sv` by `python3 -m suweq.registers`, which `make test`
runs through its tests.

| status | meaning |
|---|---|
| 0 | trimming |
| 1 | ready for data |
| 2 | adapting |
| 3 | trained |
| 8 | input not quiet |
| 9 | trim at range end |
| 10 | trim time-out |
| 11 | data level low |
| 12 | level out of range |

## Model

The model in `suweq/model.py` predicts the lane from block data of one corner. One AC run of the
pads, termination and CTLE, loaded by both DFE halves with their clocks held, gives for every boost
code the input impedance at the pads and the transfer from the pads to the slicer input and to the
latch input. The channel is its full-length RLGC model in ABCD form behind the bench transmitter
(0.4 V open circuit a side behind 50 Ω and 150 fF, 20 ps edges) and 100 nF of coupling a side,
terminated in the measured input impedance. The pulse response is the inverse FFT of one bit's
spectrum times that chain and the front end's transfer. Peak-distortion analysis cancels h1 and
counts every other cursor, reflections included, as residual ISI. The DAC step, summer gain and
offset come from `benches/char/slicer_dac.sp`, the clock-path delay from
`benches/char/clk_delay.sp`, the latch sensitivity, aperture and decision instant from a slicer
timing run, and the noise from a `.noise` run of the front end at the mode's code.

The voltage budget per half eye is Q·σ of the front-end noise with Q = 7.03 for 10⁻¹², the
specification's 8 mV of residual offset, half an LSB of DAC quantisation and half the latch
sensitivity. The bathtub and the BER estimate combine the cursors, the Gaussian front-end noise
and 0.5 ps rms of random clock jitter, which the model assumes. Summer and latch noise are not
included, and a BER from the model is an estimate under these assumptions only.

The same data give the latch-decision model in `suweq/decisions.py`, which steps the lane one
`clk250` cycle at a time for the logic: every slicer decides x + offset > code × LSB, with the
cursors of the boost code in force (or of the calibration short while `cal_short` is asserted) and
seeded Gaussian noise. The `model` and `lane` benches train the RTL in Verilator against this model of
their own corner. The `logic` bench reads a snapshot of the tt model, `tests/cases/model_tt.json`,
which `make model-params` generates.

## Benches

| bench | kind | what it runs |
|---|---|---|
| `lane` | command `python3 -m suweq.lane` | the model of the corner, training of the RTL on it, then the whole transistor lane with PRBS7 over the long channel on the logic's codes, one real 1:8 branch inside, and each mux output checked against the slicer that the previous bit sent selects |
| `lane_short` | command `python3 -m suweq.lane --channel short` | the same over the short channel in the short mode, at tt |
| `model` | command `python3 -m suweq.model` | the model of the corner, both channels, and training of the RTL on each mode |
| `logic` | command `python3 -m suweq.logic`, no corners | cocotb bench of `rx_logic` in Verilator closed around the tt model, and the reset test in Icarus, which counts unknown bits |
| `ctle` | AC deck, post `suweq.measure peaking` and `boost` | gain from the pads to the CTLE output at all 16 codes, peaking of codes 15 and 0, and whether the peaking rises with every code step |
| `rl` | AC deck, post `suweq.measure rl` | differential input impedance and pad capacitance at the pads, codes 0 and 15 |
| `dfe` | transient deck | both DFE halves, clock edge to the other half's settled select at 25 mV of overdrive, latch tails at the clock crossing |
| `op` | command `python3 -m suweq.op` | operating point and a clocked transient of the lane in three states (pads straight from the transmitter at code 15, long channel at code 15, short channel at code 15), every device against its rating, supply current per block |
| `dac_linearity` | DC deck, post `suweq.dac` | one slicer and DAC over all 256 codes in one sweep: endpoint LSB, worst DNL and monotonicity |
| `errpath` | command `python3 -m suweq.errpath` | the lane with every threshold at zero, each converted error bit against its data bit |
| `offset` | command `python3 -m suweq.offset`, ten mismatch samples at tt | six slicers and their DACs behind the calibration short, static trip points at code 0 and at the codes of the logic's trim rule, worst of six |
| `branch` | transient deck | one 1:8 branch and the shared divider with PRBS7 at 2 Gb/s, nine more branches as their input capacitance |
| `flow` | command `python3 -m suweq.flow`, no corners | `rx_logic` through the kit's stock OpenROAD flow at the slow and fast corners with a 5 % derate; route violations and setup and hold slack from the flow's own reports |

The lane bench sets the 8 GHz clock's phase so that the slicers sample where the model puts the
best peak-distortion phase, with the measured clock-path delay and decision instant included. The
transmitter sends PRBS7 at 16 GBd, 800 mVppd into a matched load, with 50 Ω and 150 fF a side and
20 ps edges, through the long channel with its bulk delay cut to 1 ns and 100 nF of coupling a
side. The 8 GHz clock (300 mVppd into 50 Ω, 15 ps edges) and the 250 µA bias reference come
through their own source impedances. After 5 ns the eight converter outputs are captured on the
edge of the converted 2 GHz clock that lies farthest from every data transition, interleaved in
serial order and compared with the bits sent at the best single lag. A real `cmos_1to8` with the
shared `cmos_div8` takes `d0` on its own supply, and its bytes from 3.5 ns on are compared with
every eighth bit sent. The divider has a supply of its own, and the lane's power counts ten times
that branch with a tenth of the divider, taken over the last four `clk250` periods of the run.

The `offset` bench of CI (`suweq/offset.py`) holds the six slicers with their DACs behind the
calibration short, each half clocked by its own `clk_buf` held in one phase by a DC current. It
finds each latch's trip point from operating points and DC sweeps, with no transient, runs the
trim search of `rtl/rx_train.sv` one operating point a trial, and prints the worst of six trips
at code 0 (`untrimmed_mv`) and at the trim codes (`residual_mv`). Each deck starts from the stored
nominal point of its corner (`benches/offset_start.txt`, made by `make offset-start`). Having no
clock edge, it leaves out kickback, clock feedthrough and the latches' decision memory. The long
search `benches/offset.sp` (trim search and residual in one transient, `make offset`) takes about
18 CPU-minutes a mismatch sample, and the two-way ramp bench `benches/offset_ramp.sp`
(`make offset-ramp`) 3 to 9 and does not complete every sample. `make offset-static` runs the CI
bench with ten samples at every corner. The `op` bench runs three
states: the pads straight from the transmitter at boost code 15, the long channel at its mode's
code and the short channel at code 15, the code of widest output swing from `make op-sweep`.
Where a corner of the specification has the same settings and temperature (ss and ss_cold at both
ends, ff at -20 °C), the pads state starts from that corner's stored lane start, and elsewhere
from a `vtt` nodeset. The channel states start from the pads state's operating point, which the
AC-coupled channel leaves as it is. The DAC linearity deck `benches/char/dac_linearity.sp` steps all 256 codes of one slicer and DAC in
one sweep at every corner in CI.

## Results

Every figure below comes from ngspice 45 with the kit's models, or from the model built on such
simulations. `rx_term` and `ctle` are their extracted layouts (Magic, capacitance only) in every
bench that holds them, and every other block is its schematic with estimated wire loads and junction
areas. A figure marked "extracted" stands on the drawn cells, "schematic" on schematics alone.

A short run proves no low error rate: the lane compares 264 bits a corner at the
converter outputs and 24 at the real 1:8 branch, and ngspice's devices are silent in transient,
so no noise or jitter is simulated. A BER from the model is an estimate with the noise and jitter
stated under Model.

The figures come from the CI run (`.ci/run`, which runs `make check`) on a clean clone of commit
402145b, on 8 cores. It took 60.3 minutes of wall time and 353.0 CPU-minutes, against an aim of
30 minutes and 150 CPU-minutes, so the CI time stays on the pending list. A one-core offset run
outside CI shared the machine for the first 40 minutes. `signoff/suweq_front.toml` ended `SIGNOFF PASS` (DRC 0 errors and an LVS match on
both redrawn cells, fault `bank_unit` caught). `signoff/suweq.toml` ended `SIGNOFF PASS`: all 35
rows were met, and the faults `lms_sign`, `boost_order` and `boost_unit_area` were caught. Every
lane found its operating point from its corner's stored start (`benches/lane_start.txt`), and the
`op` bench found every operating point at its first try. The `offset` row draws its ten mismatch
samples at tt only, and the other corners are on the pending list as `offset_every_corner`.

<!-- results: generated by python3 -m suweq.results, do not edit -->

From the CI run of 402145b. Each row says what it comes from.

#### Lane on the long channel

| figure | limit | tt | ss | ss_cold | ff | from |
|---|---|---|---|---|---|---|
| PRBS7 bit errors at the eight converter outputs | 0 | 0 | 0 | 0 | 0 | transistors, extracted front end |
| bits compared | ≥ 127 | 264 | 264 | 264 | 264 | transistors, extracted front end |
| bit errors of the real 1:8 branch | 0 | 0 | 0 | 0 | 0 | transistors, extracted front end |
| bits compared at the 1:8 branch | ≥ 24 | 24 | 24 | 24 | 24 | transistors, extracted front end |
| mux outputs against the slicer the last bit selects | 0 | 0 | 0 | 0 | 0 | transistors, extracted front end |
| decisions with the ±h1 slicers split |  | 0 | 0 | 0 | 0 | transistors, extracted front end |
| select lines against the last bit sent | 0 | 0 | 0 | 0 | 0 | transistors, extracted front end |
| eye height at the selected latch input (mV) | ≥ 50 at ss, ss_cold | 195.6 | 156.5 | 199.9 | 221.1 | transistors, extracted front end |
| eye width at the selected latch input (UI) | ≥ 0.3 at ss, ss_cold | 0.766 | 0.697 | 0.709 | 0.829 | transistors, extracted front end |
| model eye for the same pattern and codes (mV) |  | 183.1 | 148.7 | 188.6 | 210.5 | model, extracted front end |
| model against transistors (%) | ≤ 20 | 6.42 | 4.99 | 5.64 | 4.79 | transistors, extracted front end |
| energy per bit, lane and ten branches (pJ) | ≤ 20 at tt | 18.1 | 16.27 | 15.97 | 20.12 | transistors, extracted front end |
| lane power without the branches (mW) |  | 282.9 | 254.1 | 249.3 | 314.2 | transistors, extracted front end |
| one 1:8 branch with a tenth of the divider (µW) |  | 675.5 | 628 | 627.6 | 765.9 | schematic |
| boost code the logic applied |  | 15 | 15 | 15 | 15 | transistors, extracted front end |
| capture margin on the 2 GHz edge (ps) |  | 224.3 | 218.2 | 227.7 | 224.9 | transistors, extracted front end |

#### Lane on the short channel

| figure | limit | tt | ss | ss_cold | ff | from |
|---|---|---|---|---|---|---|
| PRBS7 bit errors at the eight converter outputs | 0 at tt | 0 | not run | not run | not run | transistors, extracted front end |
| bits compared | ≥ 127 at tt | 256 | not run | not run | not run | transistors, extracted front end |
| mux outputs against the slicer the last bit selects | 0 at tt | 0 | not run | not run | not run | transistors, extracted front end |
| eye height at the selected latch input (mV) |  | 264.6 | not run | not run | not run | transistors, extracted front end |
| eye width at the selected latch input (UI) |  | 0.905 | not run | not run | not run | transistors, extracted front end |
| model against transistors (%) |  | 8.11 | not run | not run | not run | transistors, extracted front end |
| boost code the logic applied |  | 1 | not run | not run | not run | transistors, extracted front end |

#### Model

| figure | limit | tt | ss | ss_cold | ff | from |
|---|---|---|---|---|---|---|
| peak-distortion eye, long channel (mV) | ≥ 30 at ss, ss_cold | 192.8 | 160.9 | 203.5 | 199.5 | model, extracted front end |
| peak-distortion eye, short channel (mV) | ≥ 30 at ss, ss_cold | 321 | 325.9 | 351.5 | 308.9 | model, extracted front end |
| h0 at the slicer input, long (mV) |  | 164.3 | 160 | 186 | 156.1 | model, extracted front end |
| h1 at the slicer input, long (mV) |  | -17.78 | -0.69 | -18.22 | -22.51 | model, extracted front end |
| h0 at the slicer input, short (mV) |  | 175.7 | 175.9 | 190.6 | 170.2 | model, extracted front end |
| h1 at the slicer input, short (mV) |  | -20.57 | -22.31 | -26.65 | -15.46 | model, extracted front end |
| residual ISI after h1, long (mV) |  | 67.93 | 79.55 | 84.26 | 56.29 | model, extracted front end |
| front-end noise at the slicer, long (mV rms) |  | 1.074 | 1.072 | 1.027 | 1.072 | model, extracted front end |
| voltage budget per half eye, long (mV) |  | 22.9 | 22.83 | 22.68 | 23.86 | model, extracted front end |
| half-eye margin over the budget, long (mV) |  | 73.48 | 57.6 | 79.08 | 75.89 | model, extracted front end |
| half-eye margin over the budget, short (mV) |  | 140.6 | 142.8 | 156 | 133.9 | model, extracted front end |
| bathtub width at 1e-12, long (UI, estimate) |  | 0.605 | 0.539 | 0.569 | 0.65 | model, extracted front end |
| bathtub width at 1e-12, short (UI, estimate) |  | 0.792 | 0.789 | 0.789 | 0.78 | model, extracted front end |
| DAC step at the slicer input (mV) |  | 2.692 | 2.58 | 2.908 | 2.64 | schematic |
| latch sensitivity (mV) |  | 12 | 12 | 12 | 14 | schematic |
| training from reset, long mode (µs) | ≤ 200 | 41.78 | 41.78 | 41.78 | 41.78 | model, extracted front end |
| training from reset, short mode (µs) |  | 41.78 | 41.78 | 41.78 | 41.78 | model, extracted front end |

#### Drawn front end

| figure | limit | tt | ss | ss_cold | ff | from |
|---|---|---|---|---|---|---|
| return loss at the pad, codes 0 / 15 (dB) | ≥ 10 | 12.59 / 12.68 | 12.01 / 11.98 | 12.28 / 12.35 | 13.02 / 13.18 | extracted layout |
| equaliser peaking at 8 GHz, code 15 (dB) | ≥ 11 at ss, ss_cold | 14.24 | 13.2 | 14.65 | 14.36 | extracted layout |
| equaliser peaking at 8 GHz, code 0 (dB) | ≤ 3 at ss, ss_cold | 2.16 | 2.49 | 2.425 | 1.864 | extracted layout |
| least peaking step between codes (dB) |  | 0.281 | 0.215 | 0.259 | 0.349 | extracted layout |
| pad capacitance, ESD and metal, at 100 MHz (fF) |  | 176.9 | 182.6 | 174.5 | 171.6 | schematic |
| the same at 8 GHz (fF) |  | 164.7 | 169.7 | 162.5 | 159.8 | schematic |

#### Other benches

| figure | limit | tt | ss | ss_cold | ff | from |
|---|---|---|---|---|---|---|
| DFE loop, clock edge to the other half's select (ps) | ≤ 62.5 | 17.58 | 24.57 | 19.32 | 13.54 | schematic |
| slicer latch tail at the clock crossing (mV) |  | 629.6 | 604 | 403.3 | 703.5 | schematic |
| hold latch tail at the clock crossing (mV) |  | 629.7 | 604.8 | 403.4 | 703.7 | schematic |
| mux tail at its select crossing (mV) |  | 620.1 | 567.5 | 399.9 | 715.1 | schematic |
| latch offset before trim, worst of six, mismatch samples (mV) |  | 13.49 to 50.75 (10 of 10 samples) | not run | not run | not run | schematic |
| residual offset after trim, worst of six, mismatch samples (mV) | ≤ 8 | 1.765 to 2.731 (10 of 10 samples) | not run | not run | not run | schematic |
| DAC endpoint step at the slicer input (mV) |  | 2.681 | 2.567 | 2.896 | 2.63 | schematic |
| DAC worst differential non-linearity (LSB) | ≤ 0.5 | 0.01073 | 0.0553 | 0.0283 | 0.007405 | schematic |
| DAC monotonic over all 256 codes (1 = yes) | 1 | 1 | 1 | 1 | 1 | schematic |
| error bits against their data bits | 0 | 0 | 0 | 0 | 0 | transistors, extracted front end |
| error bits compared | ≥ 32 | 32 | 34 | 34 | 32 | transistors, extracted front end |
| device rating margin, -20 / 105 °C (mV) | ≥ 0 | 39.7 / 85 | 44.1 / 132.9 | 44.1 / 132.9 | 20.1 / 14.4 | transistors, extracted front end |
| the same at the operating point alone (mV) |  | 42.6 / 120 | 46.7 / 139.5 | 46.7 / 139.5 | 28.4 / 15.6 | transistors, extracted front end |
| rating margin, pads straight from the transmitter, code 15 (mV) |  | 39.7 / 85 | 44.1 / 132.9 | 44.1 / 132.9 | 20.1 / 14.4 | transistors, extracted front end |
| rating margin, long channel at its mode's code (mV) |  | 40.2 / 85 | 44.4 / 132.9 | 44.4 / 132.9 | 20.1 / 14.4 | transistors, extracted front end |
| rating margin, short channel at code 15 (mV) |  | 40 / 85 | 44.2 / 132.9 | 44.2 / 132.9 | 20.1 / 14.4 | transistors, extracted front end |
| worst forward VBC, -20 / 105 °C (mV) |  | 759.6 / 672.1 | 777.2 / 682.5 | 777.2 / 682.5 | 725.7 / 640.6 | transistors, extracted front end |
| the same, long channel, half at DAC code 0 (mV) |  | 391.9 / 395.5 | 405.6 / 415 | 405.6 / 415 | 378.7 / 375.2 | transistors, extracted front end |
| 1:8 branch bench, bit errors | 0 | 0 | 0 | 0 | 0 | schematic |
| 1:8 branch bench, bits compared | ≥ 64 | 80 | 80 | 80 | 80 | schematic |

#### Supply current per block

Mean over the op bench's clocked transient at tt, -20 / 105 °C, transistors, extracted front end.

| block | vcc (mA) | vdd (mA) | power (mW) |
|---|---|---|---|
| termination, replica and level shifter | 0.41 / 0.43 | 0.00 / 0.00 | 1.0 / 1.1 |
| equaliser | 7.90 / 7.80 | 0.00 / 0.00 | 19.8 / 19.5 |
| clock buffer | 8.03 / 8.03 |  | 20.1 / 20.1 |
| dividers (2) | 14.19 / 14.34 |  | 35.5 / 35.9 |
| DFE halves (2) | 37.15 / 37.02 | 0.00 / 0.00 | 92.9 / 92.5 |
| 1:4 demultiplexers (2) | 20.11 / 20.43 |  | 50.3 / 51.1 |
| error sub-samplers (5 latches) | 5.02 / 5.09 |  | 12.5 / 12.7 |
| data converters (8) | 10.60 / 10.92 | 7.28 / 7.75 | 35.2 / 36.6 |
| error converters (2) | 2.65 / 2.73 | 1.74 / 1.76 | 8.7 / 8.9 |
| clock converter | 1.33 / 1.37 | 1.84 / 1.91 | 5.5 / 5.7 |
| lane in all | 107.39 / 108.16 | 10.86 / 11.42 | 281.5 / 284.1 |

#### Run time per bench

CPU and wall time of each bench in minutes, summed over its runs (corners, temperatures and samples). signoff keeps no CPU time of the decks that it runs itself, nor of the logic and flow benches, so theirs reads "–". "≥" marks a command that ended before it recorded all of it.

| bench | configuration | runs | CPU (min) | wall (min) | longest run (min) |
|---|---|---|---|---|---|
| op | suweq | 8 | 124.2 | 141.8 | 24.1 |
| lane | suweq | 4 | 77.5 | 86.9 | 24.2 |
| errpath | suweq | 4 | 23.6 | 26.3 | 8.6 |
| model | suweq | 4 | 21.3 | 21.9 | 8.0 |
| offset | suweq | 10 | 16.8 | 19.7 | 4.8 |
| branch | suweq | 4 | – | 17.9 | 4.8 |
| flow | suweq | 1 | – | 16.0 | 16.0 |
| lane_short | suweq | 1 | 15.4 | 15.6 | 15.6 |
| fault boost_unit_area | suweq | 5 | ≥ 9.8 | 13.9 | 5.4 |
| dfe | suweq | 4 | – | 8.0 | 2.3 |
| dac_linearity | suweq | 4 | – | 4.0 | 1.5 |
| fault lms_sign | suweq | 2 | – | 2.4 | 1.2 |
| logic | suweq | 1 | – | 2.0 | 2.0 |
| fault boost_order | suweq | 7 | – | 0.8 | 0.3 |
| ctle | suweq | 4 | – | 0.5 | 0.2 |
| rl | suweq | 4 | – | 0.2 | 0.1 |
| other signoff steps | suweq_front | 3 | – | 0.2 | 0.2 |
| rl | suweq_front | 4 | – | 0.2 | 0.0 |
| fault bank_unit | suweq_front | 3 | – | 0.1 | 0.1 |
| other signoff steps | suweq | 2 | – | 0.0 | 0.0 |
| whole CI run (.ci/run) |  |  | 353.0 | 60.3 |  |

#### Wall time per corner (min)

| bench | configuration | tt | ss | ss_cold | ff |
|---|---|---|---|---|---|
| branch | suweq | 4.2 | 4.1 | 4.8 | 4.8 |
| ctle | suweq | 0.1 | 0.2 | 0.1 | 0.1 |
| dac_linearity | suweq | 0.7 | 1.4 | 1.5 | 0.4 |
| dfe | suweq | 1.8 | 2.0 | 2.3 | 1.9 |
| errpath | suweq | 5.2 | 8.6 | 6.4 | 6.2 |
| flow | suweq | 16.0 |  |  |  |
| lane | suweq | 19.8 | 24.2 | 21.2 | 21.7 |
| lane_short | suweq | 15.6 |  |  |  |
| logic | suweq | 2.0 |  |  |  |
| model | suweq | 4.4 | 8.0 | 4.3 | 5.2 |
| offset | suweq | 19.7 |  |  |  |
| op | suweq | 30.4 | 33.0 | 36.5 | 41.8 |
| rl | suweq | 0.1 | 0.1 | 0.1 | 0.1 |
| rl | suweq_front | 0.0 | 0.0 | 0.0 | 0.0 |

<!-- end of results -->

The DFE is shown to work at the long channel's code 0, the only code that leaves h1 at a third of
h0 or more at every corner (`make dfe-proof`, runs `build/dfe_proof/boost0` and
`build/dfe_proof/boost0_no_h1` at tt, extracted front end, outside CI). Both runs trained an uncommitted revision of the logic, pipelined
for timing, so the codes may differ by a code from those of the committed logic. On the logic's codes (+h1 13,
-h1 -13, dLev 20 on both halves) the lane made 0 errors in 264 bits, with 50 decisions where the
+h1 and -h1 slicers disagreed, 0 mux outputs against the slicer that the previous bit selects, and
an eye of 45.75 mV and 0.485 UI (model 45.01 mV). With both h1 slicers at code 0 and dLev as
trained, it made 7 errors in 264 bits and the eye closed (-2.70 mV, model -3.65 mV).

The `flow` bench takes `rx_logic` through the kit's stock OpenROAD flow (`flow/config.mk`) at the
slow and fast corners with a 5 % derate. The constraints add the divider's measured skew between
`clk250` and `clk125` (4.5 ps worst, from the `branch` bench) to the uncertainty between the two
clocks, and time `data` and `err` from the falling `clk250` edge on which the branches load. In the
CI run of 832434a the routed block had 0 detailed-route and antenna violations, 0.06 ns of setup
slack at the slow corner and 0.03 ns of hold slack at the fast corner, and the flow took 18.8
minutes of wall time. After the PRBS register and the changes to the error count and the restart,
a run outside CI (`signoff sim signoff/suweq.toml flow --out build/flow_signoff` on 4c9ba85, on
two cores of a shared machine) had 0 violations, 0.07 ns of setup slack at the slow corner (the
register read) and 0.01 ns of hold slack at the fast corner (PRBS_ERRORS to `reg_read_data`), and
ORFS took 21.3 minutes. The picture below is of that run (`make flow-png`).
The design notes list every flow run with its slack and run time.

![rx_logic after the flow](doc/img/flow_rx_logic.png)

The DAC linearity deck runs in CI at every corner. In the CI run of 402145b it found the DAC
monotonic over all 256 codes with a worst DNL of 0.011 LSB at tt, 0.055 LSB at ss, 0.028 LSB at
ss_cold and 0.007 LSB at ff (schematic). The `offset` bench of the same run completed its ten tt
samples with a residual of 1.77 to 2.73 mV and 13.5 to 50.8 mV untrimmed, worst of six
(schematic slicers, extracted front end). Outside CI, ff completed ten of ten samples (1.91 to 2.91 mV),
ss_cold nine (2.24 to 2.94 mV) and ss seven (1.73 to 2.51 mV). The others stopped on an
operating point of one trim trial or ran past the bench's 10 minutes. The long search
(`make offset`, extracted `rx_term` and `ctle`) completed all ten mismatch samples at tt with a
worst residual offset of 5.00 mV (1.38 to 5.00 mV a sample) against 15.6 to 44.6 mV untrimmed,
on the blocks before the present equaliser, summer and clock path, and ss seed 1 gave 7.13 mV. The
two-way ramp bench (`make offset-ramp`) completed 6 of 10 tt samples (worst residual 1.80 to
5.22 mV a sample) on the same earlier blocks.

### Run times

The last tables of the generated block give the time of each bench in the run, and the whole run's
wall time and CPU time that `.ci/run` measured (the user and system time of every process that it
started, from bash's `times`). A bench's wall time is read from its run folders: from the command
line file that signoff writes as it starts the run (`run.log.cmd`, `command.log.cmd`) to the last
file written in that folder. The benches that run ngspice through `suweq/spice.py` (lane, model,
op, errpath) write `times.txt` in their run folders, with the CPU and wall time of every deck and of
the whole command. signoff keeps no CPU time of the decks that it runs itself (ctle, rl, dfe, branch)
or of the logic and flow benches, so their CPU time reads "–". Note that the corners of a bench run
side by side, so its wall time summed over the corners is more than the time that it adds to the run.

## Documents

- `doc/datasheet.rst`: the datasheet of the IP, with the mode table, registers, results per corner
  (`doc/results.rst`, made by `make results`), power per block, plots and the open rows.
- `doc/modes.rst`: the model's figures for every boost code and corner, and the code of each mode
  (`make modes`).
- `doc/design_review.rst`: the design review's findings, their fixes and what covers each.
- `doc/design_notes.rst`: design failures met while building the lane, with cause and fix, and the
  crossed-corner runs.
- `doc/img/`: the layouts of `rx_term` and `ctle` (`make layout-png`), channel loss (model), the lane's eye at tt (schematic, CI run of bed840e, `eye_tt.png`), the long
  channel's bathtub at ss (model, `bathtub_long_ss.png`) and the training trace of the logic bench
  at tt (model with the logic, `training_tt.png`).
