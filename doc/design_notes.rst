Design notes
============

Each note records a design failure met while building the lane, with its cause and the fix that
went in. Figures name the corner and the kind of run (schematic unless stated).

CML tail current sources
------------------------

An npn13G2 tail under a two-level CML latch has no room at ss_cold. With vcc at 2.375 V and VBE near
0.95 V at 1.5 mA and -20 C, the clock pair's emitters sit at about 0.5 V, while a degenerated HBT
source needs a base above 0.95 V, a forward VBC near 0.5 V. Every CML tail is therefore an sg13_lv
nMOS (w = 4 um, l = 0.5 um per 250 uA) mirrored from the ``bias`` block. A latch test at ss_cold
showed 0.50 V across the tail, against the 0.35 V the mirror needs.

Termination level ``vtt``
-------------------------

The level ``vtt`` = vcc - VBE - 0.2 V is about 1.3 V at ss_cold, which leaves the CTLE tails under
0.3 V at full input swing. ``vtt`` now comes from a diode-connected npn13G2 between two rppd,
referenced to ground: one VBE plus 0.64 to 0.74 V, so 1.39 to 1.60 V over the corners, and it
tracks the input pair's VBE with temperature. The tails keep at least 0.42 V at full swing.

CTLE input devices and boost bank
---------------------------------

An npn13G2 with Nx = 1 gives only 16 to 19 mS at 2 to 4 mA in the kit model, because of its
emitter resistance, and the first CTLE spanned only 6 dB between codes. The input pair is Nx = 4 at
3.5 mA a side with 320 ohm between the emitters. Boost switches of 16 um per unit left 5 dB of
peaking at code 0 through their drain capacitance in series with the off capacitors. Switches of
6 um per 75 fF unit bring the bottom code to about 1 dB. At the top code the pair's Miller
capacitance loaded each input with 30 fF at ss. Cross-coupled 14 fF neutralisation capacitors cut
it to 16 fF and won back about 3 dB of boost. A 3.8 pF bank per emitter put the top-code zero at
0.3 GHz and overdrove the pair behind the long channel (0.63 V forward VBC at ss_cold). A 1.1 pF
bank loses only 0.6 dB at 8 GHz.

Active-inductor load
--------------------

The active-inductor followers saturated beyond about 0.2 V of output, so the DC gain expanded by
9 % at 0.34 V. Emitter resistors of 590 ohm hold the expansion to 1.1 % at 0.32 V.

Calibration short
-----------------

A thick-oxide nMOS across the pads has too little gate drive above ``vtt`` and stayed off at ss
(11 kohm at tt). The short is a thick-oxide pMOS with its well on ``vtt``, driven active-low
through an inverter and ``level_up``: 0.5 to 1.5 kohm on, 9 fF a side off.

Slicer DAC
----------

The operating point failed with every DAC instance, because the cascode emitters start far from
their bias. Benches set ``.nodeset`` on ``casp``, ``casn`` and ``dump`` of every DAC. An idle
cascode let its emitter float to 1.47 V, above the sg13_lv rating, so a one-unit keeper holds each
cascode emitter. A fully steered two's-complement DAC lowered the summer's common mode by up to
0.2 V and pushed the latch clock pair into forward bias. The DAC is sign-magnitude with a dump, so
current flows on one side only, in proportion to the code.

Clock phases of the demultiplexers
----------------------------------

With the odd half's 4 GHz stage on the true i phase, its outputs carried bit k - 1 while the even
half carried bit k, which breaks the serial order. The odd 4 GHz stage takes the inverted i phase
and both halves' 2 GHz stages take q, so both halves change on the same 2 GHz edge. Every 2 GHz
edge falls at the same point of the 8 GHz cycle, so a master-slave pair at 2 GHz sampled the odd
error decision where it changes. The odd error is first held by a latch on the odd 4 GHz phase.
The follower sinks had 1.33 V across them at ff, and a series rppd now drops about 0.5 V.

CML-to-CMOS converter
---------------------

A single mirror amplifier behind a resistive divider gave 8.3 % duty error at ff. A speed-up
capacitor across the divider, a pull-down on each gate node and two amplifiers of opposite
polarity, joined by weak cross-coupled inverters, bring it to 2.7 % or less. A level shift by a
fixed IR drop leaves the 0.27 V spread of vcc - VBE, so the shift is a divider ratio. The
amplifier tails run at 0.06 to 0.26 V when fully switched. They act as switches there and the
duty target holds, but they do not meet the 0.35 V mirror headroom rule of the other blocks.

Channel models
--------------

With the line's own R in the series arm and G in the shunt arm and the bulk delay taken out, each
section's R dwarfed its reactance, and the ladder was mismatched by 15 to 20 %. The loss is split
evenly between the series R-L and shunt G-C branches, each series branch Z0 squared times its
shunt twin, which keeps the ladder matched. The lossless line sits at the transmitter end, so
that only the round trip changes between the full and the short form. The via stub was first an
11 ps ngspice T line, and a transient with the receiver behind it stopped with "timestep too
small" at 44 ps. The stub is now an eight-section L-C ladder in both the netlist and the Python
model; its notch is at 21.5 GHz.

Lane benches
------------

A lane deck with a still clock never finished: a static divider with no clock is a ring
oscillator of two latches, and ngspice followed it with femtosecond steps. The pulse run holds the
slicer clocks at DC and leaves the dividers out. An ngspice deck in batch mode with a ``.tran``
line and a ``.control`` block that runs it simulates twice, so each control block ends with
``quit``. At ngspice's default precision two time points 1e-18 s apart print as equal, so the
benches write 12 digits.

The first transistor lane at tt decided almost every bit as a one. The transmitter's PWL began at
the first bit's level, so the 100 nF coupling capacitors charged to it and kept half the swing as
a differential offset (about 0.2 V at the summer outputs) for the whole run. The transmitter now
rests at its midpoint until the pattern starts. The pulse run, whose baseline is a long zero,
rests at the zero level.

DFE loop bench
--------------

The first ``dfe`` bench fed data that settled well before the clock edge, so the slicers decided
while tracking and the printed loop delay (11 to 13 ps) was only the hold latch's clock-to-Q and
the follower, not slicer, mux and hold in series. At ff, fixed codes put the threshold past the
bench's h1 and the measure missed its event. A stress run showed that a small input after a full
opposite bit needs 25 to 40 ps of setup before the edge. The bench is not registered until it
forces the slicer to regenerate after the edge; the lane bench sets its phase from the latch-input
pulse and finds the eye centre within 4 ps of the sampling edge at every corner.

1:8 branch
----------

A binary counter as the divide-by-8 missed counts at 2 GHz, because clock-to-Q was about 190 ps at
tt and the next-state logic pushed the path past 500 ps. It is a self-correcting Johnson counter
with one gate between flip-flops. A byte register reloaded through muxes failed setup at ss (11
errors in 80 bits), since retime flip-flop, select line and two transmission gates took the whole
500 ps cycle. The byte register is now clocked once a word through a clock gate, which also cut
the branch from 1047 to 713 uW at tt. The load strobe first came 430 to 540 ps after its clock
edge and fired one edge late at ss, which moved the framing with the corner. It is decoded one
state early and launched from a falling-edge flip-flop on the 2 GHz clock itself. The clock gate's
enable first had only 36 ps of margin at ss_cold, and a NOR gate in place of latch, inverter and
NAND gives it 120 ps.
