# suweq

suweq is a 16 GBd NRZ receiver lane in IHP SG13G2. It takes one differential lane from two pads to
eight 2 Gb/s CMOS streams, and later to a 128-bit word at 125 MHz, for a link between accelerator
cards over a 4 dB board trace or a 16 dB twinax cable (loss at 8 GHz). The analog path is npn13G2
CML on `vcc` (2.5 V) and sg13_lv CMOS on `vdd` (1.2 V), both ±5 %, from −20 to 105 °C.

```
 bench TX ─ channel ─ pad/ESD ─ term ─ CTLE ─┬─ even: slicer +h1, −h1, dLev ─ mux ─ hold ─ 1:4 demux ─ 4 × cml2cmos
 (800 mVppd, 50 Ω,   (AC-coupled,  (boost)   │           sel ◄── hold (odd)
  150 fF pad)         100 nF/side)           └─ odd:  slicer +h1, −h1, dLev ─ mux ─ hold ─ 1:4 demux ─ 4 × cml2cmos
 error: each dLev slicer ─ hold ─ 2 GHz sub-sampling flip-flop ─ cml2cmos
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
