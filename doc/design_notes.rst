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
showed 0.50 V across the tail, against the 0.35 V the mirror needs. In the lane the slicer and
hold-latch tails later read 0.32 V at the clock crossing, which the 0.25 V clock and the Nx = 2
clock pairs raised to 0.40 V (see `Latch tails at the clock crossing`_).

Termination level ``vtt``
-------------------------

The level ``vtt`` = vcc - VBE - 0.2 V is about 1.3 V at ss_cold, which leaves the CTLE tails under
0.3 V at full input swing. ``vtt`` now comes from a diode-connected npn13G2 between two rppd,
referenced to ground: one VBE plus 0.64 to 0.74 V, so 1.39 to 1.60 V over the corners, and it
tracks the input pair's VBE with temperature. The tails keep at least 0.42 V at full swing. The
replica now also takes a share of vcc, 0.38 vcc + 0.62 VBE, so that the input pair's VCE holds at
full pad swing (see `Why the equaliser and the summer share one budget`_).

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
The follower sinks had 1.33 V across them at ff, and a series rppd drops about 0.65 V at ff and
105 C (see `Follower sinks above the sg13_lv rating at 105 C`_).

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
opposite bit needs 25 to 40 ps of setup before the edge. The bench was rebuilt so that every
measured decision toggles and regenerates after the edge (see `Op, DFE loop and error-path
benches`_).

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

Model from the AC response
--------------------------

Front-end operating point needs gmin stepping
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The front end with both DFE halves as load (schematic, tt) does not converge by plain Newton
iteration. ngspice falls back to dynamic and then true gmin stepping, and every operating point
costs about 7 s. With 16 boost codes plus two cal_short passes through ``alterparam`` and
``reset``, the AC run took 38 s. The fix is a first run that prints every node voltage of one
operating point, and ``.nodeset`` lines built from it in the AC and noise decks. The codes are
then changed with ``alter`` on the boost sources instead of ``alterparam`` and ``reset``, so each
pass reads its boost code from the sources. The AC run now takes about 15 s at tt, and its
responses match the ``alterparam`` run to every printed digit.

At ss the same nodesets made things worse. There the plain operating point needs only dynamic
gmin stepping (about 2 s), while the full set of nodesets pushed every pass into 13 s of stepping,
and raising ``itl1`` to 1000 made it 62 s. The model now keeps the full nodesets only where the
first operating point needs true gmin stepping (tt and ss_cold in these runs) and the DAC nodesets
alone elsewhere. The AC run takes about 50 s at ss.

Many slicer copies in one transient were slow, and failed to converge alone
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first slicer timing bench put every sensitivity and aperture case into its own slicer copy,
all in one transient. With 34 copies its operating point fell back to gmin stepping on the large
circuit and took 177 s (schematic, tt). Nodesets from one copy's operating point brought it to
37 s at tt, but at ss the same deck still spent 3.7 minutes in true gmin stepping, and without any
nodesets true gmin stepping failed after 5 minutes. The bench now uses one slicer that meets every
case in turn, two clock periods a case, and takes about 20 s at tt and ss.

Noise of the second code read the first code's spectrum
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
``setplot noise1`` after each ``noise`` command always selects the first run's spectrum, so both
codes printed the same 0.898 mV (schematic, tt). Each noise analysis makes two plots (spectrum and
integral), so run k of the deck reads ``noise{2k-1}``. Codes 2 and 15 now give 0.90 and 1.55 mV.

``wrdata`` file names
~~~~~~~~~~~~~~~~~~~~~
``wrdata front_$code.data`` writes a file named ``front_`` because the variable name swallows
the dot. The AC deck is generated in Python with literal file names instead.

Latch memory sets the sensitivity
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the previous decision made by the latch itself, one period earlier and of the other sign,
small inputs leave the old decision in place at full swing one UI after the edge. After a
decision of equal size (1010 pattern), 4 mV failed and 8 mV resolved. After a 64 mV decision,
12 mV resolves at tt and 14 mV at ss (schematic, 2 mV grid). The sensitivity is therefore set by
what the 62.5 ps track phase leaves of the last decision, not by the latch's gain, and it grows
with the last input. A version that set the previous decision by nodesets at a held clock found
every input down to 1 mV resolved. It most likely started from the latch's metastable point, so
it is not used.

Long tail of the AC-derived pulse
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The peak-distortion eye of the long channel at code 15 (model, tt) is 304.7 mV from the
AC-derived pulse over a 2048 UI record, against 348.4 mV from the transient pulse of the earlier
model bench. Summing only the cursors within 64 UI of the main cursor gives 343 mV, close to the
transient figure, whose record ended about 4 ns after the pulse. The remaining 40 mV is the slow
tail of the channel and equaliser between 64 and 2048 UI, which the transient pulse could not see.


Lane logic
----------

Icarus rejects automatic variables in a loop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The pattern filter of ``rx_train`` first declared the bit position and the previous decision as
``automatic`` variables inside its ``always_comb`` loop. Verilator and Yosys accepted it, but
Icarus 13 stopped the logic bench's build with "Overriding the default variable lifetime is not yet
supported". The previous decisions are now one 64-bit vector, ``{chunk[62:0], last_bit}``, indexed
with the constant error positions. Seen when building the logic bench (Icarus, no corner).

An out-of-range offset in the forced half ended trim at the wrong slicer
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With +0.5 V planted on ``odd_hn`` (beyond the DAC's full scale of 127 codes), trim ended with
"input not quiet" at slicer 1 (``even_hn``) instead of "trim at range end". While ``even_hn`` is
trimmed, both odd data slicers are forced to +127 so that the odd decisions stay 0, but ``odd_hn``
still decided 1, so the even mux select moved and the density never switched cleanly. The sequencer
now watches the forced half during every counting window and, when a forced decision leaves its
full-scale value, ends trim with "trim at range end" at that slicer, telling ``hp`` from ``hn`` by the
previous decision. Seen in the logic bench, model with the logic at tt on development parameters typed
into ``build/wip/logic_params_tt.json`` (not a model output).

cocotb's runner takes the simulator's Python path from the caller
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first run of the bench failed with "No module named 'rx_logic_cases'" although ``PYTHONPATH``
was passed in ``extra_env``. The cocotb 2.1 runner overwrites ``PYTHONPATH`` with the calling
process's ``sys.path``, so ``suweq.logic`` now puts the project root and ``tests/logic`` at the front
of ``sys.path`` for the duration of the run.

A data level beyond the error DAC's range trained to wrong codes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On a parameter set made up to resemble ss (LSB 2.5 mV, short channel h0 300 mV and h1 +40 mV, not a
model output), the short mode ended "trained" with dLev 127 and h1 28.3 codes against 120 and 16.
The error slicer needs h0 + ``|h1|`` = 136 codes for one sign of s, beyond +127. Its code clipped, that
sign's error stayed positive, and dLev and h1 ran to the end of their range. The sequencer now checks
at the end of adaptation that the hp, hn and both error-slicer codes of each half fit the DAC before
clipping, and otherwise ends with status 12, "level out of range". The logic bench has a case for it
(a far end at 1.6 times the amplitude on the long channel).

The model bench at ss (block data from schematic runs, before the unit-cell DAC) printed
h0_short_mv = 299.16, h1_short_mv = -56.33 and dac_lsb_mv = 2.500, which is h0 + ``|h1|`` = 142
codes at the slicer input. With the unit-cell DAC the logic bench's short-mode case ended "level out
of range" even at tt, since h0 + ``|h1|`` at boost code 2 is 126 codes there before the trim. The
short mode's reset code is therefore 1, where the model at tt gives h0 = 245.6 mV and h1 = -18.8 mV,
98 codes in all.

Sign-sign LMS settles loosely when a precursor dominates the residual ISI
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the same made-up ss-like set, a precursor of 6 codes made the pattern-filtered data level
bimodal. Sign-sign LMS then has no single median and settles anywhere in the gap between the modes.
h1 ended 2.1 codes from the cursor's value, just outside the bench's tolerance of 2 codes. This is a
property of the algorithm, not of the RTL, and the bench's tolerance was left as stated.
On the development tt set typed into ``build/wip/logic_params_tt.json`` (a 20 mV precursor on the
short channel), the short mode's h1 ended 6.94 codes against 9.38 after the trim change below, a
miss of that development run. The committed bench runs on the model's snapshot, where the
precursors are smaller, and there both modes are within tolerance.

A latch that can't resolve small inputs ended trim as not quiet
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first run on the model's tt snapshot (``tests/cases/model_tt.json``) ended both training cases
"input not quiet", and the 1010 case at slicer 4 instead of the trim balance check. The snapshot
gives a latch sensitivity of 12 mV, and the decision model resolves a margin below half of it by a
coin flip, so the density is a flat 50 % over about 3.7 codes. A single binary search to 50 % landed
anywhere on that plateau, and four codes from an edge of it the density was still far from 5 % or
95 %. Each slicer is now searched twice, for the codes where the density falls through 3/4 and
through 1/4, and the trim is their mean (rounded down). The trim then sits in the middle of the
plateau, and the quiet check four codes away passes. Trim takes 16 windows a slicer instead of 8, and
training from reset went from 30.4 to 37.9 us. Seen in the logic bench, model with the logic at tt.

An idle input locked the PRBS checker
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

After the checker's count was changed to accumulate from reset (it had been cleared on every lock,
so a loss and relock of lock hid errors), the PRBS7 case counted 91 errors on clean data. The
gearbox's all-zero words after reset had loaded an all-zero seed, which predicts zeros, so the
checker locked on them and counted the first real word when it lost lock. The checker now refuses an
all-zero seed, and the bench has a case with an idle input that must not lock. Seen in the logic
bench (Icarus, no corner).

Error signs left in the octet they arrive with
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The errpath bench (schematic, all four corners) places the error sign that err0 and err1 of word m
carry at serial bits 8m + 8 and 8m + 9, one 2 GHz word ahead of the data. The logic paired each sign
with the bit of its own octet, which is right only for positions 0 to 7. To show what that costs, a
scratch copy of the tree had ``rx_gearbox`` pass the error signs through unaligned at positions
(8, 9). The logic bench then reported 9 failures out of 32 checks. Both training cases ended "data
level low" (the short mode's dLev settled at -1.5 codes against 88.2), ``strong_far_end`` ended
"data level low" instead of "level out of range", and the word comparison found 342 error bits that
differed over 21 words. Seen in the logic bench, model with the logic at tt (``tests/cases/model_tt.json``),
run from ``/tmp``.

``rx_gearbox`` now moves every sign to the octet of its own bit. For a position of 8 or more, the
sign of octet j arrives with octet j - 1, and that of octet 0 with the last octet of the chunk
before, so those two bits are held over one clk250 cycle. The data are not delayed. ``chunk_err``
and ``word_err`` then hold, at bit 2m + h, the sign of bit 8m + POS[h] % 8 of their own chunk or
word, and ``rx_train`` applies its pattern filter to that bit and the one before it. The same bench
with the fix passed all 32 checks.

Error decisions past the end of the chunk
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The decision model computed the slicer input only for the 64 bits of the current chunk, so it could
not give the sign of bit 8j + 8 for j = 7. It now computes 8 bits more and decides the error slicers
there with the codes in force. The noise drawn for those 8 bits is kept and added again when the
same bits come up as data in the next cycle. Without that, the data and error decisions of one bit
would see different inputs. A known-answer test catches the difference (equal codes, idle far end,
so every decision follows the noise alone).

The committed snapshot still holds positions (0, 1)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``tests/cases/model_tt.json`` was written while the default of ``LaneParams.error_positions`` was
(0, 1). The logic bench now prints a note when it sees such a file and runs every case at the lane's
positions (8, 9) unless the case names others. One case, ``train_long_positions_0_1``, runs a
second build of ``rx_logic`` at (0, 1), which keeps the position parameters covered.

The error count ran on after the lock was lost
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The checker added a word's count three ``clk125`` cycles after the word, and the lock fell on the
same edge, so the word that lost the lock and the two after it were counted, about 64 errors each
against an idle far end. A restart of a trained lane, with the far end quiet until "ready for
data", added 219 errors, and a burst of three chunks with three bits of every four flipped added
144 to the 5 planted errors (logic bench on a scratch copy with the earlier counting, tt snapshot,
not committed). A count is now held one more cycle and added only while the lock stands and the
next word keeps it. The word ahead of a lost one is dropped as well, because a far end that stops
late in a word leaves that word under the 32-error limit. Both cases then read exactly the planted
errors and 0 (``build/logic_run2``).

A restart left LMS updates in flight
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The restart cleared the accumulators but not the update flags of the three pipeline stages ahead
of them, so the updates already counted landed after the restart. In the restart case h1 and dLev
read −0.94 codes each in "ready for data", and the release put codes 1, −1, −2, −4, 2, −3 on the
DACs against trims 2, −2, 0, −3, 1, −1 (same scratch copy). The restart now clears the flags as
well, and the case reads 0, 0 and codes equal to the trims (``build/logic_run2``).

The clear of the error count came a cycle late
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The clear first entered the checker through a ``clk125`` register, as the pattern select does, and
a read two ``clk250`` edges after the write still showed the old count (1 error from the
adaptation, log ``build/logic_run1.log``). The two clocks share their rising edges, so the checker now
compares the register port's toggle with its own copy directly, and the same read shows 0.


Slicer DAC built from one unit cell
-----------------------------------

Bits 3 to 6 out of ratio (schematic, tt)
   Code 7 gave a threshold of 33.9 mV and code 8 gave 22.9 mV, and code 1 gave 6.1 mV against a
   3.2 mV LSB. The cause was the steering pair (sign switch under magnitude switch) of each cell. Bits
   0 to 2 had 0.3 um switches for 1 to 4 units and bits 3 to 6 had 8 to 64 units on 0.3 to 2.4 um,
   twice the current per width. With the gates at vdd and the cascode emitters near 1 V, the
   switches of bits 3 to 6 dropped so much that their cells sat at 0.08 to 0.15 V of drain, in
   triode, and gave less than their weight. Widening only those switches brought the cells out of
   triode and raised the unit current with them, so the LSB doubled. The fix builds every bit from
   m = 2^k copies of one unit cell and one set of unit switches. Every cell then sees exactly the same
   drop and drain voltage (0.36 V at ss, 0.43 V at tt, 0.55 V at ff), so the weights hold whatever
   the switch drop is. The unit cell was narrowed from 1.1 um to 0.47 um (l = 4 um) to bring the
   LSB, now set by a saturated cell, back to about 2.5 mV at ss.

Dump emitter above the sg13_lv rating at code -128 (schematic operating point, ff)
   At code -128 every magnitude cell and the extra unit go to thrn, so the dump cascode carries no
   current and its emitter rose to 1.38 V at ff, above the 1.32 V rating of the switches that hang
   from it (drain to gate and drain to bulk). A third keeper, the same size as the two on casp and
   casn, now holds the dump emitter at 1.15 V. It only adds to the dump current, which goes to vcc,
   so the thresholds do not move.

Operating point of the linearity deck fails at some codes (schematic, ss_cold)
   The linearity deck solves a fresh operating point for every code. At ss_cold, gmin and source
   stepping both failed at codes -85, -74, -54 and +104 in the first run, the thresholds there read
   0 and the run was voided by the ngspice error, as it must be. With the held latch output set by
   a nodeset only code +114 still failed. Nodesets on the cascode base, the summer load nodes and
   vbn, next to the existing ones on the cascode emitters, made codes 112 to 116 converge at
   ss_cold without source stepping. The block itself is unchanged by this. In the first CI run with
   the deck, those nodesets made every code at ff fall back to a transient operating point, and the
   run passed its 20-minute limit. The summer-load nodesets are gone, and ``.option rshunt=1e12``
   (1 Tohm from every node to ground) lets ss_cold converge without them.
   The deck has since been replaced by one sweep over all codes with the latch off (see
   `DAC linearity deck in one sweep`_).

Results of the unit-cell DAC
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Schematic runs of ``signoff sim`` with the two DAC decks, one corner at a time. The linearity deck
refers the summer output at zero input to the input with the summer gain at code 0, so its full
scale reads a little beyond the swept thresholds of the slicer_dac bench, where the summer
compresses. The DNL is taken against the endpoint LSB over all 256 codes.

========  =========  ==========  ===========  =========  ===================
corner    LSB (mV)   worst DNL   monotonic    LSB (mV)   full scale (mV)
          endpoint   (LSB)                    (+-64)     (+127 / -128)
========  =========  ==========  ===========  =========  ===================
tt        2.678      0.011       yes          2.688      +345.1 / -347.9
ss        2.586      0.055       yes          2.598      +332.4 / -335.2
ff        2.621      0.007       yes          2.631      +338.2 / -341.0
ss_cold   2.907      0.028       yes          2.919      +374.1 / -377.2
========  =========  ==========  ===========  =========  ===================

The first three columns come from the dac_linearity deck and
the last two from the slicer_dac bench. Every run used the final block. The tt and ff linearity
runs used the deck before its last nodeset line was added. Every code converged at both corners,
so that line cannot change their figures.

At ff the worst ratings in an operating point of codes 0, +1, -1, +127 and -128 were a VCE of
1.572 V on the dump cascode at code 0 (limit 1.6 V) and 1.152 V on an lv node (casp and casn at
code 0, limit 1.32 V).

DAC runs not made
~~~~~~~~~~~~~~~~~

The crossed corners were not finished. At ff_rc_wcs the linearity deck did not reach its first
operating point (gmin and source stepping and the transient operating point all failed) and the
run was stopped. ff_hot and ss_rc_bcs were not run. The slicer_dac bench was not rerun with the
wider sweep at ff_rc_wcs, where the -128 threshold had fallen outside the old one.


Op, DFE loop and error-path benches
-----------------------------------

The notes below were met while building the ``op``, ``dfe`` and ``errpath`` benches. Every figure
comes from a schematic simulation in ngspice 45 with the kit's models, run one bench at one corner
through ``signoff sim``. Only the select-follower fix has been applied to a block so far.

Select follower sink above the sg13_lv rating
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The sink nMOS of ``sel_follower`` (``xm1``, ``xm2``) had its drain directly on the follower output,
one VBE below a D-level high. Its VDS was 1.61 V at tt and -20 C, 1.71 V at tt and 105 C, and
1.74 to 1.85 V at ff (op bench, schematic), against the 1.32 V rating of sg13_lv. This was the worst
device of the op bench at tt and ff, already at the operating point
(``op_rating_margin_mv`` -275 to -513 mV). The fix is the one ``clk_buf`` and ``cml_div2`` already
use: a series rppd between each emitter and its sink drain. It is 3.3 um long and 1 um wide, which
drops 0.6 V at bcs and 0.73 V at wcs at 0.75 mA and leaves the sinks 0.41 V at ss_cold in the op bench. The
sink current, the select swing and the select timing are unchanged, since the output stays on the
emitter.

Slicer summer and CTLE at full swing with the top boost code
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With 800 mVppd straight into the pads (no channel) and boost code 15, the CTLE output swings far
enough that the summer emitters follow it down and up. At ss and -20 C the slicer input pair
reaches a VCE of 1.87 V (rating 1.6 V). At tt the slicer tails reach a VDS of 1.42 V (-20 C) and
1.49 V (105 C), and the CTLE input pair a VCE of 1.78 V with 0.64 V of forward VBC. The short
channel's own mode uses code 2, so this stimulus is beyond the normal modes, but a boost register
written with the long channel's code while the short channel is connected gives exactly this
state. Either the summer needs headroom for the full CTLE swing (a lower summer load drop, or
emitter followers ahead of the summer pair), or the boost code must be limited by the mode
logic and the row's stimulus restated with the worst mode. The choice is open.

Ratings in the short channel's own mode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A run of the same op deck with boost code 2 and the lane's codes (-14, 14 and 63 on both halves),
made with a throwaway copy of the bench settings at ff, still misses at both temperatures. Besides
the select follower, at -20 C the slicer input pairs reach a VCE of 1.71 V, and at 105 C the
slicer tails reach a VDS of 1.38 V, the divider follower sinks of ``cml_div2`` 1.37 V and the
follower sinks of ``clk_buf`` 1.33 to 1.39 V (``xmdp`` the highest). Their series rppd were sized
for ff at -20 C, and the follower emitters sit higher at 105 C, where VBE is smaller. The worst
margin of that run is -525 mV (the select follower), and -109 mV without it. The signoff row runs
every corner at both -20 and 105 C, so these sinks need about 0.1 V more drop, and the slicer pair
and tail need the headroom noted above.

Full-scale DAC codes forward-bias the summer pair
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The op bench runs the odd half at codes +127, -127 and +127, the state used to force slicers
during trim. The summer transistor on the loaded side then has a forward VBC of 0.76 V at tt and
-20 C and 0.79 V at ff and -20 C, so it saturates. The DAC full-scale current of about 0.6 mA into
the 457 ohm load drops the collector by 0.29 V below the code-0 level. Trim only needs the forced
slicer to hold one decision, so this costs no function, but saturation slows the slicer's recovery
when the code is released. A smaller full-scale range for forcing, or a forced code of half scale,
avoids it.

Slicer setup at the eye limit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The DFE loop bench first delayed the input until the selected latch input crossed its threshold
0.15 UI (9.4 ps) before the clock edge at the slicer clock pins, to model a 0.30 UI eye. At
ss_cold the slicers then decided wrongly. With the crossing 16 ps ahead a decision still went
wrong, and with 20 ps ahead the measured decisions were right (loop delay 23.2 ps against 21.7 ps
with the crossing 26 ps ahead, as in the final bench). At ss, an isolated bit (pattern 010 with thresholds of -50 and +35 mV and
25 mV of overdrive) was also decided wrongly with the bits centred on the clock edge, because the
large swing into the isolated bit crosses the threshold later than the other bits do. The latch needs about 16 to 20 ps of
settled input ahead of the clock crossing at its pins. This matters for the eye-width row: a
0.30 UI eye centred on the clock edge at the pins is not resolved, so the lane's sampling phase
must sit that far after the eye centre, or the latch's track bandwidth must rise. The final bench
avoids isolated bits and leaves this case to the eye rows.

Operating point of the whole lane in the op and errpath benches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the first CI run with these benches, the ``errpath`` bench at ss_cold and the ``op`` bench at ff
and 105 C stopped before the transient. Gmin and source stepping and the transient operating point
all failed, at a divider follower (``xdiv2``) and at the ``vtt`` replica transistor of ``rx_term``.
The lane bench, whose deck differs only in its stimulus, converged at both corners. With
``.option rshunt=1e12`` the same errpath deck found its operating point by dynamic gmin stepping,
so both benches now carry it. It adds 1 Tohm from every node to ground.

DFE bench operating point
~~~~~~~~~~~~~~~~~~~~~~~~~

The operating point of the two halves with the bench's clock followers fails at ff and ss_cold as
soon as the slicer input is not zero (the kit's HBT self-heating node reports NaN in the clock
follower). A DC sweep of the input therefore cannot give the slicer thresholds at those corners.
The bench takes each threshold from the summer output at zero input and its small-signal gain
there. At the corners where a DC sweep did converge, the two differ by 1 to 2.3 mV, so the
overdrive of the measured decisions is 25 mV within about 10 %.

Error-bit positions
~~~~~~~~~~~~~~~~~~~

With every threshold at zero and 800 mVppd straight into the pads, each converted error bit
equals a data bit at every corner: err0 carries serial bit 8m + 8 and err1 serial bit 8m + 9, where
d0 to d7 carry 8m to 8m + 7 of the same capture. The error path has one word less latency than the
1:4 demultiplexers, so the error bits of word m belong to bits 0 and 1 of word m + 1. The logic's
parameters must be 8 and 9, not 0 and 1.


Offset bench and ESD pad
------------------------

Every run below is a schematic simulation in ngspice 45 with the kit's models.

Slicer DAC bit weights are not binary
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

An operating-point run of the offset bench circuit at tt (no mismatch, clock at its mean) moves
the summer output of one slicer by 5.19 mV from code 0 to +1 and by 5.36 mV from code 0 to -1,
but by 175.0 mV from code 0 to +64, which is 2.73 mV a code. With the summer gain of 0.856 from
the same run, the first step is 6.1 mV at the slicer input and the mean step over ±64 codes is
3.2 mV. The cause is the steering in `slicer_dac`. Each cell's current passes two stacked nMOS
switches whose gates sit at `vdd`, and their widths (0.3 µm up to 8 units, then 0.6, 1.2 and
2.4 µm for 16, 32 and 64 units) do not follow the cell current. The 64-unit cell's drain sits at
0.126 V and the unit cell's at 0.36 V, so the large cells run in triode and give about half their
nominal current. The trim therefore steps by about 6 mV near code 0 instead of 3.2 mV, and any
code computed with a linear 3.2 mV LSB is off at large codes (the mismatch samples trimmed a
19.6 mV offset to code 8). The DAC is now built from one unit cell (see `Slicer DAC built from one unit
cell`_), and the offset bench has not been rerun with it.

Slicer decision memory
~~~~~~~~~~~~~~~~~~~~~~

With no mismatch at tt, the flip of a slicer at code 0 moved by about 3 mV with the decision that
came before the trial (1 or 0), and an identical code-0 search read 2.6 mV at 6 to 10 ns into the
run and 0 to 0.4 mV at 13 to 17 ns. Two effects cause this. The latch output keeps about 1 mV of
its last decision at the end of the 62.5 ps track phase, and the kickback of six latches moves the
shared CTLE output. The npn13G2 models also self-heat, with a thermal time constant near 5 ns
(1.6 pF and 3.26 kK/W scaled to Nx=1), so a latch's threshold follows its ones density of the last
few nanoseconds. The bench now presets the latch to 1 and to 0 on alternate steps and takes the
mean of the two flips, keeps the ones density near one half, starts with 6 ns of alternating
decisions and measures the untrimmed offset last. A drift of up to about 1 mV between the residual
and untrimmed searches remains at tt and ss without mismatch. Some mismatch samples show a much
larger memory at code 0: 18 mV on one slicer of ss seed 1 and 10 mV on one slicer of tt seed 2
with the final deck, and 11 to 15 mV on four slicers of tt seed 1 with an earlier deck, against
2.5 to 5 mV on the other slicers. The cause was not isolated. A memory of that size eats into the
per-half eye budget of the lane and is not covered by any row yet.

Systematic slicer offset
~~~~~~~~~~~~~~~~~~~~~~~~

With no mismatch, the untrimmed figure of every slicer read between -0.75 and +3.9 mV at tt over
the versions of the deck, and -0.75 to -0.6 mV with the final deck. At ss it read 0.4 to 1.1 mV.
The operating point of the summer shows no offset (7.6 µV at code 0), so what remains arises while
the latch is clocked, and its spread over deck versions is a measure of the bench's own
uncertainty, about 2 mV. Its cause was not isolated. The trim removes it.

Bench solver stops
~~~~~~~~~~~~~~~~~~

The deck stopped several times with "timestep too small", always inside a latch HBT or at a series
test source. These were met at tt without mismatch and in mismatch samples at tt:

* at the first time point, when the clock source started on a rail or a moving edge, and when the
  series test sources had no resistance behind them;
* at 3.4 ns and 9.0 ns, where a DAC code or a test input changed as a hard step;
* at 1.4 to 14.4 ns in the hold pair or clock pair of a latch, where the log also shows "The
  temperature limiting function received NaN" from the HBT self-heating;
* at 6.36 ns on a stop that fell on a corner of the clock waveform;
* at 9.6 ns in the clock pair of an odd latch at ss without mismatch, with the final deck.

The deck now holds the clock at its mean for 50 ps and uses raised-cosine edges, filters the test
inputs and code bits to 10 ps edges, puts 1 ohm of wire behind each test source, uses gear
integration with `rshunt` (1 Gohm a node), and places every stop on a flat part of the clock. With
that deck, tt without mismatch and tt mismatch seeds 2 and 3 completed, and ss without mismatch
stopped at 9.6 ns. The bench is therefore not yet robust enough for the forty runs of a CI run.
A run also takes about 6.5 to 7.5 minutes of wall time on the shared machine, against an aim of
3 CPU-minutes.

ESD remainder diode
~~~~~~~~~~~~~~~~~~~

`esd_pad` now holds three whole pairs of `diodevdd_2kv` and `diodevss_2kv` (137.0 fF at the tt pad
bias of 1.51 V) and a `dantenna` of 4.4 µm by 4.4 µm for the remaining 13 fF. The antenna diode's
model carries about 11 kohm of series resistance at this size, so an AC run of the spare pad in
the `rl` bench reads 175.1 fF (ESD and 25 fF of pad metal) at 100 MHz and 162.4 fF at 8 GHz at tt.
The return loss at 8 GHz therefore sees about 137 fF of ESD, where the earlier m=3.3 pad showed the
whole 150 fF. Return loss at ss rose from 11.72 dB to 12.30 dB for that reason. The earlier figure
of 11.72 dB is the one for a pad whose whole 150 fF stays visible at 8 GHz.


Crossed corners
---------------

The locked corners pair slow devices with slow passives and fast devices with fast passives. The
specification's ranges (1.2 V and 2.5 V, both ±5 %, -20 to 105 C) also allow crossings, so the
shortest bench of each block has been run once at three more corners. They are defined in
``benches/crossed.toml``, which includes ``signoff/suweq.toml``, so CI never runs them.

.. list-table::
   :header-rows: 1
   :widths: 16 10 18 12 12 12 20

   * - Corner
     - Devices
     - res, cap, hbt
     - vdd (V)
     - vcc (V)
     - Temp (C)
     - Crossing
   * - ``ff_hot``
     - ff
     - bcs, bcs, bcs
     - 1.14
     - 2.375
     - 105
     - fast and hot at low supply
   * - ``ff_rc_wcs``
     - ff
     - wcs, wcs, bcs
     - 1.26
     - 2.625
     - -20
     - slow passives, fast transistors
   * - ``ss_rc_bcs``
     - ss
     - bcs, bcs, wcs
     - 1.14
     - 2.375
     - 105
     - fast passives, slow transistors

The slow and cold crossing (ss devices, wcs passives, 1.14/2.375 V, -20 C) is the locked corner
``ss_cold``, which CI already runs, so it has no run here.

To repeat the runs, use ``python3 -m suweq.crossed``. It calls
``signoff sim benches/crossed.toml BENCH --corner CORNER`` for each bench and corner in turn, prints
the figures and the verdict of each row, and writes ``build/crossed/table.md``. By default it runs
``rl``, ``ctle``, ``branch`` and ``model``. You can name other benches on the command line (for
example ``python3 -m suweq.crossed dfe op``), and a bench that the configuration does not hold is
reported as not run. The script exits non-zero when a run fails or does not run, or when a row that
is not a stretch row is missed.

The figures below are schematic simulations in ngspice 45, outside CI, from one run of
``python3 -m suweq.crossed`` in an export of commit 382c216 with ``benches/crossed.toml`` and
``suweq/crossed.py`` added. The ``model`` rows are peak-distortion figures (model) computed from
transistor block runs of the same corner.

.. list-table::
   :header-rows: 1
   :widths: 10 12 48 30

   * - Bench
     - Corner
     - Figures
     - Rows
   * - ``rl``
     - ``ff_hot``
     - return loss 12.31 dB at code 0, 12.45 dB at code 15
     - return_loss met, stretch missed
   * - ``rl``
     - ``ff_rc_wcs``
     - return loss 12.21 dB at code 0, 13.03 dB at code 15
     - return_loss met, stretch missed
   * - ``rl``
     - ``ss_rc_bcs``
     - return loss 12.22 dB at code 0, 12.19 dB at code 15
     - return_loss met, stretch missed
   * - ``ctle``
     - ``ff_hot``
     - peaking 13.17 dB at code 15, 0.95 dB at code 0
     - both met
   * - ``ctle``
     - ``ff_rc_wcs``
     - peaking 18.97 dB at code 15, 1.52 dB at code 0
     - both met
   * - ``ctle``
     - ``ss_rc_bcs``
     - peaking 11.015 dB at code 15, 0.64 dB at code 0
     - both met, top code by 0.015 dB
   * - ``branch``
     - ``ff_hot``
     - 0 errors of 80 bits, 666 µW
     - both met
   * - ``branch``
     - ``ff_rc_wcs``
     - 0 errors of 80 bits, 808 µW
     - both met
   * - ``branch``
     - ``ss_rc_bcs``
     - 0 errors of 80 bits, 626 µW
     - both met
   * - ``model``
     - ``ff_hot``
     - PDA eye 287.3 mV long, 473.1 mV short, h0 204.3 mV, h1 -21.8 mV, DAC LSB 2.733 mV,
       clock delay 9.23 ps
     - pda_eye_long and pda_eye_short met; training_time not measured
   * - ``model``
     - ``ff_rc_wcs``
     - none, the bench stopped in its DAC characterisation deck
     - failed; pda_eye_long, pda_eye_short and training_time not measured
   * - ``model``
     - ``ss_rc_bcs``
     - PDA eye 226.4 mV long, 432.0 mV short, h0 174.1 mV, h1 +6.4 mV, DAC LSB 2.153 mV,
       clock delay 11.83 ps
     - pda_eye_long and pda_eye_short met; training_time not measured

The rows are judged at the crossed corners even where the locked configuration holds them at the
slow corners only. These runs were made before the training sequencer, the unit-cell DAC and the
model from the AC response existed, so the ``model`` figures above are those of the earlier
transient-pulse model and no training time was measured. The ``dfe``, ``op`` and ``errpath``
benches ran later, on the design with the sequencer and before the unit-cell DAC (see below). The
``dac_linearity`` and ``offset`` benches ran at the crossed corners later (see `DAC linearity deck in
one sweep`_ and `Offset bench at the crossed corners`_).

DAC characterisation range at ff_rc_wcs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``model`` bench stopped at ``ff_rc_wcs`` in ``benches/char/slicer_dac.sp``. The deck sweeps the
input from -0.6 to 0.6 V, and at this corner the threshold of code -128 lies at -599.9 mV, so the
``vth_bottom`` measure finds no crossing. ``full_scale_neg_mv`` uses that measure, ngspice reports an
undefined parameter, and the run is void. The cause is the DAC's gain spread, which is larger than
the mirror and the summer's rppd explain. A unit cell with its drain at 1 V carries 10.7 to 13.1 µA
over the seven corners, but the upper bits' cells run in triode (see `Slicer DAC steps back at the
major carries`_), so the LSB follows vdd and the switches' threshold as well. The same deck
with a sweep of ±1.0 V (schematic, ``signoff sim`` of a copy of the deck, one run a corner) gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss
     - ss_cold
     - ff
     - ff_hot
     - ff_rc_wcs
     - ss_rc_bcs
   * - LSB (mV)
     - 3.215
     - 2.500
     - 2.725
     - 3.841
     - 2.733
     - 4.504
     - 2.153
   * - Full scale, code -128 (mV)
     - -417.9
     - -321.6
     - -350.7
     - -515.2
     - -355.3
     - -599.9
     - -277.4

The fix is a sweep of -0.8 to 0.8 V in ``benches/char/slicer_dac.sp``, which covers every corner
with 200 mV to spare. With that sweep in a second export of the same commit, the ``model`` bench
runs at ``ff_rc_wcs`` and gives a peak-distortion eye of 559.9 mV on the long channel and 652.6 mV
on the short one (model), with h0 of 350.7 mV, h1 of -142.2 mV and codes of -32, 32 and 46. Code 15
over-equalises the long channel strongly at this corner (18.97 dB of peaking), and the lane has not
been run there. Note that at ``ss_rc_bcs`` the full scale is 277 mV, below the 320 mV planned
for the DAC, and the model put the data level at code 84 of 127 there. At ``ff_rc_wcs`` half an LSB
is 2.25 mV, against the 1.25 mV of quantisation in the slicer budget.

Top-code peaking with fast passives
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ``ss_rc_bcs`` the ``ctle`` bench gives 11.015 dB at code 15, which meets the 11 dB row by only
0.015 dB (13.04 dB at ``ss``). The bcs capacitors raise the zeros of the boost bank and of the
passive high-pass, and the bcs rppd lowers the load against the fixed emitter resistance of the pair
and the on-resistance of the switches. With only the capacitors at bcs (ss otherwise) the deck gives
11.57 dB, and with only the resistors at bcs 12.43 dB. Against ``ss`` the gain at 8 GHz falls by
3.0 dB and the DC gain by 1.0 dB.

A longer degeneration resistor ``xre`` in ``blocks/ctle.sp`` (l = 2.6 µm in place of 2.2 µm, about
370 ohm in place of 320 ohm) restores about 1 dB of peaking at every corner. It lowers the DC gain by
about 1 dB and leaves the gain at 8 GHz and the return loss unchanged. The ``ctle`` deck was run with
the change on a copy of the corner's netlist (schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss
     - ss_cold
     - ff
     - ff_hot
     - ff_rc_wcs
     - ss_rc_bcs
   * - Code 15 (dB)
     - 15.91
     - 14.01
     - 16.10
     - 16.23
     - 14.19
     - 20.04
     - 11.99
   * - Code 0 (dB)
     - 1.61
     - 1.66
     - 1.65
     - 1.51
     - 1.43
     - 2.06
     - 1.13

The return loss with the change was 12.19 dB at ``ss_rc_bcs``, 12.21 dB at ``ff_rc_wcs`` and
11.72 dB at ``ss``, the same as without it to within 0.02 dB. The lane and the model have not been
run with this change. A larger MSB capacitor (14 by 36 µm) gives only 11.25 dB, and wider MSB
switches only 11.29 dB, at ``ss_rc_bcs``.

Slicer DAC steps back at the major carries
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The LSB spread above led to the DAC's current cells. In ``blocks/slicer_dac.sp`` every steering
switch of bits 0 to 3 is 0.3 µm wide, and bits 4 to 6 keep the density of bit 3 (8 units per
0.3 µm). The switches of bits 3 to 6 drop so much that the drains of their l = 4 µm cells sit at
0.08 to 0.15 V (bit 6, code 127, from 0.077 V at ``ss_cold`` to 0.148 V at ``ff``), so those cells
are in triode and give about half of their share, while the cell of bit 0 keeps 0.24 to 0.45 V. The
threshold then falls from code 7 to code 8, and by the same count at 15 to 16 and the later carries.
The LSB that the model takes from codes ±64 belongs to the starved cells, and its spread over
corners follows vdd and the switches' threshold.

.. list-table::
   :header-rows: 1

   * - Threshold (mV)
     - code 1
     - code 2
     - code 7
     - code 8
     - code 64
     - code 127
   * - tt
     - 6.08
     - 10.86
     - 33.87
     - 22.88
     - 205.0
     - 411.1
   * - ss_cold
     - 6.36
     - 10.27
     - 31.15
     - 18.21
     - 173.9
     - 343.4
   * - ss_rc_bcs
     - 4.67
     - 7.69
     - 23.65
     - 14.75
     - 137.2
     - 272.0
   * - ff_rc_wcs
     - 6.96
     - 13.56
     - 44.01
     - 33.35
     - 287.8
     - 590.7

These thresholds come from copies of the DAC characterisation deck with other codes on two of its
five DACs (schematic, ``signoff sim``, one run a corner). Switches four times wider for bits 3 to 6
lift the bit-6 drain to 0.23 to 0.41 V and make code 8 (44.7 mV at tt) exceed code 7 (33.8 mV), but
they also double the current of the upper bits, to an LSB of 4.4 to 7.0 mV over the seven corners.
The fix therefore needs the cells and switches sized together. The DAC is now built from one unit
cell and one set of unit switches for every bit (see `Slicer DAC built from one unit cell`_), and
``benches/char/slicer_dac.sp`` sweeps -0.8 to 0.8 V.

Later crossed runs of the dfe, op and errpath benches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``python3 -m suweq.crossed dfe op errpath`` ran the three benches at the three crossed corners
(schematic, outside CI) on the design with the training sequencer, the select-follower sink drop
and the ESD pad from whole cells, before the unit-cell DAC. Every ``dfe`` and ``errpath`` row held.
The ``op`` bench missed device_ratings at every crossed corner, as it does at the locked corners,
and failed to run at ``ff_hot`` and 105 C, where the transient's operating point stopped with
"timestep too small" in the ``vtt`` replica transistor of ``rx_term``. The operating point alone
(``op_rating_margin_mv``) now holds at every corner that ran, so the misses come from the transient
at full pad swing with boost 15.

.. list-table::
   :header-rows: 1
   :widths: 14 22 22 42

   * - Corner
     - ``dfe`` loop delay (ps)
     - ``errpath`` mismatches (bits), positions
     - ``op`` least margin (mV), worst device, at -20 C / 105 C
   * - ``ff_hot``
     - 18.0
     - 0 (32), 8 and 9
     - -126.7, slicer summer pair VCE 1.73 V / run failed (operating point of the transient)
   * - ``ff_rc_wcs``
     - 15.9
     - 0 (32), 8 and 9
     - -327.1, slicer summer pair VCE 1.93 V / -314.9, slicer tail VDS 1.64 V
   * - ``ss_rc_bcs``
     - 26.2
     - 0 (32), 8 and 9
     - -125.0, slicer summer pair VCE 1.73 V / -34.9, CTLE input pair VCE 1.64 V

Drawn termination and equaliser
-------------------------------

``layout/rx_term.py`` and ``layout/ctle.py`` draw the two cells with gdstk from the kit's PCells
(``layout/pcells.py``) and, for the replica diode, the kit's fixed npn13G2 cell. ``level_up`` is
drawn flat inside ``rx_term``, whose schematic includes ``level_up.sp`` so that LVS finds the
subcircuit. The failures below were met on the way, each in the kit's KLayout DRC deck or in the
LVS match of ``signoff run signoff/suweq_front.toml``.

Off-grid sizes
   The termination's rppd at l = 0.694 um is off the 5 nm drawing grid. Both legs are now
   l = 0.695 um, 50.05 ohm at tt.

Device texts
   ``layout/pcells.py`` drops every PCell text, so that only the top cell's labels name nets. The
   DRC deck recognises an npn13G2 by its ``npn13G2`` and ``E`` texts on layer 63, and without them
   it reported nSDB.e and CntB.h1 at every npn. ``rx_term`` places the kit's fixed npn13G2 cell
   from ``sg13g2_pr.gds``, and the ``ctle`` wraps its Nx = 2 and Nx = 1 PCells in a cell that puts
   the two texts back.

Spacing and area rules
   The pair's guard ring was 0.27 um from the npn's pSD (pSD.b, 0.31 um), so the ring now stands
   0.6 um off the device Activ. The ring's tap strips left Metal1 notches at the corners (M1.b),
   closed by a Metal1 strip along each side. Load segments at 1.80 um pitch left 0.40 um between
   their salicide blocks (Sal.b, 0.42 um), so the pitch is 1.85 um. The contacts on 0.13 um switch
   gates overhung the poly bar (Cnt.g), so the bar runs 0.085 um further at each end. A pull-up
   gate pad of 0.3 x 0.32 um under a Via2 was below the Metal2 area rule (M2.d) and is now
   0.3 x 0.5 um. A pMOS source strap left a 10 nm Metal1 sliver against the n-tap (M1.a), and the
   tap moved 0.1 um. A TopVia1 needs 0.42 um of TopMetal1 around it (TV1.d), more than the box of
   ``kit.vias``, so the scripts draw that TopMetal1 themselves.

Connections
   The ctle's inputs arrive on TopMetal1, and a via stack that stopped at Metal5 left ``inp``
   without its shunt resistor. The active-inductor tail's source reached ``vss`` only through the
   substrate, because the inductor npn rings were not tied to the pair ring (LVS calls a source fed
   only through a well open), so a Metal1 bridge joins the rings. Two cells of the same name in one
   GDS made the file unreadable or dropped the tail from LVS, so every cell name is unique.

Port metal
   ``inp`` and ``inn`` of ``rx_term`` on a TopMetal2 stack gave 5.17 fF a pad node, against 2.97 fF
   on Metal2, because the stack's vias and landing pads add more than the thick metal saves. The
   ports are on Metal2, worth 0.12 dB of return loss at ss.

Peaking lost in layout
   The first extracted ``ctle`` gave 12.21 dB of top-code peaking at ss against 13.64 dB on its
   schematic without wire loads, and 10.39 dB at the crossed corner ``ss_rc_bcs``, under the 11 dB
   that the slow corners must meet. The extracted capacitances, added one node at a time to the
   schematic in a scratch deck at ``ss_rc_bcs``, cost 0.57 dB on the bases to ground (5.6 and
   4.4 fF), 0.25 dB on the outputs to ground, 0.23 dB in the base-to-base coupling, 0.14 dB in the
   output coupling and 0.10 dB from bases to emitters. The 35 fF on each emitter mostly raises the
   bottom code. Most of the base capacitance is the 30 um track that the ABBA pair needs, the npn's
   own metal and the capacitor plates, so wider track spacing won back only about 0.12 dB. The
   degeneration ``xre`` is now l = 2.5 um (358 ohm instead of 320 ohm), which gives 11.25 dB at
   ``ss_rc_bcs``, 13.10 dB at ss and 15.18 dB at ss_cold, with 2.23 and 2.32 dB at the bottom
   code. It costs 0.75 dB of low-frequency gain at ss. A larger neutralising capacitor was tried
   only in the scratch deck (+0.37 dB) and rejected, because it raised the top code by 1.2 dB at
   ``ff_rc_wcs``.

Return-loss stretch
   The stretch of 13 dB is missed at ss. The attempts, with the worst code at each corner, were:

   .. list-table::
      :header-rows: 1
      :widths: 46 12 12 12 18

      * - Change (kind of run)
        - ss
        - tt
        - ff
        - ss_cold
      * - First drawn ``rx_term``, schematic ``ctle`` (extracted ``rx_term``)
        - 12.40
        - 12.99
        - 13.41
        - 12.66
      * - Ports on a TopMetal2 stack instead of Metal2 (extracted ``rx_term``, ss only)
        - 0.12 lower
        -
        -
        -
      * - Metal4 ``vtt`` spine and 0.2 um drain routes (extracted ``rx_term``, ss only)
        - 0.002 higher
        -
        -
        -
      * - Termination l = 0.65 um (schematic)
        - 12.73
        - 13.20
        - 13.46
        - 13.01
      * - Termination l = 0.60 um (schematic)
        - 12.89
        - 13.20
        - 13.30
        - 13.20
      * - Termination l = 0.55 um (schematic)
        - 12.91
        - 13.06
        - 13.00
        - 13.25
      * - ``ctle`` with no wiring at all (schematic, ss only)
        - 12.50
        -
        -
        -

   A shorter termination lowers the DC resistance to trade match at low frequency for match at
   8 GHz, and none of the lengths reaches 13 dB at ss, so the 50 ohm legs stayed. Even an ideal
   ``ctle`` input leaves ss at 12.50 dB. The rest is the pad, whose ESD and metal present 167 fF at
   8 GHz at ss. A T-coil or a smaller ESD cell would be needed, and neither is in this design.

Lane operating point with the extracted cells
   The first CI run with both cells extracted stopped the lane's transient at ss and ss_cold with
   "timestep too small" at the initial point, after dynamic gmin, true gmin and source stepping had
   all failed. The same failure stayed with a 1 Tohm or 1 Gohm ``rshunt``, a gmin of 1e-10, 100
   gmin and source steps, ``optran``, and nodesets on ``vtt`` and the replica's emitter or on every
   front-end node from the model's operating point. The deck converged with plain dynamic gmin
   stepping once the DAC nodesets were left out, and also with either drawn cell replaced by its
   schematic, which only reorders the netlist. The lane deck now runs a failed operating point again
   without the DAC nodesets. The same run hit the lane's 90-minute time-out at tt while the machine
   was loaded with other simulations, and a lane corner takes about 31 minutes on an idle core with
   the extracted cells (ss), so the lane, op and errpath time-outs are now 150, 60 and 60 minutes.

Circuit faults
   The ``ctle`` bench first measured only codes 15 and 0, so a bank whose binary weights were wired
   in reverse order (b0 on the 8-unit capacitor, b3 on the 1-unit one) kept both rows and passed.
   The bench now runs all 16 codes and prints ``boost_monotonic``, which is 1 only when the peaking
   at 8 GHz rises with every code step. The reversed bank, drawn the same way in the schematic and
   the layout so that LVS still matches, gives 0 at every corner (fault ``boost_order``).

   The second fault shrinks the bank's unit capacitor from 7 um to 2.2 um on a side in both views.
   The model's long-channel peak-distortion eye then falls to -9.48 mV at ss and -4.36 mV at
   ss_cold (fault ``boost_unit_area``, rows of the ``model`` bench at every corner). A DAC unit or
   summer degeneration a factor off was tried first with training_time as its row. It cannot move
   that row, because every phase of training ends on a count of ``clk250`` cycles, and the logic's
   own time-outs stop it at 160 us, below the row's 200 us, with a failure status instead.

Boost code of the long mode
   The mode table was to take a long-channel code that leaves h1 at a third of h0 or more, so that
   the DFE has a real post-cursor to cancel. The model of every code at the four corners (``make
   modes``, extracted front end) shows that only code 0 does so at every corner (h1/h0 0.39 to
   0.40), and code 0 leaves a peak-distortion eye of -43.8 mV at tt and -43.5 mV at ss. Code 1 is at
   0.27 to 0.30 and still has a negative eye at every corner. As the boost falls, the cursors beyond
   h1 grow faster than h1, and a one-tap DFE cancels none of them. The specification's 30 mV row at
   the slow corners rules those codes out, so the long mode keeps the code with the best worst-corner
   margin, 15 (86.4 mV at ss). There the DFE adds 17.5 mV (ss) to 95.8 mV (ff) to the
   peak-distortion eye. The DFE's own function is shown at code 0 at tt by ``make dfe-proof``, and
   every lane run checks each mux output against the slicer that the previous bit selects.

   The short mode would gain margin up to code 4 (forward VBC 265 mV at ss_cold), but from code 2 on
   dLev + \|h1\| passes the DAC's range less the trim's room, so it keeps code 1.

Logic through OpenROAD
   ``rx_logic`` goes through the kit's stock OpenROAD flow at the slow and fast corners with a 5 %
   derate (``flow/config.mk``, ``python3 -m suweq.flow``). Routing is clean (0 detailed-route and
   antenna violations) and hold has 0.05 ns of slack, but setup misses at the slow corner in every
   attempt:

   .. list-table::
      :header-rows: 1

      * - Attempt
        - Setup slack, slow / fast (ns)
      * - Repair of every failing endpoint after the clock tree
        - -8.79 / not read
      * - Repair limited to the worst 5 % of endpoints (``TNS_END_PERCENT = 5``)
        - -8.43 / -1.04
      * - Denser floorplan
        - -9.07 / not read

   A full repair about doubled the time of the floorplan, clock tree and global route steps and did
   not improve the worst slack, so the flow keeps the 5 % setting. The worst paths are the RTL's own
   depth: the 128-bit PRBS mismatch count feeding a 32-bit saturating error counter, launched on
   ``clk250`` and captured on ``clk125``, and the LMS sum of 16 error samples taken one after another
   into an 18-bit saturating add. Adder trees with a register stage, and the checker in the word's
   own clock domain, are the fix, and they are not finished. A flow run takes about 47 minutes with
   three threads.

Device ratings at full pad swing
   The ``op`` bench drives the pads straight from the 800 mVppd transmitter with boost code 15, and
   the least rating margin is -301.3 mV at ff and 105 C (slicer tails at a VDS of 1.62 V). At that
   point the equaliser's input pair (VCE 1.76 V), the follower sinks of ``clk_buf`` and
   ``cml_div2``, the active inductor's tail and the slicer summer pair also miss. Three attempts
   were made on a copy of the project with the ``op`` bench, and none is in the design yet:

   .. list-table::
      :header-rows: 1

      * - Attempt (op bench, schematic blocks with extracted ``rx_term`` and ``ctle``)
        - Least margin (mV)
      * - Common-base npn13G2 cascode on each summer collector, fed through 0.6 kohm, and a
          0.35 V rppd above each slicer tail
        - -165.6 (tt, -20 C), -109.6 (ss, -20 C), -153.1 (ff, 105 C), the equaliser pair worst
      * - The same with a 27 ohm drop in the equaliser's supply and longer follower-sink rppd
        - +30.1 (tt, -20 C); the lane's operating point failed at ss (-20 C) and ff (105 C)
      * - The slicer cascode, vtt lifted 0.2 to 0.25 V by 5 kohm from vcc, an 8 kohm bleeder on
          each equaliser output and the longer sink rppd
        - +13.9 (ff, 105 C) and at least +20.0 at the other seven points

   The third attempt meets the row on the ``op`` bench. The DFE loop stays within 26 ps and the
   equaliser keeps 13.28 and 15.16 dB of top-code peaking at ss and ss_cold. It was not applied,
   because the vtt lift forward-biases the equaliser's input pair at the operating point (+0.13 V at
   ss and -20 C), which probably breaks the short mode's 0.3 V bound. The lane, errpath and modes
   benches were not rerun with it. The limit sits in the equaliser. At boost 15 with no channel each
   output swings 1.1 to 1.3 V, so without a cascode the pair's VCE stays under 1.6 V only with
   about 0.6 V of forward VBC. A cascode on the equaliser pair, or a smaller top-code swing, would
   need a redraw of ``ctle`` with LVS and a new peaking check. The slicer cascode and the longer
   sink resistors can be kept on their own.

Offset bench with the unit-cell DAC
   The offset bench had stopped with "timestep too small" in earlier runs. With the unit-cell DAC no
   run stopped that way (25 runs at tt and ss, with and without mismatch), but every slicer trimmed
   to code +64 and the residual search ended on its window edge. The unit-cell DAC settles slowly:
   after a code step the summer takes 0.5 to 3 ns to follow, and a change of sign is the slowest
   (about 3 ns, with ``vbn`` pulled down by 78 mV for 1.5 ns). A trial read 0.2 ns after a code
   change still saw the old code.

   .. list-table::
      :header-rows: 1

      * - Change to ``benches/offset.sp``
        - Outcome (extracted ``rx_term`` and ``ctle``, other cells schematic)
      * - Each trim code held for 2 settling steps, 2 unused decisions at each search start
        - 10 tt samples and ss seeds 1 and 2 complete, worst residual 4.75 mV at tt and 5.88 mV at
          ss; untrimmed values stuck at +0.125 or -31.875 mV on slicers with a negative trim, so
          the figures were not trusted
      * - 4 settling steps per code and 12 at each search start (the deck now)
        - 10 tt samples complete, worst residual 1.38 to 5.00 mV a sample (5.00 worst), untrimmed
          15.6 to 44.6 mV, hysteresis 2.25 to 4.75 mV; ss seed 1 7.13 mV; 17 to 20 minutes a run

   The largest residuals come from slicers that kept code 0 with an offset of -3 to -6.5 mV. Code 0
   is decided first, during the warm-up, and the cause is not isolated. The next change would force
   both halves of each warm-up step and lengthen the warm-up by about 6 ns. Ten samples at tt take
   about 183 CPU-minutes, so the bench stays outside CI (``make offset``). The smaller hysteresis
   suggests that the decision memory on the pending list was also a settling effect of the DAC.

Timing closure, bring-up and CI time
------------------------------------

The notes below come from pipelining the logic for the flow's slow corner, the bring-up changes,
the adaptation check, and the cuts to the CI run's time. Figures name their runs (logic bench in
Icarus on the tt snapshot, flow through OpenROAD, lanes on the extracted front end).

Two layout builds at once
~~~~~~~~~~~~~~~~~~~~~~~~~

A CI run of 711a2ed ended SIGNOFF FAIL when the build of the fault ``boost_unit_area`` stopped with
FileNotFoundError. Two fault builds ran ``make layout`` side by side, and the kit's PCell library
writes ``via_stack_code_pre.py`` into the temporary folder while it loads and deletes it after, so
one build deleted the other's file. ``layout/kit.py`` now runs the PCell script with ``TMPDIR``
set to a temporary folder of its own. ``tests/test_layout.py`` runs two ``ctle`` builds at once in
three rounds on one shared temporary folder, and a build beside a folder that already holds
``via_stack_code_pre.py`` (there as a directory, so that the old script fails every time: it
stopped with UnboundLocalError, while the new one builds).

Training logic pipelined for the slow corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The serial LMS sum, the trim-end checks and the combinational ``dac_code`` left ``rx_train`` far
from its 4 ns period at the slow corner. ``rx_train`` now registers the filtered error bits, counts
the updates with +1 and with -1 as two population counts, registers them with s and the update
flag, and adds their difference, scaled by µ, a cycle later. The accumulators are kept in
carry-save form, so no carry runs through the loop, and are resolved low half first over the next
two cycles. The error slicer's code is rounded from dLev + s·h1 as a whole, and the codes, their
range check and the dLev minimum are registered, one step a stage. A window's ones are counted in
three register stages and judged from registered limits, the even and odd balance takes four
register stages, and ``dac_code`` and ``boost`` are registers. A trim window now waits six cycles
for its counts and four for its verdict, so training from reset takes 41.78 us instead of
37.87 us (logic bench, model snapshot at tt).

The pipelined revision that had been left uncommitted counted straight from the data ports through
a second output of the gearbox and kept ``dac_code`` combinational behind the sign of s. Its
registered counts and code stages were kept in spirit; the port tap was removed and the gearbox is
back to one registered output.

The modules were timed with Yosys (Kogge-Stone adders, the flow's ABC speed script) and OpenSTA
against ``sg13g2_stdcell_slow_1p08V_125C.lib`` with a 5 % late derate and no wires, after
``repair_design`` and ``repair_timing`` in OpenROAD (scripts under ``build/h1/sta``, not part of
the project). The worst ``clk250`` path in ``rx_train`` is 3.25 ns (the population count of the
filtered error bits), then 3.12 ns (the phase counter) and 3.03 ns (dLev - h1 for the rounding).
Without the repair, with no buffering of wide fanouts, the worst is 4.76 ns, 2.7 ns of it on the
restart pulse (fanout 194). These are estimates. The flow's own figures are in its notes.

A first form of the rounding took the top byte of each accumulator as unsigned, so a negative h1
became a large positive one. The hp and hn codes sat at full scale, the data decisions went wrong
and dLev stalled at 15 codes in 24000 cycles. Found with a per-cycle log of the loop (Icarus, model
snapshot at tt). The byte is now sign-extended. Icarus also refused an enumerated stage assigned
from a conditional expression ("This assignment requires an explicit cast"), and an if statement
replaced it.

No offset in the LMS loop
~~~~~~~~~~~~~~~~~~~~~~~~~

With PRBS31 and µ = 1/64 on the long channel, h1 had been read 1 to 2 codes from the model's
balance point. Every filtered error sample of a run was logged (Icarus, model snapshot at tt, 24000
cycles of adaptation, committed RTL and the pipelined one): the sign of s that the filter used, the
code that the error slicer decided with, the sign it gave, and the model's P(e = 1) for that bit,
from its noiseless input, the noise and the latch's coin-flip band. The sums that the logic added
each cycle equal those of an independent filter over the same log (14093 of 14097 cycles, the other
four at the end of the log), no sample saw the other sign's code at the settle count of 6, and the
observed share of e = 1 agrees with the model's within two standard errors in every subset: each
sign of s, the first octet (whose signs arrive a cycle early) and the others, each half, and each
cycle of the period. So the filter alignment, the s in force and the rounding to codes add no
offset that these runs can see.

The distance comes from sign-sign LMS on a flat response. Near its balance, P(e = 1) on the long
channel changes by about 1 % a code with PRBS31, and by 0.2 % a code for s = +1 with PRBS7, so the
thresholds wander with a standard deviation of sqrt(µ / 2p') (p' the slope a code), 1.7 codes at µ =
1/16, and one reading of the register can stand 2 codes off. At µ = 1/64 the default 5000 cycles of
adaptation end before the loop has settled. In the committed RTL h1 averaged -12.4 codes over cycles
2000 to 5000 and -14.9 over 5000 to 10000 (model balance -15.0). Averaged over the last 12000
cycles, the committed and the pipelined RTL stand 0.31 and 0.27 code below the model's balance for
that stretch of data, and a floating-point loop on the same model stands 0.28 to 0.32 code below the
balance of its own stretch, so that residue belongs to the algorithm and the data.

The logic bench now reads the LMS register every other cycle and averages it over the last 2048
cycles of adaptation (64 periods of s). The model's filtered balance is taken over the bits sent in
that stretch, at the trims that the run found (``decisions.balance_point``), and the tolerance is
three standard deviations of that average. Each threshold follows a first-order process from
period to period, with the factor 1 - 4µnp' and a step variance of 4µ²n (n samples of its sign a
period), because the loop's delay of 14 cycles is longer than the 10 cycles counted in a period.
For µ = 1/16 the tolerance comes to 1.79 codes on the long channel with PRBS31, 4.83 codes with
PRBS7 and 0.22 code on the short channel. The bench run through signoff in ``build/h1/logic4``
gave h1 -12.93 against -12.84 and dLev 90.04 against 90.01 on the short channel, and h1 -13.69 and
-14.07 against -14.74 in the two trainings of the restart case (long channel, PRBS31).

The least settle count
~~~~~~~~~~~~~~~~~~~~~~

A new code reaches the DAC lines a cycle after the sequencer sets it, the branch data two cycles
later in the logic bench, and the chunk register a cycle after that, while the error signs at
positions 8 and 9 are decided a cycle before their data. The first chunk that is wholly decided with
the new code is therefore the fifth, and a settle count of 4 would count the first octet's error
signs from the old code, in the trim of an error slicer and after every turn of s. TRIM_TIMING
stores 5 for any smaller count (4 at error positions below 8). The bench writes 2, reads back 5 and
trains within tolerance (``build/h1/logic4``).

The calibration short does not isolate the slicers
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model snapshot's cursors with ``cal_short`` asserted (86.3 codes of h0 on the long channel)
are within 4 % of those without it (89.7). The short in ``rx_term`` is a 1.1 to 1.5 kohm switch
across two 50 ohm terminations, so it removes only about 8 % of a far end's signal. Trim therefore
needs an idle far end, as the bench's case with live PRBS7 during trim shows ("input not quiet"),
and the restart case quiets the far end before it restarts. Not changed here.

PRBS checker in the word clock
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The checker's pattern select came from a ``clk250`` register straight into the ``clk125`` logic,
and a 128-step serial mismatch count fed both the lock decision and a 32-bit saturating add in one
cycle (11.9 ns at the slow corner against 4 ns). The checker now runs on ``clk125`` alone:

- The select enters through a register of its own, and a second one detects a change of pattern.
- Until it locks, the generator loads its state from the last 31 bits of every word. The lock
  comes from the OR-reduction of the word against the prediction from the previous word's tail,
  so no count and no load decision sits on the path from the generator state back to itself.
- Each byte's mismatches are counted into registers, a registered adder tree sums them a cycle
  later, and the saturating add takes that sum one more cycle later. The loss of lock (more than
  ``LOSS_LIMIT`` mismatches in a word) is registered from the same sum. This left the two words
  after a lost word counted, which a later change removed (see "The error count ran on after the
  lock was lost").

A P/N swap inverts the data. Because both taps of PRBS7 and PRBS31 invert, inverted data follow
the recurrence with a 1 added at every step, and from a seed of inverted bits each predicted bit
differs from the plain prediction by a constant (``flips`` from ``prbs_gen``). The checker compares
every word with both predictions and locks on the one that matches. The new output ``inverted`` is
1 while it is locked on inverted data, and the generator then continues the inverted sequence, so
errors are counted in the locked polarity. An inverted sequence fails the plain recurrence at its
first new bit, so it can't lock in the wrong polarity. All-zero and all-one seeds are refused, so
an idle line of either level never locks it.

A scratch testbench in Icarus (``build/h2/unit``, not committed) locks within two words on PRBS7
and three on PRBS31 in both polarities, counts planted errors exactly after 500 words, and stays
unlocked on idle zeros, idle ones and on PRBS31 into the PRBS7 checker. The logic bench with this
checker and the final training logic (``build/h2/logic2``) gives 68 checks, 0 failures and 0
listed misses, the inverted PRBS7 and PRBS31 cases included.

An earlier revision of the checker alternated the polarity on every load, with the polarity in
the generator's stream. In flow 2 the polarity register drove about 80 loads through a chain of
six single-drive buffers (2.7 ns), and its loop through the prediction back to itself kept only
0.35 ns of slack after global routing. Keeping the polarity out of the prediction removed that
loop (1.09 ns after global routing in flow 3, and the checker's worst path at 1.56 ns in the final
report).

Divider skew and branch timing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The constraints had no skew between ``clk250`` and ``clk125``, and they budgeted the branch inputs
against the rising ``clk250`` edge, although every 1:8 branch loads on the ``clk2g`` edge on which
``clk250`` falls. The ``branch`` bench now measures both on the schematic of ``cmos_div8`` and
``cmos_1to8``: the skew between the rising ``clk250`` and ``clk125`` edges at the divider outputs
(clk125 edges 2 to 5), and the time of every branch output change against the falling ``clk250``
edge of its load (edges 1 to 9, 43 output changes).

.. list-table::
   :header-rows: 1

   * - Corner
     - Skew (ps)
     - Branch outputs after the ``clk250`` fall (ps)
     - Run
   * - tt
     - 2.37
     - -30.09 to -18.29
     - ``build/h2/branch_tt``
   * - ss
     - 4.50
     - -49.25 to -32.35
     - ``build/h2/branch_ss``
   * - ss_cold
     - 2.64
     - -44.09 to -26.75
     - ``build/h2/branch_ss_cold``
   * - ff
     - 1.14
     - -20.43 to -13.13
     - ``build/h2/branch_ff``

Each run took about 6 minutes of one core. The SDC adds the worst skew, rounded up to 5 ps, to the
uncertainty between the two clocks, and times ``data`` and ``err`` from the falling ``clk250``
edge at the port, with -0.013 ns plus 0.2 ns of wiring as the late bound and -0.049 ns as the
early bound. In flow 2 the branch inputs then had 2.43 ns of setup slack at the slow corner and
1.44 ns of hold slack at the fast corner, and the chunk-to-word hold check between the clocks
0.11 ns at the fast corner.

Flow closure and run time
~~~~~~~~~~~~~~~~~~~~~~~~~

Each run below took ``rx_logic`` through the stock flow at the slow and fast corners with the 5 %
derate and 3 threads (``signoff sim signoff/suweq.toml flow``, run folders ``build/h2/flowN``).
The slack is the worst over both corners, setup at the slow corner and hold at the fast one.

.. list-table::
   :header-rows: 1

   * - Run and change
     - Violations
     - Setup / hold slack (ns)
     - Wall time, CPU time (min)
   * - 1: first pipelined training logic, setup repair to a 0.3 ns margin
     - not read
     - not read, stopped in detailed routing
     - 11 before the stop
   * - 2: an earlier checker with the polarity in the generator's stream
     - 0
     - +0.10 / +0.03
     - 26.3, 64.2
   * - 3: the final checker and training logic
     - 0
     - +0.14 / +0.03
     - 28.4, 68.5
   * - 4: setup repair to a 0.05 ns margin, no buffering move
     - 0
     - +0.11 / +0.02
     - 26.4, 63.5
   * - 5: antenna repair with a 15 % margin before detailed routing (the committed flow)
     - 0
     - +0.11 / +0.02
     - 24.6, 59.7

The block closes with little slack to spare, and the detailed route takes about 17 of the
25 minutes. Its first pass leaves about 2200 violations that six more passes clear, so the flow
costs about 60 CPU-minutes of a CI run, the largest single share. The runs under "Flow run time"
below cut it to 33.

Lane bench run time
~~~~~~~~~~~~~~~~~~~

The long-channel lane at tt spent about 2400 CPU seconds in ngspice (run ``build/h3/base_tt``,
Sparse 1.3, ``.tran 2p 21.5n``, every vector kept), 7 s for each of the 344 bits simulated. The
whole bench took 2969 CPU seconds with the model and the ``branch`` deck that it ran for the
branch power. A 3 ns profile with ``.option acct`` gave 3.7 Newton iterations a time point and
46 ms an iteration (31 ms device load, 9 ms factor, 4 ms solve) for the lane's 11214 equations.
Two thirds of the time points sat at the 2 ps limit that the print step sets, and most of the
rest followed a breakpoint. The transmitter's PWL and the clock's pulse put about three corners
in every UI, and after each one ngspice restarts at a tenth of its last step and doubles back.

Every attempt below ran the deck of ``base_tt`` with its model and codes, and the figures were
read from the run's ``lane.txt`` by the lane bench's own code (tt, extracted front end).

========================= ======== ======= ========== ======= ======= ========= ======
settings                  CPU (s)  points  iterations eye     width   agreement energy
                                                      (mV)    (UI)    (%)       (pJ)
========================= ======== ======= ========== ======= ======= ========= ======
as committed              ~2400    13773              263.87  0.731   7.10      18.09
KLU, 4 ps step            1095     8770    36834
KLU, 4 ps, ``.save``      1082     8770    36834      263.34  0.728   6.91      18.09
KLU, 4 ps, B sources      704      5401    26282      262.06  0.727   6.46      18.09
the same, abstol 1e-9     689      5397    25684      262.06  0.727   6.46      18.09
KLU, 3 ps, B sources      884      7196    32648      263.28  0.729   6.89      18.09
KLU, 2 ps, B sources      1154     10769   43114      264.35  0.731   7.27      18.09
========================= ======== ======= ========== ======= ======= ========= ======

Every error and count row was unchanged in each of them (0 errors in 264 bits, 0 of 24 at the
branch, 263 mux decisions with 0 wrong and 0 split, 0 select-line errors). ``.save`` of the 62
vectors that the bench reads cut the memory from 800 to 168 MB and the time by 1 %. The B
sources are behavioural ``pwl(time, ...)`` sources with the same points, which set no
breakpoints. abstol 1e-9 saved 2 % and was dropped. Neither ``.option interp`` nor a larger
trtol was tried, since the step limit and the breakpoints, not the truncation error, set the
steps.

The bench now runs KLU, B sources and a 3 ps limit, keeps only the vectors it reads, and reads
the branch power from its own run. In ``signoff sim`` at tt (run ``build/h3/final_tt``) the lane
deck took 15.5 minutes of wall time and the whole bench 1148 CPU seconds, against 2969. That is
about 2.6 CPU seconds a simulated bit, not the 1 s that the kit notes give for a lane of this
size: the 1:8 branch and divider hold 638 of the lane's 1250 MOSFETs, and every time point
still takes 4.5 iterations of 27 ms.

Longer steps stop on an HBT's self-heating node
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A 5 ps step limit stopped the tt lane at 0.52 ns with "timestep too small" under Sparse 1.3 and
under KLU, an 8 ps limit at 0.09 ns, and both named ``xterm.xqr``. The op bench with a 3 ps limit
stopped the same way at 105 °C (``build/h3/op_klu3p``, ``xdiv4.xqip``) with either solver. The
step had been cut eight times a failure down to 1e-23 s, which Newton iteration only fails at when
a device holds NaN. ngspice's self-heating limiter repairs a NaN temperature only the first time,
and every deck prints that message once during its operating point. Gear integration passed
5 ps to 1.5 ns but took 6.4 iterations a point. The lane and errpath benches now repeat a run
that stops this way with a 2 ps limit, and the op bench stays at 2 ps, where it takes no longer
than at 3 ps.

KLU fails the lane's operating point at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Under KLU the lane's operating point at ss_cold failed with and without the DAC nodesets (dynamic
and true gmin stepping, source stepping and the transient operating point, trouble at
``xterm.xqr``), and ``.option rshunt=1e12`` did not help (run ``build/h3/final_ss_cold``). The
lane and errpath benches now try KLU with and without the nodesets and then Sparse 1.3, and the
op bench falls back to Sparse 1.3. At ss_cold the two failed KLU attempts cost about two minutes.

Straight lines between time points read the eye low
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The eye is read at 101 phases between the simulated points. With straight lines, the committed
2 ps run read 264.16 mV as 263.87 mV, every second point of it read 262.96 mV, and the 4 ps run
262.06 mV. The lane bench now reads the latch inputs through a cubic spline on a 0.25 ps grid,
which gives 264.16 and 264.19 mV for the same two records and 264.03 mV for the 3 ps run.

Eye height moves by millivolts with the step sequence
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The committed deck printed the transmitter's edge times with five digits, so after 10 ns they
were up to 0.05 ps off the bit grid. The final deck prints them exactly. With everything else
equal, the 3 ps lane at tt read 264.03 mV with the rounded times and 266.81 mV with the exact ones
(runs ``exp/F_b3`` and ``build/h3/final_tt``, both read through the spline), and the latch inputs
differed by up to 4.8 mV after 11 ns, while up to 10 ns they agreed within 0.002 mV. A 0.05 ps
move of an input edge cannot change the signal by that much, so this is the numerical error of the
3 ps run, which the step sequence carries. Model agreement moved from 7.10 % to 8.12 % with it.

Branch power from the lane's own branch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The lane bench ran the whole ``branch`` deck (45.6 ns, 5 ps step) after the lane only to read
one branch's power, about 340 CPU seconds at tt. The lane deck already holds a real 1:8 branch and
the shared divider on their own supply, so the divider now has a supply of its own and the bench
takes the branch with a tenth of the divider over the last four clk250 periods of the lane run.
That gave 716.4 µW against the branch deck's 713.1 µW at tt and 625.1 against 625.5 µW at ss, and
the energy per bit stayed at 18.09 and 16.23 pJ.

Error-path bench
~~~~~~~~~~~~~~~~

The errpath bench (no channel) shares the lane's settings and now captures from 3 ns instead of
5 ns, which shortens the run from 13.25 to 11.25 ns with the same 16.5 words. Read from the
committed 5 ns record (run ``build/h3/errpath_base``, tt), every capture start from 1 ns to 5 ns
gave 0 mismatches at positions 8 and 9 and 0 data errors in 128 bits. The new bench took 306 CPU
seconds against 876 (run ``build/h3/errpath_new``, 34 error bits, 0 mismatches, margins 234.7 and
119.6 ps against 234.5 and 119.2 ps).

Model bench
~~~~~~~~~~~

The AC run of the front end and the slicer timing bench now use KLU, with Sparse 1.3 as a
fallback. The AC responses agreed with Sparse 1.3 to 3e-9 (18 files) in 24 instead of 41 CPU
seconds, and the timing bench gave the same sensitivity, aperture and decision offset in 47
instead of 60 s. The timing bench's 0.5 ps step was kept: at 2 ps the sensitivity moved from 12 to
14 mV, and 1 ps gave the same figures at tt in 33 s but was not run at the other corners. The
noise run stays on Sparse 1.3 because KLU breaks ``.noise``. At tt the model bench took 230 CPU
seconds against 263 (runs ``build/h3/model_base`` and ``build/h3/model_new``), with every printed
figure the same. Of the rest, the logic is built twice (about 30 s each) and the DAC and clock
decks, which the model bench does not own, take 45 s.

Op bench
~~~~~~~~

The op bench now uses KLU and the B sources and keeps its 2 ps step. Both temperatures at tt took
356 CPU seconds against 509 (runs ``build/h3/op_base`` and ``build/h3/op_klu2p``). The rating
margins read -221.3 and -154.0 mV against -220.9 and -154.1 mV, the margins at the operating
point were the same (42.5 and 120.0 mV), and the worst forward VBC 714.8 and 622.4 mV against
714.7 and 622.2 mV. With a 3 ps step the -20 °C run took 113 instead of 170 s of wall time and
read -221.8 mV, but the 105 °C run stopped under both solvers (see above), so every such corner
would pay for a failed run before the 2 ps one.

No progress records under signoff's start-up file
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A follower of the run folder was to read how far a transient had got from ngspice's
``Reference value`` records. No log of a signoff run held one: the start-up file that signoff
writes for every ngspice run (``spice/.spiceinit`` in the run folder) sets ``norefvalue``. An
``unset norefvalue`` in the deck's control section did not bring them back, because ngspice sets
the flag once more while it clears the variable (tried on an RC transient, ngspice 45, with and
without ``-r``). The decks of the command benches therefore run with a start-up file of their own,
which ``suweq/spice.py`` writes into the run folder from signoff's with that one line left out.
Every other line (threads, OSDI models, the source path) stays as signoff wrote it. ngspice prints
the records on stdout, so ``Corner.run`` writes stdout to the log as it runs, adds stderr at the
end and removes the records from the text that it returns. The decks that signoff runs itself
(ctle, rl, dfe, branch) still print no records, and their progress lines name only the step and
its time. A run of the errpath bench at tt (``build/h4/errpath``, 0 mismatches in 32 bits) showed
the records as it ran, and its ``times.txt`` holds 1002 s of CPU for the deck in 1019 s.

CPU time against wall time
~~~~~~~~~~~~~~~~~~~~~~~~~~

signoff keeps no CPU time of a bench run, and ngspice prints none when a deck ends in a control
section with ``quit``, even with ``.option acct``. Under load the wall time of a run folder is far
from its CPU time. In the lane bench at tt of the sign-off run stopped below (eight corners and
three other workers on 8 cores), ``front_op`` took 28 s of CPU in 94 s and ``front_ac`` 58 s
in 126 s. ``suweq/spice.py`` therefore records the CPU time of each ngspice run from the kernel's
accounting of its children, and at exit that of the whole command, in ``times.txt``. The wall time
of every run comes from its file times.

``make -n check`` runs the sign-off
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The recipe of ``check`` holds ``$(MAKE)``, so make runs the whole recipe even under ``-n``,
including both ``signoff run`` lines. A dry run to read the recipes started a full sign-off that
had to be stopped. Read a recipe with ``make -p __none__`` or in the Makefile instead.

Lane operating point at ss_cold on the pipelined logic's codes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the CI run of 0a971ad the lane at ss_cold failed its operating point under KLU and Sparse 1.3,
with and without the DAC nodesets, so the corner gave no figure. The pipelined logic had trained
codes one step away from the earlier logic's (odd -h1 19 and dLev 107 against 18 and 109), and the
same deck had converged at those earlier codes. ``rshunt``, a smaller ``gmin``, more gmin and
source steps, the earlier DAC nodesets and the transient operating point (with and without a
supply ramp) did not help.

The failed deck of that run was then solved with ``op`` in place of the transient, one change at
a time, under KLU:

* From no start the search found the point at 2 of 10 code sets one to three codes away (every
  code moved by -2 to +2, or dLev alone by -3 to +3). The point of a deck full of latches and
  flip-flops with a static clock has many solutions, and dynamic gmin stepping reaches one or
  fails by chance.
* Nodesets for every node from a point found at other codes still failed, as long as they held
  the outputs of the DAC's code-bit inverters (``cb0`` to ``cb7``). Those follow the tied codes,
  and a nodeset that contradicts them stops plain Newton iteration.
* Without those nodes, plain Newton iteration converged in 14 to 22 s from points found at codes
  one to three steps away, at the earlier codes (whose latches held other states), and at tt.
  The HBTs' thermal nodes and the channel's ladders can be left out as well (1650 nodes of
  2568). From the ff point the search went on to gmin stepping.
* At ss (105 °C) plain Newton iteration under KLU did not converge even from the point that
  Sparse 1.3 had found, with every node given to six digits as nodesets or as initial conditions.

``benches/lane_start.txt`` now stores the lane deck's operating point at tt, ss_cold and ff
(1650 nodes, three significant digits), and the lane bench first tries KLU from its corner's
column, then the four earlier attempts. ``make lane-start`` writes the table: at each corner it
searches from the stored column, then from tt's, then by the four attempts, and it stores only a
point that KLU found. It found tt from the DAC nodesets, ss_cold and ff from tt's column (19 s of
CPU at ss_cold), and ss from tt's column by true gmin stepping after 272 s (runs
``build/lane_start/CORNER``). Each lane then found its point from its own column at the first
try. At ss_cold (run ``build/c1/lane_ss_cold``) it made 0 errors in 264 bits with an eye of
260.06 mV and 0.664 UI, and the deck took 887 CPU seconds. At ss (run ``build/c1/lane_ss``) the
transient ran under KLU in 1026 CPU seconds, where the CI run of 0a971ad spent 330 on three failed
attempts and 1214 on the Sparse 1.3 transient, and the eye read 200.85 against 200.89 mV with
every other figure the same. Because the start tolerates codes a few steps away, the table needs
a new run only when a block changes its nets, and the bench prints how many stored nodes the deck
lacks.

Icarus spends 11 ms a cycle in the PRBS generator
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The logic bench took about 17 CPU minutes (1027 s in ``build/h5/ref2``, model snapshot at tt,
no corner), and almost all of it was Icarus, not the Python model or cocotb. A plain SystemVerilog
testbench that drives random data into ``rx_logic`` for 10000 cycles ran 112 s in ``vvp``, and
``prbs_gen`` alone took 15 ms a cycle (``build/h5/prof/pure``). Its ``always_comb`` loops over 159
stream bits, each a 31-bit slice of a 4929-bit constant, and Icarus warns that the process is
sensitive to all of ``stream``, so it runs again after its own update. Verilator runs the same
10000 cycles in 9 ms.

The bench now runs every case in Verilator (``--timing``, no other options) and the reset test
in Icarus as well, because only a four-state simulator can count unknown bits. Every case's
results in ``results.json``, the printed checks and the training plot are identical to those of
the Icarus bench (``build/h5/new3`` against ``build/h5/ref2``). The bench takes 127 s of CPU time,
of which the two Verilator builds take 35 to 38 s each.

Verilator sees no falling edge at time 0
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first Verilator run put every case one clk250 cycle later than Icarus, so the record of
``train_long`` held ``word`` one chunk late with clk125 inverted, and the trace times differed in
their last digits (``build/h5/prof/run3``, tt). Icarus starts ``clk250`` at X and reports the step
to 0 at time 0 as a falling edge, while Verilator starts it at 0. The bench now takes time 0 as the
first edge when ``clk250`` already reads 0, and Verilator also runs the reset test ahead of the
other cases, so that every case starts at the same simulated time and clk125 phase in both
simulators.

Verilator's C++ at -O0 costs more than it saves
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Compiling the Verilator model with ``-CFLAGS -O0`` cut a build from about 38 s to 28 s of CPU
time but made the cocotb run 0.4 ms a cycle slower (``build/h5/prof/ab_o0`` against
``build/h5/prof/ab_os``, 10521 cycles of ``train_long``, tt), which is about 40 s over the
bench's 102000 cycles. ``-O1`` saved nothing in the build. The build keeps Verilator's default ``-Os``.

A 4 ps step saves a tenth of the lane
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The lane at tt with a 4 ps step limit in place of 3 ps (run ``build/c1/lane4_tt``) took 657
instead of 730 CPU seconds for its deck (the CI run of 0a971ad), because the edges of the clock
and the data still set most steps. The eye read 270.86 mV and 0.725 UI against 272.30 mV and
0.728 UI, and every other figure was the same. The step stays at 3 ps: a deck that stops on an
HBT's self-heating node runs once more at 2 ps, and that rerun at one corner would cost more than
the 4 ps step saves at all five.

Flow run time
~~~~~~~~~~~~~

Each run below took ``rx_logic`` through the flow bench as sign-off runs it
(``signoff sim signoff/suweq.toml flow --out build/h6/flowN``), one run at a time on 8 cores shared
with other simulations. ORFS works in ``build/flow``, so the logs and reports of each run were
copied to ``build/h6/flowN/orfs``. The slack is the worst over both corners, setup at the slow
corner and hold at the fast one, read by the flow bench from the final report. Wall and CPU time
are those of the whole ``signoff sim`` command (``/usr/bin/time``, user plus system). The first row
is the flow that the runs started from, which is the committed flow without the antenna repair
margin (``build/h2/flow7``).

.. list-table::
   :header-rows: 1

   * - Run and change
     - Violations, first pass and final
     - Setup / hold slack (ns)
     - Wall time, CPU time (min)
   * - ``build/h2/flow7``: the starting flow, 3 threads
     - 2190, 0 after four more passes, then 6 antenna diodes on two nets and a second routing
     - +0.11 / +0.02
     - 26.3, 62.4
   * - ``build/h6/flow1``: every cell padded by one site in detailed placement, and nets longer
       than 200 µm buffered after the clock tree
     - 2177, 0 after four more passes, no antenna violation
     - +0.11 / +0.02
     - 17.7, 39.1
   * - ``build/h6/flow2``: as ``flow1``, with the global routing adjustment raised from 0.6 to 0.7
       on Metal2 and from 0.5 to 0.6 on Metal3 (the committed flow)
     - 2007, 0 after four more passes, no antenna violation
     - +0.06 / +0.03
     - 15.4, 32.6
   * - ``build/h6/flow3``: as ``flow2``, with 2 threads in place of 3
     - 2007, 0, the same final database as ``flow2``
     - +0.06 / +0.03
     - 18.6, 32.3

Every run met the three rows (0 violations, setup and hold slack at least 0).

In ``build/h2/flow7`` the detailed route took 46 of the 62 CPU-minutes and global routing 9. The
routers' pin access alone cost about 6 CPU-minutes (2 minutes of wall time on three threads) each
of the three times it ran, once in global routing and twice in detailed routing. With the cells
abutting, the pin access chooses the access points of neighbouring cells together, in 5995 groups
of about two cells. A padding of one site on each side (``CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1``)
leaves every cell in a group of its own (10981 groups) and brought each pin access down to 30 to
42 CPU-seconds (11 to 16 s of wall time). The first routing pass still left 2177 violations
against 2190, so those violations do not come from crowded pins of neighbouring cells.

The second detailed routing cost 12 CPU-minutes. After the first routing, the nets
``chunk_err[4]`` and ``chunk_err[7]`` broke the antenna rule and took six diodes. Both run from
the gearbox's ``chunk_err`` registers near the input pins (x of about 200 µm) to its ``word_err``
registers near the output pins (x of about 550 µm), and the global-route check had not flagged
them, even with a 50 % ratio margin (``build/h2/flow5``). ``flow/post_cts.tcl`` now buffers every
net longer than 200 µm before the timing repair (336 buffers in 273 nets, 2.3 % more cell area),
and no detailed route in the three runs since has broken the antenna rule. In the same runs the
reset recovery slack at the slow corner fell from 0.98 to 0.48 ns (0.43 ns in ``flow2``).

Raising the global routing adjustment on Metal2 and Metal3 moved about 6600 units of demand to
Metal4 and Metal5 (usage 14 % and 9 % of their supply, against 11 % and 5 %). The first pass left
2007 violations and the later passes cleared them faster, so the detailed route fell from 29.8 to
21.0 CPU-minutes, while global routing rose from 2.5 to 4.0. The worst setup path, the register
read from ``reg_address`` to ``reg_read_data``, lost 0.05 ns in this run and now has 0.06 ns of
slack at the slow corner, so little margin remains for a change in the logic.

After the PRBS register of its own, the held error count and the restart of the LMS flags, the
flow ran twice on two cores of a machine shared with other simulations: with 2 threads (run
``build/flow_check``, 23.9 minutes) and as sign-off runs it, 3 threads, on 4c9ba85 (run
``build/flow_signoff``, 21.3 minutes). Both left 0 violations, 0.07 ns of setup slack at the slow
corner on the register read from ``reg_address`` to ``reg_read_data`` and 0.01 ns of hold slack at
the fast corner from ``prbs.errors`` to ``reg_read_data``. The global-route estimate had read
-0.20 ns of setup slack on ``train.ones_x20``, a path that the change did not touch, and detailed
routing and extraction closed it.

The thread count does not change the CPU time. With 2 threads the flow wrote the same final
database as with 3 (same SHA-1) in 32.3 against 32.6 CPU-minutes, and took 3.2 minutes longer.
The flow therefore keeps 3 threads.

Of the 32.6 CPU-minutes, the detailed route takes 21 and global routing 4. The first three
routing passes take about 18 CPU-minutes. The violations of the first pass are mostly spacing and
shorts on Metal2, and they were not traced further. A sparser floorplan (lower
``CORE_UTILIZATION``) and a larger adjustment on Metal2 and Metal3 were not tried in those runs.
The setup slack of the register read would limit both.

The logic has changed since those runs, and on e5b1592 the committed flow took 16.3 CPU-minutes,
11.0 of them in the detailed route. The runs below started from it and were made in the same way
(``build/hf/flowN``, with the ORFS logs and reports of each in ``build/hf/flowN/orfs``), one at a
time while other simulations kept 4 to 10 of the 8 cores busy. From ``flow1`` on, every run also
leaves out the IR-drop analysis, the clock skew reports and the pictures of the final step.

.. list-table::
   :header-rows: 1

   * - Run and change
     - Violations, first pass and final
     - Setup / hold slack (ns)
     - Wall time, CPU time (min)
   * - ``build/hf/flow0``: the starting flow, core utilization 45 %, placement density 0.50
     - 2064, 0 after four more passes
     - +0.21 / +0.02
     - 7.9, 16.3
   * - ``build/hf/flow1``: utilization 35 %, density 0.40
     - 1909, 0 after three more passes
     - +0.02 / +0.02
     - 6.5, 14.1
   * - ``build/hf/flow2``: utilization 55 %, density 0.60
     - 2172, 0 after three more passes
     - +0.13 / +0.03
     - 8.0, 17.6
   * - ``build/hf/flow3``: utilization 40 %, density 0.45 (tried, not kept)
     - 2006, 0 after three more passes
     - +0.07 / +0.03
     - 7.1, 14.1
   * - ``build/hf/flow4``: as ``flow3``, with the global routing adjustment at 0.8 on Metal2 and
       0.7 on Metal3
     - 1725, 0 after four more passes
     - -0.10 / +0.03, setup missed
     - 6.4, 13.8
   * - ``build/hf/flow5``: as ``flow3``, with global placement not routability-driven
     - 2186, 0 after three more passes
     - +0.01 / +0.03
     - 7.7, 15.8
   * - ``build/hf/flow6``: as ``flow3``, with one site of padding in global placement as well
     - 1932, 0 after three more passes
     - +0.23 / -0.005 (printed as 0.00 and VIOLATED), hold missed
     - 8.1, 15.6
   * - ``build/hf/flow7``: ``flow3`` again, from the committed files
     - 2006, 0 after three more passes, the same final database as ``flow3``
     - +0.07 / +0.03
     - 6.6, 14.4
   * - ``build/hf/flow8``: as ``flow3``, without the repair after global routing
       (``SKIP_INCREMENTAL_REPAIR = 1``)
     - 2014, 0 after four more passes
     - +0.03 / +0.01
     - 6.0, 13.2
   * - ``build/hf/flow9``: ``flow3`` again, from commit d3771c4
     - 2006, 0 after three more passes, the same final database as ``flow3``
     - +0.07 / +0.03
     - 6.8, 15.0

The detailed router's first three passes rip up and reroute every tile of 7 by 7 GCells that holds
a violation, and only the later passes work on the violations alone. In every run the first pass
left 1700 to 2200 violations spread over the whole block, so the second and third passes cost
nearly as much as the first, and three full passes remain the floor of the detailed route. After
two passes of ``flow5``'s database (an extra route stopped there, ``build/hf/scratch2``), 128 of
the 238 violations left were Metal2 spacing between shapes of one net and 76 were Metal2 shorts.
No setting in the table moved the first-pass count by more than a sixth.

The sparser core saves time within the passes. The first pass took 247 CPU-seconds at 45 %, 189 at
40 % and 159 at 35 %, and the whole detailed route 661, 531 and 532. At 35 % the register read from
``reg_address`` to ``reg_read_data`` kept only 0.02 ns of setup slack at the slow corner, against
0.07 ns at 40 % and 0.21 ns at 45 %. The flow keeps 45 % and 0.50, because the CI run starts the
flow beside the tests, where its CPU time no longer sets the run's length, and the setup slack
of the register read is the row's thinnest margin. Taking more of Metal2 and Metal3 from the
global router cut the first pass to 1725 violations but cost the same path 0.17 ns. Global placement
without the routability mode saved 25 CPU-seconds in placement and lost 95 in routing. Padding in
global placement broke hold by less than 5 ps at the fast corner, on the register read from
``prbs.errors``. The flow bench took that report line, a negative slack that rounds to 0.00 and
prints without its sign, for a malformed line, and now reads it as a miss of 5 ps.

Without the repair after global routing, global routing took 55 CPU-seconds against 104, but the
register read kept 0.03 ns of setup slack and the output ``word[71]`` 0.01 ns of hold slack, one
step of the report's rounding. The flow keeps the repair.

The IR-drop analysis of ``VDD`` and ``VSS``, the clock skew reports and the pictures that ORFS draws
after the final report cost 10, 3 and 6 CPU-seconds. They were timed by running the final report
step alone on the database of ``flow0`` (``build/hf/scratch``), which took 37 CPU-seconds with them
and 18 without. Nothing in the project reads them. ``flow/post_report.tcl`` ends OpenROAD once the
report is written, before the pictures. The final GDS is still merged, so ``make flow-png`` draws
the block as before. The metal fill is off in ORFS by default (``USE_FILL``), so its step only
copies the database, and the filler cells take 1 CPU-second.

With the sparser core and the shorter final step, the flow takes 14 to 15 CPU-minutes against
16.3, and the detailed route 8.9 to 9.7 against 11.0. ``flow7`` and ``flow9`` wrote the same final
database as ``flow3`` (same SHA-1) in 14.4 and 15.0 against 14.1 CPU-minutes, which shows the
spread that the load of the machine adds. The hold slack at the fast corner (0.02 to 0.03 ns in the
runs that met it) and the setup slack of the register read stay small, and a change of the logic or
the floorplan can move the latter by 0.1 ns either way.


Device ratings in every state
-----------------------------

The notes below come from the redesign of the equaliser's output level, the slicer summer, the
``vtt`` replica and the clock path for the device-ratings row, and from the benches that check
them. Figures from the ``op`` bench come from the whole lane with the extracted ``rx_term`` and
``ctle``. Figures marked "front-end deck" come from a scratch deck outside the project of the pads,
termination, equaliser and both DFE halves with their clocks held and every DAC code at 0 (the
schematic blocks), driven from the 800 mVppd transmitter at boost code 15.

Why the equaliser and the summer share one budget
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With 800 mVppd straight into the pads at boost code 15, the equaliser steers its tails fully, and
its collectors swing between about vcc - 1.1 V and vcc - 0.1 V. The equaliser pair's VCE then
peaks at the high collector over its own lowest emitter, and the summer pair's at the idle summer
collector (near vcc) over the emitter of its off side, which sits one VBE below the low equaliser
output less the drop of the summer's degeneration (0.6 V at full steering). Lowering the
equaliser's load drop helps the summer and hurts the equaliser pair by the same amount, so the
sum of the two peaks is fixed by vcc, one VBE, the summer's degeneration and the equaliser's
emitter level. With the old sizes that sum was 3.41 V at ss_cold (front-end deck), against
3.2 V for two devices at 1.6 V. The equaliser's emitter level, set by ``vtt``, is the free term,
and ``vtt`` must rise with vcc because the collectors do. The lv tails under both pairs then need
their own drop, because their drains follow the emitters.

Attempts
~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Change (cumulative)
     - Where and what it gave
   * - Equaliser load 196 to 138 ohm (rppd l 1.25 to 0.8 um), 700 ohm between each summer emitter
       and its tail
     - ``op`` bench: the long channel's own state met at ss_cold (+44.2 and +132.9 mV) and at ff
       and -20 C (+20.1 mV). With the pads straight from the transmitter the equaliser pair reached
       1.768 V at ss_cold and 1.875 V at ff and -20 C, and the summer pair 1.646 V at ss_cold
   * - ``vtt`` at 0.42 vcc + 0.58 VBE (replica ratio 1.45)
     - front-end deck: equaliser pair 1.600 V at ff and -20 C, summer pair 1.636 V at ss_cold,
       summer tail 1.356 V at ff and 105 C
   * - Equaliser load 113 ohm (l 0.6 um), ``vtt`` ratio 1.6, summer emitter resistors 1.1 kohm
     - front-end deck: equaliser pair 1.572, 1.499 and 1.520 V (ff -20 C, ff 105 C, ss_cold), summer
       pair at most 1.533 V, tails at most 1.204 V. ``op`` bench: the active inductor's tail at
       1.434 V at ff and 105 C, and the equaliser's code-0 peaking 3.74 dB at ss
   * - Inductor emitter resistors 590 ohm to 1.8 kohm (rppd l 2 to 6.7 um)
     - ``op`` bench with the pads straight from the transmitter: +20.0 mV at ff and -20 C (converter
       output stage, unchanged), +43.9 mV at ss_cold and -20 C (DAC dump cascode), +132.9 mV at
       ss_cold and 105 C; code-0 peaking 2.65 dB at ss (schematic)

The design now holds all four changes. The load of 113 ohm lowers the equaliser's gain to 0.58 of
the old one at every frequency, and it moves the output pole from about 5.4 to 9.4 GHz, which
raised the peaking at every code. The longer emitter resistors of the active inductor weaken its
rise, which brings the code-0 peaking back under 3 dB. The ``vtt`` replica now takes 1.55 kohm from
vcc (rppd l 13 to 5.75 um) with the same 2.5 kohm below its diode, which puts ``vtt`` at 1.76 V at
ss_cold and 1.93 V at ff and -20 C.

False operating point of the op bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the new replica, the ``op`` bench's deck at ss_cold and -20 C failed gmin stepping, and
source stepping ended on a point with ``vtt`` at 0.39 V, the replica off and the pads at 0.36 V.
The transient then ran from there and read a VCE of 2.35 V on the equaliser pair. The same deck at
105 C found ``vtt`` at 1.73 V. The deck now sets a nodeset of 1.8 V on ``vtt``, which is within
0.1 V of its level at every corner.

Code-0 peaking with the lower load
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The 113 ohm load moves the equaliser's output pole from about 5.4 to 9.4 GHz, so the peaking at
8 GHz rose at every code: with the old inductor emitter resistors the code-0 peaking read 3.74 dB
at ss (``ctle`` bench, extracted), against the 3 dB limit. The 1.8 kohm emitter resistors of the
active inductor took 1.1 dB off in the schematic (2.65 dB), but the extracted cell still read
3.27 dB at ss and 3.18 dB at ss_cold. Shorter inductor gate resistors (rhigh l 2 to 1 and 0.6 um)
moved it only to 3.23 and 3.20 dB. A smaller emitter degeneration raises the low-frequency gain more
than the gain at 8 GHz, and it brought the extracted cell to 2.69 dB (320 ohm) and 2.29 dB
(294 ohm) at ss, with 13.49 and 12.90 dB at code 15. The design takes 307 ohm (rppd l 2.1 um),
which gives 2.49 dB and 13.20 dB at ss and 2.43 dB and 14.65 dB at ss_cold (extracted). The return
loss at ss is 11.98 dB (12.30 dB before).

States of the op bench
~~~~~~~~~~~~~~~~~~~~~~

The ``op`` bench runs three states at both temperature ends of every corner, each with the even
half at DAC code 0 and the odd half at full scale: the pads straight from the 800 mVppd transmitter
at boost code 15, the long channel at its mode's code (15), and the short channel at code 15. The
short channel's code is the one of largest peak output at the equaliser over all 16 codes, from
``make op-sweep`` (short channel, termination and equaliser with the slicer bases as a 50 fF load,
schematic, tt): the peak differential output rises with every code, from 712.3 mV at code 0 to
994.3 mV at code 15. Those figures came from a transmitter that ran away after its last
edge, and the sweep with the fixed transmitter gives 163.4 to 660.9 mV (see `Mode table on the
present equaliser`_). The sweep first ran with both DFE halves on the equaliser, which took about
six minutes a code on the shared machine, so it now loads the outputs with the slicer bases alone.
The bench prints the worst device of each state, and the row takes the least of the three.

Slicer DAC bench at ff
~~~~~~~~~~~~~~~~~~~~~~

With the new summer and the 0.25 V clock levels, ``make lane-start`` stopped at ff in the model's
slicer DAC bench (``benches/char/slicer_dac.sp``): gmin and source stepping failed with a singular
matrix in a held latch. As in the DAC linearity deck, the held latch is bistable, so the bench now
holds both clock bases at ground and reads the summer outputs with the latches off. The failed
deck then gave an LSB of 2.640 mV and a summer gain of 0.886 at ff.

Follower sinks above the sg13_lv rating at 105 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The op bench at ff (schematic, run ``build/s15clk/op_ff_base``) put the follower sinks of
``clk_buf`` and ``cml_div2`` over the 1.32 V sg13_lv rating at 105 C: ``xck.xmdp`` 1.384 V,
``xck.xmep`` 1.358 V, ``xdiv2.xmip`` 1.366 V and ``xdiv4.xmqp`` 1.362 V, all about 0.1 V higher
than at -20 C. Their series rppd had been sized at -20 C, but a follower emitter sits highest at
105 C, where VBE is smallest. The sinks also draw 10 to 20 % more than their nominal mirror
current at that VDS (1.45 mA for the 1.25 mA sinks of ``clk_buf``, 0.84 mA for the 0.75 mA sinks of
the dividers). Every series rppd is now sized at ff and 105 C from those currents:

============================  ===========  ==========  ====================  ====================
Sink                          Old rppd     New rppd    Max VDS, ff, 105 C    Min VDS, ss_cold
============================  ===========  ==========  ====================  ====================
``clk_buf`` half clocks       1u x 1.14u   1u x 1.7u   1.358 -> 1.189 V      0.556 -> 0.488 V
``clk_buf`` divider clock     1u x 7.6u    1u x 10.8u  1.384 -> 1.195 V      0.577 -> 0.492 V
``cml_div2`` (fu = 3)         1u x 2.22u   1u x 3.18u  1.366 -> 1.193 V      0.603 -> 0.443 V
============================  ===========  ==========  ====================  ====================

The maximum is the largest VDS over the op bench's transient at ff and 105 C (runs
``build/s15clk/op_ff_base`` and ``build/s15clk/op_ff_2``), and the minimum the least VDS over its
transient at ss_cold and -20 C (runs ``build/s15clk/op_sscold_base`` and
``build/s15clk/op_sscold_2``, at -20 C only), against the 0.35 V that the w = 4 um, l = 0.5 um
mirror needs. Both were read from the waveforms that the op bench saves. Part of the low end came
back from the smaller clock swing below. The select follower (1.171 V and 0.409 V) and the converter
pull-downs of ``cml2cmos`` (1.142 V and 0.597 V) already had room at both ends and are unchanged.
Drops alone cover both ends, so no VBE replica was built.

Latch tails at the clock crossing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At the clock crossing both transistors of a latch's clock pair carry half the tail current, and
the tail sits half the clock swing and one VBE below the clock's high level. With the 0.35 V clock
of ``clk_buf`` (175 ohm at 2 mA) and Nx = 1 clock pairs, the slicer and hold-latch tails fell to
0.322 V at ss_cold in the op bench (run ``build/s15clk/op_sscold_base``), and to 0.316 V at the
crossings of the measured decisions in the ``dfe`` bench with its old 0.3 V clock from 2 mA
followers (schematic, direct ngspice run of the bench deck). Both are under the 0.35 V that the
mirror needs.

The ``clk_buf`` loads are now 125 ohm at wcs (rppd 2u x 0.75u), a 0.25 V swing at 2 mA, which
raises the crossing by 50 mV. The clock pair of every latch with ``units`` = 8 (slicer, hold
latch, divider) is now Nx = 2, which has 34 mV less VBE at 1 mA and half the emitter resistance,
so it still switches fully on the smaller swing. The latches of 1 mA and below keep Nx = 1. The
``dfe`` bench now prints the tails at the crossings of its measured decisions, and its clock has
the 0.25 V swing and the 1.25 mA followers of ``clk_buf``. Its source starts 3.5 ps earlier, so
that the latch inputs still come 26.3 ps ahead of the clock crossing at the pins at ss_cold (26.4 ps
before):

=========  ===============  ==============  =============  ==================
Corner     Slicer tail      Hold tail       Mux tail       Loop delay
=========  ===============  ==============  =============  ==================
tt         629.0 mV         629.2 mV        617.4 mV       17.49 ps (19.19)
ss         604.0 mV         604.6 mV        569.2 mV       24.76 ps (26.68)
ss_cold    403.4 mV         403.6 mV        396.3 mV       19.78 ps (20.90)
ff         703.6 mV         703.8 mV        713.8 mV       13.72 ps (14.64)
=========  ===============  ==============  =============  ==================

The figures come from runs ``build/s15clk/dfe_tt_2``, ``dfe_ss_2``, ``dfe_ss_cold_2`` and
``dfe_ff_2`` (schematic), where every measured decision was right. The loop delays in parentheses
are those of the old blocks and bench in the results table, and at ss_cold also of run
``build/s15clk/dfe_sscold_base``, where the tails were 316.0, 316.2 and 398.4 mV. In the lane's op
bench at ss_cold the slicer and hold tails are 0.401 V at the operating point and at least 0.390 V
over the transient (run ``build/s15clk/op_sscold_2``).

The dividers were run on their own behind ``clk_buf``, with the demultiplexers and the clock
converter on their outputs and the lane's clock source (direct ngspice runs, final sizes). They
divide at ss, ss_cold and ff, with periods of 250 and 500 ps after start-up. The lane at ss_cold
(run ``build/s15clk/lane_sscold``, schematic) found its operating point under KLU from the stored
start and made 0 errors in 264 bits, with 263 mux decisions checked and none wrong, an eye of
256.4 mV and 0.668 UI (260.06 mV and 0.664 UI before) and 15.95 pJ/bit. Its transient took
902 CPU seconds.

Slicer setup with the new clock
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The isolated-bit case of `Slicer setup at the eye limit`_ was run again at ss: the ``dfe`` bench
with the serial pattern 000100001000100001000100, codes -19 and +13 on the h1 slicers (thresholds
-49.9 and +34.1 mV), 25 mV of overdrive and the bits centred on the clock edge, shifted earlier or
later. The critical decision is the zero after an isolated one, whose large swing crosses the
-50 mV threshold late. The advance is that crossing's time before the clock crossing at the pins,
and the first checked edge is left out of the old blocks' count, where it failed at every shift
from the bench's start-up:

==========================  ==================================  ===============
Blocks and bench clock      Advance of the critical crossing    Wrong decisions
==========================  ==================================  ===============
old, 0.3 V from 2 mA        13.6 ps (centred)                   7
old, 0.3 V from 2 mA        17.6 ps                             0
old, 0.3 V from 2 mA        21.5 ps                             0
new, 0.25 V from 1.25 mA    14.4 ps (centred)                   0
new, 0.25 V from 1.25 mA    10.3 ps                             0
new, 0.25 V from 1.25 mA    6.1 ps                              14
==========================  ==================================  ===============

These are schematic runs of variants of the bench deck outside ``signoff`` (folders
``build/s15clk/ex/setup_*``). The old blocks needed between 13.6 and 17.6 ps of settled input,
in line with the 16 to 20 ps noted before. With the Nx = 2 clock pair on the 0.25 V clock the
latch resolves the centred isolated bit and needs between 6.1 and 10.3 ps. At ss_cold the same
codes give thresholds of -56.2 and +38.4 mV, and the centred case was decided right with the old
and the new blocks (leads 13.1 and 12.9 ps). The eye rows of the lane remain the test of the
sampling phase.

DAC linearity deck in one sweep
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The linearity deck now steps all 256 codes in one DC sweep of a code index instead of one fresh
operating point a code. B-sources set the eight code bits from the index and ramp each bit
linearly to its next value between two whole indices, so every sweep point starts from its
neighbour. The sweep runs in sixteen steps a code, and only the whole indices are kept. A second
sweep of the input at code 0 gives the summer gain. ``suweq/dac.py`` decodes the bit levels of
every kept point back to its code, refers the summer output to the input with that gain, and
prints the endpoint LSB, the worst DNL and monotonicity. The thresholds of every code go to
``dac_thresholds.csv`` in the run folder. Every figure below is a schematic run of
``signoff sim benches/dac.toml dac_linearity`` with ngspice 45, the crossed corners through a
configuration that adds the corners of ``benches/crossed.toml``.

Operating point fails at ff (schematic)
   In the per-code deck at ff (run ``build/s15dac/orig_ff``) every operating point, the first one
   too, failed plain Newton and both gmin steppings and needed source stepping. Code -76 needed the
   transient operating point and code -74 failed it ("timestep too small" in ``xs.xq1``), with every
   node at NaN. The run took 11.8 CPU-minutes. Two causes were found. The held latch is
   bistable and symmetric, because its track pair is off and no code reaches it, so source
   stepping follows its metastable branch (qp equal to qn in every converged point) across the
   point where the hold loop gain passes 1. Without the latch (diagnostic copy of the cells), the
   summer and the DAC at ff converged by plain Newton in 0.4 s at codes 0 and -74, given the
   nodesets on the DAC cascode emitters. Without those nodesets the operating point failed with
   or without the latch. The deck now holds both clock bases of the latch at ground, so the latch
   carries no current and has one solution, while its track pair stays off as in hold. At ff the
   summer outputs of the held latch and of the latch turned off differed by at most 1.8 uV over all
   codes, and the sweep took 19 s instead of 122 s.

Sweep points that fail from their neighbour (schematic, every corner)
   A sweep point where a code bit falls often fails Newton from its neighbour, and ngspice then
   solves that point afresh (gmin stepping from zero). This happened at 5 (tt), 12 (ff), 13
   (ff_rc_wcs), 40 (ff_hot), 76 (ss_rc_bcs), 91 (ss) and 133 (ss_cold) of the 4081 points of the
   final sweep. At ff_rc_wcs both gmin steppings fail at such a point and source stepping solves
   it, about 10 s each, so that corner takes 3.2 CPU-minutes. It did not depend on
   the step in a simple way (at tt, 129 fresh points with eight steps a code, 5 with sixteen and 33
   with thirty-two), and ``itl2=500``, ``rshunt``, ``gmin``, ``reltol``, ``pivrel`` and
   ``nodedamping`` left it unchanged. KLU failed with singular matrices. At tt, ideal tail currents
   in place of the summer's mirror transistors, or HBTs without self-heating, removed the fresh
   points of one falling bit, but at ss_cold neither did, and a sweep of 1/256 of a code a step
   over a smooth path still had two. The cause is not isolated. The fresh points converge at
   every corner that ran, and ``.option noopiter`` sends them straight to gmin stepping, because
   their plain Newton start failed in every run without it. Without gmin stepping
   (``gminsteps=0``) a range of eight codes at ff_rc_wcs took 2.1 s instead of 9.2 s, but the
   whole sweep at ss_cold passed 10 minutes and was stopped, so the option stays at its default.

Schematic runs of the final deck, one corner at a time (runs ``build/s15dac/v3_<corner>`` and
``build/s15dac/x3_<corner>``). CPU time is that of the whole ``signoff sim`` command.

==========  =========  ==========  =========  ==================  =========
corner      LSB (mV)   worst DNL   monotonic  full scale (mV)     CPU (s)
            endpoint   (LSB)                  (-128 / +127)
==========  =========  ==========  =========  ==================  =========
tt          2.678      0.0107      yes        -342.8 / +340.1     26
ss          2.586      0.0553      yes        -331.1 / +328.4     83
ss_cold     2.907      0.0283      yes        -372.1 / +369.2     86
ff          2.621      0.0074      yes        -335.6 / +332.9     56
ff_hot      2.378      0.0142      yes        -304.4 / +301.9     54
ff_rc_wcs   3.077      0.0073      yes        -393.9 / +390.8     190
ss_rc_bcs   2.225      0.0551      yes        -284.8 / +282.5     88
==========  =========  ==========  =========  ==================  =========

The worst step is the one from code -1 to code 0 at every corner. The tt and ff runs were repeated
with the later ``cml_latch`` (Nx = 2 clock pair) and gave the same figures (runs
``build/s15dac/m4_tt`` and ``build/s15dac/m4_ff``), as the deck keeps the latch off.

Slicer offset ramp bench
~~~~~~~~~~~~~~~~~~~~~~~~

``benches/offset_ramp.sp`` holds the circuit of the long offset search (calibration short on,
``ctle``, ``clk_buf``, six slicers with ``slicer_dac``) and finds each flip with two interleaved
ramps of the slicer's own test input, one rising from below and one falling from above, a step
each every second decision. The rising ramp ends at its first 1, which follows a 1, and the
falling ramp at its first 0, which follows a 0, so their mean cancels the latch's memory of its
last decision and the ones density stays at one half. A DC sweep gives each summer's gain, static
null and DAC step (code 0 and +16). The first pass runs at code 0 from the static null with 2 mV
steps, later passes run at the code that the trim rule of ``rtl/rx_train.sv`` picks (the highest
code whose flip lies below the zero input) with 0.5 mV steps, each from its own operating point.
Every run below is a schematic simulation in ngspice 45 (extracted ``rx_term`` and ``ctle``) of
the blocks before the equaliser, summer and clock changes of this section, in a copy of the tree
(run folders ``build/s15off/<run>`` of that copy).

Run time
   A plain transient of this circuit took 28 s per simulated ns with the PWL clock of the long
   search (run ``build/s15off/speed1``). The PWL's corners are breakpoints, 16 a period. A clock
   written as a function of time with the same sine-arc edges cut it to about 10 s per ns at a
   3 to 5 ps step limit. A step limit of 8 ps or more stopped the solver (timestep too small in a
   ``ctle`` or ``rx_term`` HBT), and so did 5 ps with ``reltol=2e-3``. Each stop and resume costs
   about 0.3 s, each operating point 4.6 s, and a DC sweep point with a new DAC code about 5 s
   (6 points took 31 s), so the DAC steps come from one sweep with one code change.

   The bench does not meet its aim of 1 CPU-minute a sample. The ten tt samples took 60.4
   CPU-minutes (run ``build/s15off/tt10e``, 3.2 to 8.7 minutes a sample, 3 runs at a time). A pass
   needs 23 to 46 periods instead of the 10 to 15 that were planned, because the flips lie 5 to
   20 mV from where the static null and the DAC steps put them, and most samples need four
   transients, each with its own operating point.

Results of the ramp bench
   Six of the ten tt samples completed (run ``build/s15off/tt10e``), with a worst residual of
   1.80 to 5.22 mV a sample (5.22 mV worst), an untrimmed offset of 21.9 to 39.8 mV and a
   hysteresis of 2 to 4 mV at code 0 (2 mV steps) and 1.0 to 2.5 mV at the trim code (0.5 mV
   steps). Sample 3 found no settled code in four passes, samples 7 and 8 failed the operating
   point of a later pass, and sample 4 stopped at the start of a pass (timestep too small at
   ``vsn``). At ss both samples completed with 2.67 and 5.40 mV (run ``build/s15off/ss2``), at
   ss_cold sample 2 gave 2.18 mV and sample 1 ended a pass without a flip after 48 periods (run
   ``build/s15off/ss_cold2``), and at ff sample 2 stopped with timestep too small in ``xterm.xqr``
   at 4.4 ns and sample 1 reached the bench's 10-minute time-out in its fourth pass after an
   operating point with too many iterations (run ``build/s15off/ff2``). Residuals above one DAC
   step (about 2.7 mV) come from codes measured in different passes, whose flips differ by the
   thermal start described below, so these figures are not trusted as the residual of the trim.

Operating point failures
   In ``tt`` sample 1 (run ``build/s15off/tt10b``) the operating point of a later pass failed with
   every DAC node at NaN (timestep too small at the initial time point in ``xterm.xqr``) at the
   codes of that pass, the same kind of failure as the per-code operating points of the DAC
   linearity bench. The bench fails such a sample (the transient stopped before its end). In
   ``tt`` samples 2 and 4 (run ``build/s15off/tt10``, 4 ps step limit) a transient stopped with
   timestep too small in ``xterm.xqr`` at 1.9 and 3.4 ns. A 3 ps limit did not remove these
   stops (tt sample 4 of run ``build/s15off/tt10e``, ff sample 2 of run ``build/s15off/ff2``).

Slicer decision memory is latch self-heating
   The memory comes from self-heating of the latch HBTs (``cml_latch``, Nx=1, rth 11 kK/W and
   cth 0.43 pF, a time constant of 4.7 ns). With no mismatch at tt and a coarse-then-fine ramp,
   two passes at code 0 read their flip at -4.0 mV and +4.0 mV (hysteresis 1 to 2 mV within each
   pass), set by whether the first few decisions of the pass were ones or zeros (run
   ``build/s15off/dbg7``). The same deck with ``selft=1e-3`` on the six HBTs of every latch read
   +0.5 and -0.5 mV for the two flips (trip 0.0 mV, hysteresis 1 mV) in both passes, against a
   static null of the summer of -0.004 mV (run ``build/s15off/selft``, a copy of the kit's cells). The operating point with the clock at its mean leaves each latch decided, and one
   transistor of the hold pair 7.8 K hotter than the other (7.94 K against 0.11 K, tt, no
   mismatch). Equal nodesets on both latch outputs give a balanced operating point at tt without
   mismatch (4.63 K on both), but in mismatch samples the operating point then failed gmin and
   source stepping and ran for minutes in its transient start (tt samples 1 and 2, run
   ``build/s15off/tt10d``), so the bench does not use them. Its passes therefore start with the
   imprint of the decided operating point, which decays with the 4.7 ns time constant and is
   larger than a pass (about 2 to 4 ns). A fix in the bench needs a balanced start that converges
   in every sample, or a warm-up of several time constants with alternating decisions, which the
   long search does in part (6 ns). In the circuit, the same memory lets a latch that sits near its
   flip at one code hold whichever decision it started with, so the trim can land anywhere in a
   band as wide as the thermal hysteresis.

Offset bench for CI
~~~~~~~~~~~~~~~~~~~

The row needs ten mismatch samples at every corner in CI, at most 10 CPU-minutes a corner. Three
benches were tried, and none is in CI yet:

.. list-table::
   :header-rows: 1

   * - Bench
     - Outcome
   * - Two-way ramps of each slicer's input in one transient a pass, codes by the trim rule of
       ``rtl/rx_train.sv`` (``benches/offset_ramp.sp``, ``make offset-ramp``)
     - 3 to 9 CPU-minutes a sample, 6 of 10 tt samples complete, 2 of 2 at ss, 1 of 2 at ss_cold,
       0 of 2 at ff (see `Slicer offset ramp bench`_)
   * - Static trip point with the latches tracking: one DC sweep of the input at code 0 and one of
       the code at 1 mV either side of zero input, the clocks rising from ground over the first
       points of the same sweep
     - The operating point of tt seed 1 failed gmin and source stepping, with the latches tracking
       and with the clocks, input and code set by B sources from one swept source. The same
       circuit converged without mismatch, and with mismatch when the latches were off and every
       source a plain voltage source.
   * - Static trip point with the latches off (summer output), sweeps starting at code 0
     - The input sweep at code 0 converged in tt seed 1, and the next sweep's first operating
       point at 1 mV of input failed. The deck also leaves out the latch's own offset.

A fourth bench, the static offset bench below, runs in CI.

Op bench in the first CI run with three states
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the CI run of 8ae3e24, stopped after 45 minutes, the ``op`` bench's operating point failed at
ss and ss_cold at -20 C under KLU and then Sparse 1.3 (gmin and source stepping, then the
transient operating point, timestep too small in the ``vtt`` replica ``xterm.xqr``), while the
lanes at the same corners found theirs from the stored start. The same deck had converged at
ss_cold and -20 C in a copy of the tree with the old clock path and the 358 ohm degeneration
(+43.9 mV in all three states). Where the bench ran, every state met the row: +20.0 mV at ff
and -20 C (the converter output stage), +39.7 and +85.0 mV at tt (-20 and 105 C, the DAC dump
cascode and the converter output stage), +132.9 mV at ss_cold and 105 C, and +14.4 mV at ff and
105 C with the pads and the long channel (a DAC keeper). The short state takes 560 to 760
CPU-seconds a run against about 200 for the pads, and at ff and 105 C it stood at 5 % after
12 minutes. The row is back on the pending list until the bench starts from the stored lane
point, as the lane does. A failed transient of a state no longer runs again under Sparse 1.3
unless its operating point failed, so a run that runs out of time ends there.

Op bench from the stored start and the pads state
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``op`` bench now starts each point from the stored lane start of the corner of the
specification whose process, passives, supplies and temperature are those of the point: ss_cold
for ss and ss_cold at -20 C, ss for both at 105 C and ff at -20 C. The slicer DACs' nodes are left out of that start, because they
follow the codes that the lane trained and the bench ties the odd half at full scale. With them,
the ss start failed its operating point at ss and 105 C, and without them KLU converged from it by
plain Newton iteration. tt at both ends and ff at 105 C start from the ``vtt`` nodeset as before,
because the 27 C tt start failed at 105 C after 160 CPU-seconds. The two channel states start from
the pads state's operating point, since the channel is AC-coupled and all three states run boost
code 15. Each failed try keeps its log as ``op_STATE_failedN.log``.

Working-tree runs (``signoff sim signoff/suweq.toml op``, extracted ``rx_term`` and ``ctle``) found
every operating point at the first try: ss_cold at -20 C from its stored start (+44.1 mV in the
pads state, the DAC dump cascode), ss at 105 C from its stored start (+132.9 mV), and the long
state at tt, ss and ff at 105 C from the pads state (+85.0, +132.9 and +14.4 mV).

A lighter lane for the channel states was tried first and dropped:

.. list-table::
   :header-rows: 1

   * - Channel-state lane
     - Outcome
   * - Front end, clock buffer and the two DFE halves alone
     - The operating point converged at ss_cold and -20 C, and the first time step failed in the
       odd half's mux (``xodd.xmx.xqa2``), with the stored start and with the ``vtt`` nodeset.
   * - The lane without its eleven converters
     - ss_cold at -20 C ran in 149 and 264 CPU-seconds (long and short) against about 300 and 600
       for the whole lane, but the operating point failed at tt and at ss at 105 C from the pads
       state's point and from the ``vtt`` nodeset under KLU, and the short state at ff and 105 C
       stopped with "timestep too small".

The channel states therefore run the whole lane, so every device is checked in every state.

Mode table on the present equaliser
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make modes`` first completed tt and stopped at ss, where the short-channel VBC deck
(``vbc_short``) ended with "timestep too small" in 10 of its 16 transients, each within 30 ps of
the run's end, in the extracted equaliser's ``xctle.x148``. At tt the same deck read 824 to 827 mV
of forward VBC at every short-channel code, at its last time point, where ``padn`` had climbed to
3.76 V and ``vtt`` had fallen from 1.85 to 1.44 V. The ``op`` bench's short state on the whole
lane showed no such drift.

The cause was the bench transmitter. Its sources are behavioural ``pwl(time, ...)`` sources (see
`Lane bench run time`_), and the pwl function of a B source carries its last segment on
past its last point, where a V source holds its last value. The transmitter's last point is the
end of its last edge, so after the 48th bit (2.93 ns) the source went on at the edge's slope of
40 V/ns, and the line inputs ``txp`` and ``txn`` stood at -26.7 and +26.7 V when the run ended.
The channel delays this by 1.04 ns, so the pads left the pattern in the last 0.3 ns of the run, the ESD
diodes clamped ``padn`` near 3.76 V, and the clamp current pulled ``vtt`` down. The lane, ``op``
and ``errpath`` decks send bits past their stop time and the clock runs one period past it, so
their sources never reach the last point. The sweep deck of ``make op-sweep`` stops 2 UI after its
48th bit, as the VBC deck does, and has the same fault.

``pwl_source`` now adds a flat point 1 ns after the last one, so every behavioural source holds
its last level. A known-answer test runs the transmitter in ngspice past its last edge. Code 1 of
the VBC deck at tt, run alone with the old and the new source (schematic blocks with extracted
``rx_term`` and ``ctle``), gives 824 mV of forward VBC with the old one and -14 mV with the new
one, and ``padn`` then stays between 1.66 and 2.04 V to the end.

With the transmitter fixed, ss still stopped, now early in some codes (at 0.11 ns in code 4 and
0.97 ns in code 2). The log shows "The temperature limiting function received NaN" and then
"timestep too small" in the even half's held latch (``xeven.xsp.xl.xq5``), which is the
self-heating failure that the lane meets at long steps and 105 C. Each code of the VBC deck now
prints the end of its transient. A code that ends early runs again at the lane's 2 ps fallback
step in a second deck (``vbc_short_fine``), and a code that ends early there too fails the
bench.

``make modes`` then completed all four corners (runs ``build/modes/{tt,ss,ss_cold,ff}``, the
model on schematic blocks with extracted ``rx_term`` and ``ctle``). tt and ss_cold ran before the
VBC deck printed its end times, and neither log holds a stopped transient. At ss codes 2 and 4
stopped at 4 ps and completed at 2 ps. The long mode keeps code 15, with a worst-corner half-eye
margin of 57.6 mV at ss and h1 of -22.5 to -0.7 mV. The short mode moves from code 1 to code 3,
with a worst-corner margin of 181.2 mV at ff and h1 of -76.4 to -56.8 mV. Code 4 and above
would give more margin, but dLev + \|h1\| reaches 128 codes at code 4 (ss_cold), past the
117 that leave room for the trim. The forward VBC stays within the 300 mV rule up to code 11 and
is 129 mV at code 3 (ss_cold). The page "Boost modes" holds every code.

``make op-sweep`` was run again with the fixed source (schematic, tt, run
``build/signoff/op_sweep.sim.op_sweep``). The peak differential output at the equaliser rises
with every code that completed, from 163.4 mV at code 0 to 660.9 mV at code 15, so code 15 stays
the short state's widest code. Code 3 stopped at 35 ps with "timestep too small" at the boost
source ``vb0``, so that run failed, and its cause is not yet found.

Static offset bench
~~~~~~~~~~~~~~~~~~~

The ``offset`` bench of CI (``suweq/offset.py``, a command bench) finds each slicer's trip point
from operating points and DC sweeps, with no transient. It holds the training state of the long
search: the quiet far end behind the calibration short of ``rx_term``, ``ctle`` at boost code 0
(the logic holds the boost at its lowest code while it trims), six slicers with their
``slicer_dac`` and ``bias``. Each half gets its own ``clk_buf``, held in one phase by a DC current
across its terminated input pins (150 mV differential). One buffer gives the two halves opposite
phases, so with two buffers all six latches track or hold together. Every run below is a schematic
simulation in ngspice 45 with the kit's models and extracted ``rx_term`` and ``ctle``, made in a
copy of the tree (run folders ``build/ofs/<run>`` of that copy).

A sample runs these decks, all with the same circuit, so that they draw the same mismatch (the
bench now runs them as analyses of one session, see `Offset bench in one ngspice session`_):

#. One DC sweep along a path of driven sources. With the latches tracking, the slicer input is
   swept over ±100 mV at code 0 in 2.5 mV steps. The latch outputs are then forced through a
   0.1 S conductance, the clocks flipped to hold, and the forced difference swept over ±60 mV in
   2 mV steps. A holding latch draws no current at its metastable point, and the untrimmed trip
   is the input at which the tracking output passes that point.
#. The trim search of ``rtl/rx_train.sv``, one deck and one operating point a trial, all six
   slicers in step at their own codes (eight trials, then the quiet checks 4 codes either side).
   A trial decides 1 where the tracking output at zero input lies above the metastable point.
   Without noise the search for density 3/4 and the one for 1/4 make the same trials. The rule is
   then applied in full to the recorded trials (both searches, their mean rounded up, the range
   and quiet checks), and a code that it asks for and no trial ran fails the sample.

The residual is the trip at the trim code, taken from that trial's output and the latch's gain at
its untrimmed trip, which is the same output level. In the tt samples 1, 2, 4 and 5 of run
``build/ofs/tt10a`` a 0.25 mV input sweep at the trim code gave the same trip within 3 µV on all 24
slicers. The figures are the worst of six, ``untrimmed_mv`` of the trips at code 0 and
``residual_mv`` of the trips at the trim codes. A failed operating point, a trip or metastable
point outside its sweep, a trial that prints no output or runs at another code, and a range or
quiet fault of the rule end the sample with a non-zero exit.

Each deck starts from a stored nominal start (``benches/offset_start.txt``, the operating point at
the start of the path at each corner without mismatch, made by ``make offset-start``), under KLU
with 1 Gohm from every node to ground. A deck whose operating point fails runs once more with
100 pS of gmin across every junction as well.

What the static bench leaves out
   The bench has no clock edge, so kickback, clock feedthrough, the regeneration while both latch
   pairs conduct and the decision memory from latch self-heating (1 to 6 mV of hysteresis in the
   ramp bench, pending as ``slicer_decision_memory``) are not in its figures. The transient benches
   read a systematic offset of -0.75 to +3.9 mV without mismatch, where this bench reads 0.001 mV
   (run ``build/ofs/nom_tt``, which ran before the gmin fallback). The trim in the circuit removes
   a systematic part, but not the memory.

   The hold pair's offset enters as its static metastable point, referred to the input through
   the tracking gain (about 2.4 from slicer input to latch output at tt). In the tt samples the
   metastable points lie between -30 and +33 mV at the latch output, so they are the largest
   single part of the untrimmed figure, and how far the clock edge weighs them against the
   tracking pair is not modelled.

   The decisions carry no noise, so the trim lands on the highest code whose trip lies below zero
   input, and the residual lies anywhere within one code step below zero (2.3 to 2.7 mV at tt).
   With noise the rule's mean of its 3/4 and 1/4 codes centres the trip instead.

   The six slicers run at their own trial codes together, where the logic trims one slicer at a
   time with the other half forced to full scale. In a static deck the only coupling between them
   is the base current of the summer pairs on the shared equaliser output.

Results
   ========  ========  ==============  ==============  ===========  =========================
   Corner    Samples   Untrimmed, mV   Residual, mV    CPU-minutes  Run
             complete  (worst of six)  (worst of six)
   ========  ========  ==============  ==============  ===========  =========================
   tt        9 of 10   13.5 to 50.8    2.06 to 2.73    16.1         ``tt10c`` (this bench)
   ss        1 of 4    19.8            2.51            7.6 for 4    ``ss4c`` (this bench)
   ss        2 of 5    19.8 and 43.8   2.51 and 2.05   9.6 for 5    ``ss10`` (first set only)
   ========  ========  ==============  ==============  ===========  =========================

   Every complete sample meets the row's 8 mV, and the worst residual of the tt samples is
   2.73 mV (sample 5), which is one DAC step. The tt samples that completed in the earlier runs
   ``tt10`` and ``tt10b`` gave the same trim codes and figures. In run ``tt10c`` samples 3 and 9
   needed the second solver set for one trial, and a complete sample took 1.0 to 1.9
   CPU-minutes (11 to 15 s for the path, 2 to 50 s a trial, each deck with about 2.5 s to read
   it), above the aim of 1 CPU-minute, and the failed sample 3 took 4.1 CPU-minutes. Run
   ``ss10`` had only the first solver set and was stopped after five samples. In run ``ss4c`` of
   this bench samples 1, 3 and 4 failed under both solver sets (at codes ±64, and at codes 4, -4,
   -12, 20, 4 and -4). The ss_cold and ff corners have not run.

   The failed samples are all operating points of single trials that ran to NaN under every
   fallback (``DC solution failed``, then gmin and source stepping). In tt sample 3 the trial with
   slicer 2 alone at code +64 failed and the other five slicers alone at +64 converged. It
   converged with 100 pS of gmin, but with that gmin in every deck tt sample 2 failed at its second
   trial (run ``tt10b``). With both sets in turn (run ``tt10c``) tt sample 3 passed that trial and
   failed its last quiet check (codes 2, 0, 6, 3, 5, -4) under both. The same trial of sample 3 at
   +64 failed with the nominal operating point at +64 as its start, with only the front-end nodes
   as nodesets and with none, so the stored start is not the cause. The cause is not isolated, and
   no block has been found at fault. Run ``tt10`` walked a failed trial's codes from the last
   converged trial, a code a point, and the walk stopped as well (tt samples 3 and 9), so the bench
   no longer walks.

Convergence and run time
   A DC sweep that stepped the DAC codes by blending the code bits took 1.4 s a point under Sparse
   1.3. Under KLU a code step cost 0.5 s at tt without mismatch and 3 to 6 s in tt sample 1, several
   points needed gmin stepping, and a code step in tt sample 1 stopped with timestep too small in
   ``xterm.xqr``. A jump of several bits at once cost 2.3 s. The bench therefore runs each trial as
   an operating point of its own and sweeps only the input and the forcing. KLU refused nodesets
   on nodes that only sources drive (the path and code nodes), so the start table leaves them out.

   A forcing conductance of 1 S left the latch current as a µV signal, and the metastable points
   lay outside the first ±20 mV span, so no metastable point was found in tt samples 1 and 2. The
   bench now forces with 0.1 S over ±60 mV.

   In tt sample 2 a trial's operating point ran to NaN in the front end and failed every
   fallback. With 1 Gohm from every node to ground (``rshunt``) it converged in 2 s. An operating
   point that fails inside ngspice's control language leaves an empty plot, so a search written in
   one deck read the last trial's values again (tt sample 3, run ``tt10a``). The trials now run as
   decks of their own, and ngspice's error fails the sample after the second solver set.

   The runs of this paragraph were made in ``build/ofs/nom_tt``, ``build/ofs/tt2`` and
   ``build/ofs/dbg``, which later runs of the same names overwrote.

Start-free try of the offset bench
   In the CI run of 48e985f tt sample 3 failed its last quiet-check trial (codes 2, 0, 6, 3, 5
   and -4) under both solver sets from the stored start, as in the working-tree runs. The same
   deck without its nodesets converged under KLU, so a deck whose operating point fails under both
   sets from the stored start now runs once more under KLU with no start. With it, the ten tt
   samples of a working-tree run (``signoff sim signoff/suweq.toml offset --corner tt --samples
   10``, run folder ``build/ofs_tt10``) all completed: residual 1.77 to 2.73 mV and untrimmed
   13.5 to 50.8 mV, worst of six, 14.2 CPU-minutes for the ten samples. Sample 3 needed the
   start-free try in its last trial, and the second solver set in one more. Sample 9 needed the
   second set in one trial.

Offset bench at the other corners
   The same bench ran ten samples at each of ss, ss_cold and ff outside CI (``signoff sim
   signoff/suweq.toml offset --corner C --samples 10``, run folders ``build/offset_static/C`` on
   402145b, while a CI run shared the machine for ss). Every completed sample met the row:

   ========  ========  ==============  ==============  ===========
   Corner    Samples   Untrimmed, mV   Residual, mV    CPU-minutes
             complete  (worst of six)  (worst of six)
   ========  ========  ==============  ==============  ===========
   ss        7 of 10   19.8 to 60.0    1.73 to 2.51    25.0
   ss_cold   9 of 10   13.9 to 53.1    2.24 to 2.94    19.9
   ff        10 of 10  8.6 to 42.4     1.91 to 2.91    14.6
   ========  ========  ==============  ==============  ===========

   ss samples 1, 3 and 4 stopped on an operating point of one trim trial under all three tries,
   and ss_cold sample 2 ran past the bench's 10 minutes after five failed tries. The cause of
   these operating points is not isolated.


Retry lines that voided a run
   The ``op`` run at ff_rc_wcs and 105 C met the row in all three states after its 1 ps retries,
   and signoff still gave it no value. The retry line quoted the caught error, which holds
   ngspice's "Timestep too small", and signoff voids a command run that prints that phrase. The
   retry lines of ``suweq/op.py``, ``suweq/lane.py`` (``stepped``) and ``suweq/model.py``
   (``run_with_klu``) now say what happened in their own words.

Offset bench on the lane's wiring
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``offset`` bench drove each slicer through two controlled sources from the equaliser's
output, an ideal amplifier between two of the IP's blocks, which the specification does not allow
(design review finding B8). The bench now injects its sweep at the pads. The far end is a
floating differential source, two B sources of +v/2 and -v/2 from a common node, behind the
transmitter's two 50 ohm resistors and DC-coupled to the pads, because the lane's 100 nF coupling
would pass no DC sweep. No common-mode current flows, so ``vtt`` stays where the termination sets
it. The six slicers hang straight on the equaliser outputs with the 30 fF wire load that
``blocks/lane.sp`` puts there (``cwctlep``, ``cwctlen``). The clock buffers are still held by a DC
current across their terminated input pins, and the path of the sweeps and the trim rule are as
before.

From the source to the slicer input the DC gain at boost code 0 is 0.2055 (tt sample 1, linear
within 0.1 % over ±250 mV), so the source is swept over ±0.5 V in 12.5 mV steps, about ±103 mV
at the slicer input in 2.6 mV steps. A trip is found in the source and taken to the slicer input
through ``v(outp) - v(outn)`` of the same sweep, less its value at zero source input. The
equaliser's own output offset (4.95 mV in tt sample 1) therefore counts in the untrimmed figure,
as it did before, and the trim removes it. The residual still uses the gain from the slicer input
to the latch output. The reader refuses an equaliser output that does not rise with the source,
a source sweep that misses zero and a missing or unreadable column. ``make offset-start`` wrote
the new stored start (550 nodes a corner, without the coupling nodes).

Trial operating points that failed at ss and ss_cold
   The old bench (1ef7d64, whose decks and tries are those of 402145b) was run again on samples 1
   to 4 at ss and 1 and 2 at ss_cold (runs ``build/offset_old/ss`` and
   ``build/offset_old/ss_cold``). It failed as before: ss samples 1, 3 and 4 at the trials with
   codes (4, -4, -12, 20, 4, -4), (64, 64, 64, 64, 64, -64) and (-64, -64, -64, -64, -64, 64)
   under all three tries, and ss_cold sample 2 past its 10 minutes, where
   the first try of its third trial alone took 289 CPU-seconds. In every log, of passing decks as
   well, plain Newton iteration from the stored start ends with the VBIC note "The temperature
   limiting function received NaN", and a passing deck recovers in dynamic gmin stepping. A failing
   deck then fails dynamic and true gmin stepping, source stepping and ngspice's own transient
   operating point, which stops on a too-small time step in ``xterm.xqr`` (ss) or
   ``xctle.x144`` (ss_cold) and takes most of the 289 s.

   On the new wiring (run ``build/offset_first/ss``) ss sample 1 passes and samples 3 and 4 fail
   at the same trials. In sample 3 the trial with slicer 5 alone at code -32, -63, -64 or -65 (the
   others at 0) fails, code 0 passes, all six slicers at +64 converge and all six at -64 fail. The
   failure follows the negative codes of one slicer in that sample and not the shared front end.

   Attempts, each on the failing trial decks:

   #. Sparse 1.3 (``.option sparse``, no KLU): failed after 7.8 CPU-minutes on the old wiring's
      ss sample 3, and had not ended after 200 s when started from the trial's own solution (see
      the next attempt but one).
   #. ngspice's transient operating point with its supplies ramped (``optran 0 0 0 10n 1u 500n``):
      failed at the first time point with the same NaN, with and without the stored start, and also
      with the bench's B sources scaled by ``v(vdd)`` and ``v(vcc)`` so that they ramp as well. It
      failed in the same way on a tt trial whose operating point converges.
   #. Other starts and options: the sample's own code-0 operating point with every node (thermal
      nodes too), 100 pS of gmin raised to 1 nS, ``rshunt`` of 1 Mohm, ``noopiter`` and a
      half-code offset in the bit function all failed. A DC sweep that blends the code bits from
      code 0 converged up to a blend of 0.45 and failed at 0.5, where the DAC gates sit at
      mid-rail. The operating point also failed from the settled end of a transient at the trial's
      codes, which is the solution itself, so the fault lies in the DC iteration at those codes and
      not in the start. It has not been isolated further.
   #. Fix, a code step in a transient: the deck starts from the operating point at code 0, which
      converges, steps the six codes to the trial's at 1 ns, and reads the outputs at the end of a
      transient with a 0.5 ns step limit. This converged on every failing trial. With 60 ns the
      outputs still crept by up to 0.58 mV between 40 and 60 ns (ss sample 3), and ss sample 9
      failed the settling check with 0.276 mV near its metastable point (run
      ``build/offset_first/ss``). At 100 ns the same trial moved by under 20 µV between 80 and
      100 ns. On a trial whose operating point converges (ss sample 1, codes 3, -7, -11, 19, 1,
      -3), the 60 ns step read the six outputs within 0.11 mV of the operating point, 0.05 mV at
      the slicer input.

   A trial now runs as a code step when its operating point fails under all three tries, and so
   do the later trials of that sample, since the tries cost more than the step. An output counts as
   settled when it moved by at most 0.25 mV over the last 20 ns, or by at most 5 % of its distance
   from the metastable point, so that neither the decision nor a trip near zero can move. Time
   step 0 in ``optran`` leaves ngspice's own transient operating point out of the trial decks: it
   never rescued a trial, it reads no settling, and in ss_cold sample 10 it took 220 s to fail,
   where the deck without it failed in 53 s.

Run time
   Plain Newton iteration from the stored start fails at every code but 0, so a trial away from
   code 0 begins with gmin stepping (``optran 0 1 1``), which saved 0.7 to 1 s a trial. A trial
   starts with the try that found the last operating point of its sample, since at ss a sample
   whose first try failed once kept failing it (32 s a failed try against 7 to 9 s under the
   second set). A code step costs 20 to 32 s at ss, most of it the operating point at code 0.

Results on the lane's wiring
   Each corner ran ten samples with ``signoff sim signoff/suweq.toml offset --corner C --samples
   10 -j 3 --out build/offset_ci/C`` on 9d5aefd, one corner after another, with schematic slicers
   and extracted ``rx_term`` and ``ctle`` (run folders ``build/offset_ci/C`` of the working tree).
   Every sample completed and met the row's 8 mV:

   ========  ========  ==============  ==============  ===========  ==============================
   Corner    Samples   Untrimmed, mV   Residual, mV    CPU-minutes  Fallbacks
             complete  (worst of six)  (worst of six)  (ten)
   ========  ========  ==============  ==============  ===========  ==============================
   tt        10 of 10  13.47 to 50.66  1.76 to 2.73    12.2         9: second set
   ss        10 of 10  19.71 to 59.76  1.72 to 2.50    34.4         2: second set; 3, 4, 7, 9:
                                                                    code step from trial 2, 2, 4, 3
   ss_cold   10 of 10  13.83 to 53.02  2.23 to 2.93    16.0         1, 4, 10: second set; 9: no
                                                                    start, code step from trial 9
   ff        10 of 10  8.59 to 42.39   1.91 to 2.91    13.2         4: no start
   ========  ========  ==============  ==============  ===========  ==============================

   At tt the old wiring gave 1.77 to 2.73 mV and 13.5 to 50.8 mV (run ``build/ofs_tt10``, see
   "Start-free try of the offset bench" above), so the ends of both ranges moved by less than
   0.2 mV. At ss, ss_cold and ff the ranges agree within 0.3 mV with those of the samples that
   completed before (see "Offset bench at the other corners" above). A sample took 1.0 to 1.8
   CPU-minutes at tt, 0.9 to 2.3 at ff, 0.9 to 4.2 at ss_cold and 1.5 to 6.6 at ss, where a code
   step costs 26 s on average (33 steps). The longest sample ran 394 s of the bench's 10 minutes
   (ss sample 7). The aim of 10 CPU-minutes a corner is not met: tt and ff take 12 to 13,
   ss_cold 16 and ss 34, where the four samples with code steps take two thirds of the time. A
   first run with the 60 ns step (``build/offset_first/ss`` and ``build/offset_first/ss_cold``)
   completed 9 of 10 at ss and 10 of 10 at ss_cold, with figures within 0.03 mV of these, and
   took 36.1 and 21.4 CPU-minutes before ngspice's transient operating point was left out.


Offset bench at the crossed corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The static ``offset`` bench ran ten samples at each crossed corner once, outside CI. Its stored
start for these corners comes from ``make offset-start-crossed``, which runs the ``offset_start``
bench through ``benches/offset_crossed.toml`` (the corners of ``benches/crossed.toml`` with the
benches of ``benches/offset.toml``) and merges three more columns of 550 nodes into
``benches/offset_start.txt``. The columns of tt, ss, ss_cold and ff did not change. To repeat the
runs, use ``make offset-crossed``, which runs the three corners one after another with two cores
each.

The runs below were made with ``signoff sim benches/crossed.toml offset --corner C --samples 10
-j N --out build/crossed_offset/C``, the three corners side by side, N = 2 at ``ff_hot`` and
``ss_rc_bcs`` and 1 at ``ff_rc_wcs``. The benches and blocks were those of 8e08ae2, with
schematic slicers and extracted ``rx_term`` and ``ctle`` (run folders ``build/crossed_offset/C`` of
the working tree). CPU-minutes are the user and system time of the whole ``signoff sim`` command.
The fallbacks are named as in `Offset bench on the lane's wiring`_.

==========  ========  ==============  ==============  ===========  ==============================
Corner      Samples   Untrimmed, mV   Residual, mV    CPU-minutes  Fallbacks
            complete  (worst of six)  (worst of six)  (ten)
==========  ========  ==============  ==============  ===========  ==============================
ff_hot      10 of 10  15.32 to 49.33  1.73 to 2.40    45.2         1, 2, 5: code step from trial
                                                                   2; 3: second set; 4: no start,
                                                                   code step from trial 5; 7:
                                                                   second set, code step from
                                                                   trial 3
ff_rc_wcs   10 of 10  11.51 to 46.32  2.27 to 3.10    12.3         5: second set
ss_rc_bcs   9 of 10   17.78 to 54.26  1.68 to 2.25    33.1         2: second set, code step from
                                                                   trial 4; 3, 7: code step from
                                                                   trial 2; 4, 5, 6: second set;
                                                                   9: failed, see below
==========  ========  ==============  ==============  ===========  ==============================

Every sample that completed met the row's 8 mV. The untrimmed figures lie within the 8.59 to
59.76 mV of the locked corners. The residual reaches 3.10 mV at ``ff_rc_wcs`` (samples 1, 5 and 10
above 2.93 mV), which is more than at any locked corner. At ``ff_hot``, 15 of the 59 trial decks
that converged needed true gmin stepping after plain Newton and dynamic gmin stepping had failed,
and took 14 to 36 s, against 4 to 18 s for the others. Samples 1 and 2, with code steps from trial
2 as well, took 511 and 523 s of the bench's 10 minutes, the longest of these runs.

Metastable point outside the force sweep (ss_rc_bcs sample 9)
   The sample stopped after its first deck with "slicer 2: no metastable point within 60 mV", so
   ``offset_residual`` and ``offset_untrimmed`` were not measured at this corner. In the hold
   sweep the forced latch output minus the force rose from -3.7 mV to -0.13 mV over the ±60 mV
   span and never crossed zero. A line through its last ten points crosses at 63.8 mV. The slope
   of that difference, the hold latch's loop gain less one, is 0.029 to 0.038 at ``ss_rc_bcs``,
   against 0.048 to 0.057 at ``ff_hot`` and 0.079 to 0.092 at ``ff_rc_wcs`` (line fits over the
   whole sweep, every slicer of every sample). The metastable point is the latch's own offset
   divided by that slope, so at ``ss_rc_bcs`` the points spread widely, up to 56.9 mV in the
   samples that completed (sample 3, slicer 2). Neither the bench nor a block was changed for this
   run, so the sample stays failed. A wider force sweep would change the bench at every corner.

Logic bench snapshot of an earlier front end
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the short mode moved to code 3, the logic bench ended ``train_short`` with "level out of
range". Its tt snapshot (``tests/cases/model_tt.json``) still held the front end before the
113 ohm equaliser load, where code 3 gives h0 312 mV and h1 -98 mV on the short channel, so dLev +
\|h1\| needs about 152 codes. The lane and model benches build their own model of the corner and
were not affected. ``make model-params`` made the snapshot again from the present blocks (h0 164
mV and dLev 61 codes on the long channel at code 15, dLev 83 codes on the short channel at code 3),
and every training case then trained.

On the new snapshot the case ``strong_far_end`` (a far end 1.6 times the transmitter's swing)
trains, because dLev + \|h1\| stays near 109 codes inside the DAC, where it expects "level out of
range". Its expectation came from the earlier gain. The case stays as it is, as a listed miss in
``signoff/pending``, and the case ``overdriven_far_end`` at 2.5 times holds the range check.

Op bench in CI with the pads state alone
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``op`` bench spent 72 of the 204 CPU-minutes of the CI run of 1ef7d64 on three states whose
least rating margins lay within 0.5 mV of each other at every corner and temperature, the pads
state always the least (CI run of 402145b). CI now runs the pads state alone
(``python3 -m suweq.op``), and ``make op-states`` runs all three (``--states pads long short``,
``benches/op_states.toml``) with its own row at both temperature ends. A working-tree run at tt
(``signoff sim signoff/suweq.toml op --corner tt``, run ``build/op_tt``) gave the same margins as
before, +39.7 mV at -20 C and +85.0 mV at 105 C, in 164 and 198 CPU-seconds against about 550 a
point with three states.

CI time with the offset bench at every corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The clean-clone CI run of c2e0899, on 8 cores with nothing else running, took 51.4 minutes of wall
time and 349.4 CPU-minutes. The ``op`` bench with the pads state alone took 36.4 CPU-minutes
against 124 in the CI run of 402145b, and the ``offset`` bench with ten samples at each of the four
corners took 76.4 against 16.8 at tt alone, 34 of them at ss, where four samples ran trim trials as
code steps. The four lanes took 89.7 CPU-minutes, ``errpath`` 23.6, ``model`` 23.3 and
``lane_short`` 16.8.

The wall time follows signoff's order of work. The benches of the locked rows are started first,
in the order of their rows, and those of the project's own rows after them, so the flow started
22 minutes into the run and ran 19 minutes, ``lane_short`` and the offset samples at ss, ss_cold
and ff started 26 minutes in or later, and the faults ran last, for about 6 minutes. The aim of 30
minutes and 180 CPU-minutes is not met, and ``ci_time`` stays on the pending list.

CI time with shared builds and the flow beside the sign-off
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The CI run of 483308f took 20.1 minutes of wall time and 126.1 CPU-minutes on 8 cores, against
51.4 and 349.4 for c2e0899. Before the changes, single benches on e5b1592 on this machine
(``signoff sim signoff/suweq.toml BENCH --corner C``, up to eight runs at a time) took 10.0 to 13.1
CPU-minutes a lane, of which 1.8 to 3.6 went into the corner's model, 2.2 to 3.6 a model bench,
2.5 to 4.2 an errpath bench, 2.8 to 5.2 an op bench at its two temperatures, 2.1 a branch deck at
tt and 23.5 the ten offset samples at ss. Eight copies of a lane deck at once took 15 % more CPU
time each than one alone, so the load of a full run explains little of the difference between
these runs and the CI figures of c2e0899, which came from another machine. The cuts:

#. The ``lane``, ``lane_short`` and ``model`` benches share one model of their corner. The first
   to start builds it from the block runs and stores it under ``build/model_cache/``, keyed by a
   digest of the corner's header and netlist, the included blocks, the block decks and the model's
   code, comments left out, and the others wait on its lock and read it. The lane now builds the
   model with the model bench's includes, so both reach the same key. A lane at tt fell from 600 to
   498 CPU-seconds with the same figures (eye 195.60 mV, energy 18.10 pJ).
#. The logic runs share their Verilator and Icarus builds under ``build/logic_builds/``, keyed by
   the sources, parameters and build options. The logic bench fell from 70 to 39 CPU-seconds.
#. The lane run ends at 19 ns instead of 21.5 ns. The branch's reset is released 0.4 ns later, so
   its three reads fall 0.2 ns or more inside the window at every corner (first reads at 9.70 to
   10.35 ns and last reads at 17.70 to 18.35 ns in the CI run of 483308f, the earliest at ff),
   where they came 50 to 320 ps after it opened before. The phase of the 2 GHz clock at the reset
   still moves the reads by 0.65 ns over the corners, so the margin at ff is the smallest. The lane
   compares 224 bits and 223 mux decisions, and the branch power is taken over three ``clk250``
   periods. At ss_cold the transient took 425 against 585 CPU-seconds.
#. The branch deck steps up to 10 ps between edges and reads a 5 ps grid, 81 against 122
   CPU-seconds at tt with the same errors and the delays within 0.2 ps.
#. The offset bench runs each sample in ngspice sessions (next section).
#. ``make check`` starts the flow beside the tests and the sign-off, and the flow bench reads that
   run when the RTL and the files under ``flow/`` are those it was made from. In the CI run it took
   9.0 minutes of wall time and was done long before the sign-off reached the flow bench.

In the CI run of 483308f the four lanes took 35.9 CPU-minutes, the offset bench 23.3, the op bench
16.2, errpath 10.5, lane_short 5.8 and the fault ``boost_unit_area`` at least 5.4, and the spec
check ended after 15.8 minutes. The run also holds the energy cut and the long mode's code 12, which
change the lane's circuit but not the length of its runs.

Offset bench in one ngspice session
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``offset`` bench runs each sample in ngspice sessions in pipe mode (``ngspice -p``) in place of
one deck an analysis. A session reads the circuit, the kit's models and the mismatch draw once,
which took 1.1 to 2.0 s, where every deck of the earlier bench spent about 2.5 s on it. Python sends
the commands of each analysis on standard input, follows them with an ``echo`` of a numbered
marker and reads the answer up to that marker, so the trim rule of ``rtl/rx_train.sv`` stays in
Python and picks each next code from the last answer. The circuit, the path of the sweeps, the
evaluation and the trim rule are those of `Static offset bench`_ and `Offset bench on the lane's
wiring`_.

A sample runs these steps:

=====================  =====================================  ======================================
Step                   Session                                Analysis
=====================  =====================================  ======================================
Search                 first solver set from the stored       ``dc`` along the path, as before
                       start, then the other two tries
Trial at code 0        none                                   read from the search's first point
Other trials           first solver set from the stored       ``alter`` of the six code sources,
                       start                                  then ``op``
Code steps             own session, level sources on the      one transient, 100 ns a trial
                       DAC bits
=====================  =====================================  ======================================

The first trial, all six slicers at code 0 with the latches tracking at zero input, is the
circuit state of the search's first point. In the 20 samples of the earlier bench's ss and tt runs
below, its outputs and that point's differed by at most 0.4 pV, so the bench runs it no more.

A trial whose operating point fails runs as a code step, and so do the later trials of its sample.
The second solver set and the start-free try now serve only the search. At ss a failed try costs
12 to 15 s and an operating point that converges 4.0 to 9.4 s (4.5 s median), while a code step
in the running transient costs 1.8 to 3.7 s (2.2 s median), and in the earlier runs a sample that
failed a try once mostly failed it again. Every answer is checked as before: an answer that lacks its marker within 10 minutes,
a session that ends and any ngspice error fail the command, a trial reads back its codes with its
outputs, and each trial begins with ``destroy all``, so that no value of an earlier analysis can
be read as its answer. A session in which an operating point failed is closed.

Code steps in one transient
   The code steps of a sample are the segments of one transient, which starts from the operating
   point at code 0. In this session each DAC bit is vdd times a level source, and a segment
   switches the changed bits in 10 ps at 1 ns into it and stops 100 ns after its start (``stop
   when``, then ``resume``). The settling check is unchanged (at most 0.25 mV, or 5 % of the
   distance from the metastable point, over the last 20 ns), and the codes are read back from
   the bit nodes. Before, each step was a transient of its own that found the operating point at
   code 0 again, 11 to 16 s of its 17 to 22 s at ss. The first segment of a transient costs 10
   to 18 s at ss, and each further one 1.8 to 3.7 s.

   The first quiet check stopped at its bit edges with timestep too small in each of the five ss
   samples that stepped, in tt sample 9 and in ss_cold samples 9 and 10, while ss_cold samples 1
   and 4 and ff sample 4 stepped through their quiet checks. In ss sample 3 the segment stopped
   as well with the edges staggered by 50 ps, under Gear integration, with the quiet checks in the
   other order and after an extra segment at the trim codes, and with the edges staggered by 200
   ps the second segment stopped. Eleven segments that toggled one bit ran through and read the
   same outputs within 1 µV each time. The same codes
   passed as the first segment of a new transient, so a segment that fails runs once more as the
   first segment of a new transient from code 0, which costs about 16 s. The cause is not found.

Attempts that were left out
   #. An operating point that starts from the last trial's solution: ngspice starts every ``op``
      from its devices' junction values, so plain Newton iteration failed in a session even at the
      codes of the solution just found, and nodesets can't be changed in a session. Nodesets from
      the sample's own operating point at code 0, in a deck of their own, still needed gmin
      stepping at code 0.
   #. Every node clamped by ``.ic`` to the sample's own operating point at code 0: a code step
      took 11 s in place of 19 s, but its operating point still ran dynamic gmin stepping for most
      of those 11 s. From the same values with ``uic`` the outputs had not settled (31 mV of drift
      over the last 20 ns).
   #. A longer step limit in the code step: 1 ns saved no time and left 0.1 mV of drift, and 2 ns
      stopped with timestep too small. Bits ramped over 1 ns stopped halfway up the ramp, and a
      code ramped through the bit functions stopped at the step from 64 to 32.
   #. Source stepping left out of the trials' operating points: it rescued none of 17 failed
      operating points at ss and took 1.3 s of a 17 s failure.

Results
   Every run below is ``signoff sim signoff/suweq.toml offset -j N --corner C --samples 10 --out
   build/off_C``, a schematic simulation with extracted ``rx_term`` and ``ctle``. The earlier bench
   ran in a copy of the tree at e5b1592 with N = 2 at ss and tt and 3 at ss_cold and ff (its run
   folders are kept as ``build/off_before/off_C`` of the working tree), and this one in the
   working tree of this change with N = 3 (2 at tt). CPU-minutes are the user and system time of
   the whole command, ten samples. The stored start is made as before, and its bench at tt (run
   ``build/off_start_tt``) gave the table's tt column exactly.

   ========  ===========  ===========  ================  ================  =================
   Corner    CPU-minutes  CPU-minutes  Untrimmed, mV     Residual, mV      Trim codes
             before       after        (worst of six)    (worst of six)
   ========  ===========  ===========  ================  ================  =================
   ss        24.6         10.7         19.71 to 59.76    1.719 to 2.497,   all 60 the same
                                       both              after 2.494
   tt        6.5          3.7          13.47 to 50.66    1.762 to 2.726    all 60 the same
                                       both              both
   ss_cold   9.9          6.5          13.83 to 53.02    2.232 to 2.933,   59 the same, see
                                       both              after 2.481       below
   ff        6.8          4.1          8.59 to 42.39     1.905 to 2.910    all 60 the same
                                       both              both
   ========  ===========  ===========  ================  ================  =================

   At every corner each slicer's untrimmed trip is the same to the printed µV. At ss and tt the
   residuals moved by at most 19 µV and 2 µV, in samples whose trials ran as code steps. At ss a
   sample took 72.9 to 85.4 CPU-seconds where every operating point converged and 197.7 to 279.3
   where trials ran as code steps, and now takes 48.4 to 57.1 and 67.5 to 93.8:

   ======  ==========  ==========  ================================================
   Sample  Before, s   After, s    Fallbacks after (before)
   ======  ==========  ==========  ================================================
   1       85.4        50.7        none
   2       84.6        48.4        code steps from trial 2 (second set twice)
   3       258.0       84.7        code steps from trial 2 (the same)
   4       262.6       93.8        code steps from trial 2 (the same)
   5       76.1        51.3        none
   6       76.2        57.1        none
   7       279.3       83.4        code steps from trial 2 (second set twice, then
                                   code steps from trial 4)
   8       74.0        50.0        none
   9       197.7       67.5        code steps from trial 2 (code steps from trial 3)
   10      72.9        52.7        none
   ======  ==========  ==========  ================================================

   At tt a sample took 30.3 to 68.1 CPU-seconds and now takes 13.3 to 47.8, sample 9 with code
   steps from trial 3. A second tt run on the final tree (``build/off_tt_final``, other jobs
   loading the machine) gave the same figures to the printed µV in 4.9 CPU-minutes, with the same
   fallbacks, so the CPU time of a run varies by about a third with the machine's load. The aim of 10 CPU-minutes a corner is met at tt, ss_cold and ff, and missed
   at ss by 0.7 minutes.

   In ss_cold sample 9 slicer 0 trims to code -2 in place of -1, and the sample's residual is
   2.832 mV in place of 2.232 mV (slicer 4). At code -1 that slicer's output lay 2 µV above its
   metastable point (-9.964 mV) in the earlier bench's operating point and 1.8 µV below it after
   the code step, so the trial sat at the metastable point, and its residual at code -1 was
   0.001 mV. The other 59 slicers of that corner keep their codes, and their residuals moved by
   at most 13 µV. At ff the residuals moved by at most 2 µV.


Link budget of the model
------------------------

The model's margins count the far end and the clock as a link budget does. Each half eye at the
slicer input must cover the voltage budget, and the bathtub at 10⁻¹² must stay wider than the
latch aperture once the jitter is spread over it. The values below are constants in
``suweq/model.py`` or come from the block benches of the corner, and the model bench prints every
term (``budget_*``, ``timing_*``, ``tx_noise_rms_*`` and ``jitter_rms_*``).

.. list-table::
   :header-rows: 1

   * - Term
     - Value
     - Source
   * - Front-end noise
     - 1.03 to 1.07 mV rms at the long mode's code
     - ``.noise`` run of the front end from the pads' 50 Ω source
   * - Transmitter noise
     - 27 dB SNR, 7.06 to 8.46 mV rms at the slicer (long)
     - the usual reference transmitter, referred through the pulse as below
   * - Random jitter
     - 0.01 UI (0.625 ps) rms from the transmitter and 0.5 ps rms from the clock, 0.80 ps together
     - stated, the clock's part assumed as before
   * - Deterministic jitter
     - 0.05 UI (3.13 ps) peak to peak, dual Dirac
     - stated
   * - Duty-cycle error
     - 6.31 to 6.36 ps
     - ``clk_duty`` bench, the worse of 45 % and 55 % input duty
   * - Residual offset
     - 8 mV
     - the specification's limit on the trimmed offset
   * - DAC quantisation
     - half an LSB, 1.29 to 1.45 mV
     - ``slicer_dac`` bench
   * - Latch sensitivity and aperture
     - half of 12 or 14 mV, 2 ps
     - slicer timing run

The transmitter's noise is taken as white from symbol to symbol, 10^(−SNR/20) of the symbol's
amplitude, so each symbol's noise reaches the slicer through the whole pulse. Its rms there is
that share of the root-sum-square of cursors −3 to 1024 at the sampling phase. COM refers the same
noise through the main cursor alone (IEEE 802.3-2022, Annex 93A, equation 93A-30), which gives
1.5 % less for the long channel at ss (7.15 against 7.26 mV). Either way it is the largest term of
the budget, about seven times the front end's own noise.

The voltage budget adds the front end's noise, the transmitter's noise and the random jitter in
volts in power, and takes Q = 7.03 of the sum. The jitter in volts is the slope of the
peak-distortion half eye against phase at the end of the bounded window, times the 0.80 ps. The
bounded window reaches half the deterministic jitter and half the duty-cycle error either side of
the best phase, because the clock's phase is taken midway between the two halves' best instants.
The half eye lost over that window is the budget's jitter term. The residual offset, half an LSB
and half the latch sensitivity add as before. The latch-decision model that the logic trains on
keeps the front end's noise alone, so training and the lane benches are as they were.

The bathtub spreads the sampling instant over the dual Dirac, over the two halves' instants
(duty-cycle error apart) and over the Gaussian random jitter, in that order, with the front end's
and the transmitter's noise on the voltage axis. The timing margin is its width at 10⁻¹² less
the 2 ps aperture. The timing budget's total (aperture, deterministic jitter, duty-cycle error
and 2Q times the random jitter, 22.7 ps) is printed too, but it is not subtracted from the
noise-limited width, because that width is already read at the noise's own Q. Subtracting it
would leave 0.041 UI at ss instead of 0.191 UI.

The long channel at code 15 (model on schematic blocks with the extracted ``rx_term`` and
``ctle``, runs ``build/h_budget/model_{tt,ss,ss_cold,ff}``, ``signoff sim signoff/suweq.toml
model --corner C``, 150 to 236 CPU-seconds each):

.. list-table::
   :header-rows: 1

   * - Corner
     - PDA eye (mV)
     - Transmitter noise (mV rms)
     - Voltage budget (mV)
     - Half-eye margin (mV), before
     - Half-eye margin (mV)
     - Bathtub width (UI)
     - Timing margin (UI)
   * - tt
     - 192.95
     - 7.44
     - 73.09
     - 73.48
     - 23.38
     - 0.307
     - 0.275
   * - ss
     - 161.07
     - 7.26
     - 70.40
     - 57.60
     - 10.14
     - 0.223
     - 0.191
   * - ss_cold
     - 203.77
     - 8.46
     - 80.25
     - 79.08
     - 21.64
     - 0.260
     - 0.228
   * - ff
     - 199.68
     - 7.06
     - 71.29
     - 75.89
     - 28.55
     - 0.363
     - 0.331

The margins before are those of the CI run of c2e0899, with the earlier budget. The short channel
at code 3 keeps 110.2 to 128.6 mV and 0.452 to 0.459 UI. At ss the long channel's half eye
of 80.5 mV over its 70.4 mV budget is 1.17 dB, against 2.41 dB at tt.

Post-cursors of the eye
~~~~~~~~~~~~~~~~~~~~~~~

The peak-distortion eye summed every cursor of the periodic pulse record, so a longer record
counted more of the tail that the AC coupling and the equaliser leave, and also put more of it
among the precursors ahead of the channel's 21 ns delay. Every eye, budget and bathtub now sums
cursors −3 to 1024 (``PRECURSORS`` and ``POSTCURSORS``) over a record of 4096 UI, which holds
twice that count after the delay. The latch-decision model that the logic trains on keeps its
40 post-cursors. On the front-end AC data of run ``build/h_budget/model_ss`` (long channel,
code 15, ss, model on schematic blocks with the extracted front end), the eye is:

.. list-table::
   :header-rows: 1

   * - Record (UI)
     - Every cursor of the record (mV)
     - 1024 post-cursors (mV)
     - 2048 post-cursors (mV)
   * - 2048
     - 160.87
     - 161.55
     -
   * - 4096
     - 159.59
     - 161.07
     - 160.49
   * - 16384
     - 155.05
     - 160.68
     - 160.10

Doubling the count from 1024 to 2048 moves the eye by 0.36 % in the 4096 UI record, and a record
four times as long moves the 1024-cursor eye by 0.24 %. Note that the tail goes on beyond: 4096
post-cursors give 158.74 mV in the 16384 UI record (1.2 % below 1024), and the whole 65536 UI
record gave 118.9 mV. Below the AC sweep's 1 MHz start the model holds the response at its 1 MHz
value, so the part of the tail that a record of several microseconds adds is not measured.

Clock duty bench
~~~~~~~~~~~~~~~~

``benches/char/clk_duty.sp`` drives two copies of ``clk_buf``, each with the clock-pin loads of
``clk_delay.sp``, with the 8 GHz clock at 45 % and at 55 % duty (300 mVppd at the matched pins,
19 ps edges, AC-coupled), and measures the duty of ``ckep``−``cken`` over four periods from
0.7 ns. The buffer passes the input's duty error nearly whole, 44.95 % and 55.02 % at tt, so the
error at the slicers is 6.31 to 6.36 ps (0.10 UI) over the corners. The deck takes 11 to 19
CPU-seconds a corner. Measured from 1.45 ns with a 2.2 ns run it gave the same figures at tt
within 0.01 ps.

Boost code on voltage and timing margin
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``suweq/modes.py`` now ranks each code by its share, the lesser of its half-eye margin over the
voltage budget and its timing margin over the timing budget, at its worst corner, and takes the
largest share among the codes that meet the mode's rule and fit the DAC. A code whose best share
leaves no margin in voltage or in time fails the choice. The stored runs of ``make modes`` predate
the timing margin and are refused, and the four corners take about 15 CPU-minutes each, so only tt
was run again (``signoff sim benches/modes.toml modes --corner tt --out build/h_budget/modes_tt``,
881 CPU-seconds, 710 of them in the short channel's VBC deck). ``python3 -m suweq.modes --pick
build/h_budget/modes_tt`` chooses from the corners that it is given, here tt alone:

.. list-table::
   :header-rows: 1

   * - Long-mode code
     - h0 (mV)
     - h1 (mV)
     - h1 / h0
     - PDA eye (mV)
     - Half-eye margin (mV)
     - Timing margin (UI)
     - Share
   * - 0
     - 61.3
     - 25.14
     - 0.410
     - -38.8
     - -58.1
     - -0.032
     - -1.50
   * - 1
     - 68.9
     - 20.87
     - 0.303
     - -16.9
     - -49.3
     - -0.032
     - -1.21
   * - 2
     - 76.9
     - 16.92
     - 0.220
     - 7.0
     - -39.5
     - -0.032
     - -0.92
   * - 3
     - 84.1
     - 13.52
     - 0.161
     - 29.1
     - -30.3
     - -0.032
     - -0.68
   * - 4
     - 92.0
     - 9.95
     - 0.108
     - 53.3
     - -21.0
     - 0.076
     - -0.44
   * - 5
     - 98.8
     - 7.49
     - 0.076
     - 75.7
     - -11.4
     - 0.174
     - -0.23
   * - 6
     - 106.1
     - 4.62
     - 0.044
     - 98.9
     - -2.2
     - 0.236
     - -0.04
   * - 7
     - 113.7
     - -0.21
     - -0.002
     - 117.3
     - 3.4
     - 0.267
     - 0.06
   * - 8
     - 121.2
     - -2.59
     - -0.021
     - 133.3
     - 9.8
     - 0.291
     - 0.17
   * - 9
     - 127.6
     - -4.79
     - -0.038
     - 145.1
     - 13.3
     - 0.302
     - 0.22
   * - 10
     - 134.5
     - -8.04
     - -0.060
     - 157.9
     - 16.8
     - 0.306
     - 0.27
   * - 11
     - 140.5
     - -9.78
     - -0.070
     - 167.4
     - 20.0
     - 0.305
     - 0.32
   * - 12
     - 146.7
     - -11.08
     - -0.076
     - 176.8
     - 22.1
     - 0.301
     - 0.33
   * - 13
     - 152.8
     - -14.02
     - -0.092
     - 183.2
     - 23.3
     - 0.293
     - 0.34
   * - 14
     - 158.6
     - -15.03
     - -0.095
     - 188.8
     - 24.1
     - 0.285
     - 0.34
   * - 15
     - 164.3
     - -17.78
     - -0.108
     - 193.0
     - 23.4
     - 0.275
     - 0.32

At tt alone the long mode would take code 14 (24.1 mV and 0.285 UI, share 0.343) instead of
code 15 (23.4 mV and 0.275 UI, share 0.320), because the larger eye of code 15 no longer pays for
its larger noise and steeper sides. The short mode would keep code 3 (117.0 mV and 0.458 UI,
share 1.25), since code 4 and above pass the DAC's range less the trim room at tt too. The
timing margin of a closed eye reads as less the aperture alone (−0.032 UI). BOOST, the reset
codes in ``rtl/rx_regs.sv`` and the page "Boost modes" are unchanged until the other three
corners are run.

h1 falls from a positive 25.1 mV at code 0 through zero near code 7 to −17.8 mV at code 15. Over
codes 7 to 15, where the eye is open, \|h1\| stays below 11 % of h0, so the +h1 and −h1 slicers
are at most 2 × 17.8 mV apart and a data level inside that gap is rare. The lane's check of each
mux output against the slicer that the previous bit selects stays necessary at every code that
the long mode can take, and only codes 0 and 1 keep h1 at a third of h0 or more, both with the
eye closed.

COM of the long channel
~~~~~~~~~~~~~~~~~~~~~~~

``make touchstone`` writes both channels as four-ports (``build/touchstone/chan_long.s4p`` and
``chan_short.s4p``, ports 1 to 2 the positive side and 3 to 4 the negative side, 50 Ω, 10 MHz to
50 GHz in 10 MHz steps) from the ABCD chains of ``suweq/channel.py`` with scikit-rf 2.3.0. The
long channel reads back at 16.00 dB of differential loss at 8 GHz. ``make com`` runs pychopmarg
3.4.0's COM on it (``python3 -m suweq.com build/touchstone/chan_long.s4p``, 5 CPU-seconds), which
prints every parameter. These are the ones chosen here:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Signalling
     - 16 GBd NRZ, 32 samples a UI, 10 MHz steps, target 10⁻¹²
   * - Transmitter
     - 0.4 V peak (A_v), no FFE, 12 ps from 20 to 80 %, SNR_TX 27 dB
   * - Jitter
     - A_DD 0.025 UI (the model's 0.05 UI peak to peak), σ_RJ 0.01 UI
   * - Receiver noise
     - η0 5.2·10⁻⁸ V²/GHz, COM's usual value, and a 0.75 fb noise filter
   * - Equaliser
     - COM's CTLE with zero and first pole at 4 GHz, second pole at 16 GHz, g_DC 0 to −12 dB in
       1 dB steps, no second stage, one DFE tap bounded at ±1, receiver FFE held at its main tap
   * - Packages
     - 150 fF die capacitance and 50 Ω at each end, the least package line that pychopmarg takes
       (0.001 mm, 1 fF, 0.01 nH), no crosstalk

COM is 2.41 dB, at g_DC −10 dB with a DFE tap of 0.945. With COM's usual A_DD of 0.05 UI, which is
0.1 UI peak to peak, it is 1.40 dB. The model's half eye over its voltage budget is 2.41 dB at
tt and 1.17 dB at ss on the lane's own front end, so the two stay within about 1.2 dB of each
other although their receivers differ. No compliance with a standard is claimed.

Lane with a 45 % duty clock
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make lane-duty`` runs the long-channel lane at tt with the 8 GHz clock source at 45 % duty
(``python3 -m suweq.lane --duty 0.45``, ``benches/lane_duty.toml``). Its rising edges sit where
the 50 % clock's do, so the even half samples at the model's instant and the odd half 6.25 ps
early at the source. The run of ``build/lane_duty`` (transistors, extracted ``rx_term`` and
``ctle``) ran on the model code from before the budget's change. The present model gives the same
codes (+h1 −8, −h1 8, dLev 67 on both halves) and the same clock crossing at tt. The run took 589
CPU-seconds, 486 of them in the transient:

.. list-table::
   :header-rows: 1

   * - Figure
     - 45 % duty
     - 50 % duty (CI run of c2e0899)
   * - Bit errors (bits compared)
     - 0 (264)
     - 0 (264)
   * - 1:8 branch errors (bits)
     - 0 (24)
     - 0 (24)
   * - Wrong mux outputs, split decisions
     - 0, 0
     - 0, 0
   * - Eye height at the selected latch input (mV)
     - 194.19
     - 195.6
   * - Eye width (UI)
     - 0.763
     - 0.766
   * - Eye centres, even and odd half (ps)
     - −2.28, +2.18
     -
   * - Model eye for the same pattern and codes (mV)
     - 183.05
     - 183.1

The worse half's eye loses 1.4 mV and 0.003 UI. The lane's transient holds no noise or jitter,
so this shows the decision path with the duty error and not a low error rate.

The model bench's pickle named its classes in ``__main__``
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A model of ss that ``python3 -m suweq.model`` had stored in ``build/model_cache`` could not be
read back from another program ("Can't get attribute 'FrontEnd' on <module '__main__'>"). The
module ran as ``__main__``, so the pickle named ``__main__.FrontEnd``, and a lane bench of the same
corner, started after the model bench, would have failed in the same way. The ``__main__`` block
now calls ``main`` of the imported ``suweq.model``, and the next model of ss read back in a plain
Python process.

pychopmarg's search needs an FFE at both ends
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

pychopmarg 3.4.0 places the transmitter's main tap ahead of the last three taps given, and stopped
with an index error on one tap. Its zero-forcing search also needs a receiver FFE of four taps or
more, and stopped without one ("the sum of nPreTaps and nDFETaps must be less than nTaps − 1").
The MMSE search stopped on an empty receiver FFE too. ``suweq/com.py`` gives four transmitter taps
held at 0 and a four-tap receiver FFE whose bounds hold it at its main tap, and the run reports the
FFE as [0, 1, 0, 0].

Energy of the error path, dividers and converters
-------------------------------------------------

The lane spent 18.10 pJ/bit at tt. The error path, the 4 to 2 GHz divider and the converters'
level-shift dividers were biased for faster edges or heavier loads than they drive. Their currents
were cut in two steps, and the DFE loop itself (slicers, DACs, mux, ``xhd`` and the select
followers), the CTLE and the clock buffer were left as they were. The converter change applies to
all eleven ``cml2cmos`` instances. ``cml_latch`` keeps its netlist, and only the instances named
here take a lower ``units``. ``cml_div2`` gains the parameters ``fi`` (i followers) and ``units``
(latches), whose defaults keep ``xdiv4`` as it was.

.. list-table::
   :header-rows: 1

   * - Instance
     - Before
     - First step
     - Final
     - Reason
   * - ``xhe`` in both halves
     - ``units=8``, 2 mA
     - ``units=2``, 0.5 mA
     - ``units=1``, 0.25 mA
     - it drives one sub-sampler, whose 2 GHz capture needs only the level at its own edge
   * - ``xsem``, ``xses``, ``xsor``, ``xsom``, ``xsos``
     - ``units=4``, 1 mA
     - ``units=2``, 0.5 mA
     - ``units=1``, 0.25 mA
     - each drives one latch or one converter follower at 2 GHz (``xsor`` at 4 GHz)
   * - ``xdiv2`` latches
     - 2 mA
     - 1 mA
     - 0.5 mA
     - they toggle at 4 GHz, half the rate of ``xdiv4``
   * - ``xdiv2`` i followers
     - 750 µA
     - 250 µA
     - 250 µA
     - the i line clocks only ``xsom`` and ``xsos``
   * - ``xdiv2`` q followers
     - 750 µA
     - 1 mA
     - 1 mA
     - the q line clocks 22 latches, and its falling edge is set by the sink
   * - converter dividers, each side
     - 900 Ω and 2.1 kΩ, 250 µA pull-down
     - 2.7 kΩ and 6.3 kΩ, 83 µA pull-down
     - as the first step
     - the ratio and the 54 fF speed-up capacitor are kept, so the gate levels stay where they were

The ``op`` bench at tt gives the supply current of each changed block. Every other block moved by
less than 0.04 mA.

.. list-table::
   :header-rows: 1

   * - Block (supply)
     - Before, −20 °C / 105 °C (mA)
     - First step (mA)
     - Final (mA)
   * - ``xdiv2`` (vcc)
     - 7.08 / 7.16
     - 4.56 / 4.60
     - 3.56 / 3.59
   * - ``xeven``, ``xodd``, each (vcc)
     - 18.58 / 18.51
     - 17.08 / 16.99
     - 16.82 / 16.73
   * - ``xsem`` to ``xsos``, each (vcc)
     - 1.00 / 1.02
     - 0.50 / 0.51
     - 0.25 / 0.26
   * - converters, each (vcc)
     - 1.33 / 1.37
     - 0.45 / 0.47
     - 0.45 / 0.47
   * - converters, all eleven (vdd)
     - 10.86 / 11.42
     - 11.45 / 11.89
     - 11.47 / 11.97
   * - lane (vcc)
     - 107.39 / 108.16
     - 89.63 / 90.06
     - 86.81 / 87.22
   * - lane (vdd)
     - 10.86 / 11.42
     - 11.45 / 11.89
     - 11.47 / 11.98

The converters' vdd current rises by about 5 %. Their gate nodes sit about 35 mV higher
(characterisation deck, tt), and the rise was not traced further.

The converter's duty and delay were compared on the converter characterisation deck (clock load,
2 GHz clock and the isolated-bit pattern), run by ngspice with the corner's model sections and not
through ``signoff``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Duty error, before / after (%)
     - Delay, before / after (ps)
     - Narrowest isolated bit, before / after (ps)
   * - tt, 27 °C
     - 1.21 / 0.74
     - 246 / 261
     - 494 / 486
   * - ff, −20 °C
     - 2.73 / 3.02
     - 202 / 218
     - 486 / 477
   * - ss_cold
     - 2.57 / 3.41
     - 303 / 305
     - 490 / 463

The higher impedance costs duty error at ff and ss_cold, where it now exceeds the 2.7 % of the
original converter. Every lane row still holds at tt, ss, ss_cold and ff.

The lane bench at tt gives the energy. The before figures are those of the results, same tree.

.. list-table::
   :header-rows: 1

   * - Lane at tt
     - Before
     - First step
     - Final
   * - energy per bit, lane and ten branches (pJ)
     - 18.10
     - 15.37
     - 14.90
   * - lane power without the branches (mW)
     - 282.9
     - 238.9
     - 231.9
   * - one 1:8 branch with a tenth of the divider (µW)
     - 675.5
     - 703.4
     - 661.3
   * - capture margin on the 2 GHz edge (ps)
     - 224.3
     - 207.4
     - 207.2
   * - eye height (mV) and width (UI)
     - 195.6, 0.766
     - 196.31, 0.766
     - 196.29, 0.766
   * - model against transistors (%)
     - 6.42
     - 6.76
     - 6.75

Every check was run after each step on the schematic, with the drawn termination and CTLE
extracted, one ngspice thread each. The first step ran in this tree under ``build/he``. The
final step ran in a copy of the tree under ``build/he/alt``, whose blocks differ from the
committed ones in comments only, and its run folders below are relative to that copy.

.. list-table::
   :header-rows: 1

   * - Check
     - First step
     - Final
   * - ``lane`` at tt
     - 0 bit errors in 224, branch 0 in 24, 223 mux decisions with 0 wrong selects and 0
       select-line errors, 15.37 pJ (``build/he/lane_tt``, 619 s)
     - 0 bit errors in 224, branch 0 in 24, 223 mux decisions with 0 wrong selects and 0
       select-line errors, 14.90 pJ (``build/he/lane_tt``, 530 s)
   * - ``errpath`` at tt
     - 0 mismatches in 34 bits, err1 capture margin 89.4 ps (``build/he/errpath_tt``, 233 s)
     - 0 mismatches in 32 bits, err1 capture margin 78.3 ps (``build/he/errpath_tt``, 167 s)
   * - ``errpath`` at ss
     - 0 mismatches in 32 bits, err1 capture margin 87.7 ps (``build/he/errpath_ss``, 237 s)
     - 0 mismatches in 32 bits, err1 capture margin 76.2 ps (``build/he/errpath_ss``, 182 s)
   * - ``op`` at ss_cold
     - rating margin 44.1 mV (−20 °C) and 135.6 mV (105 °C) (``build/he/op_ss_cold``, 136 s)
     - rating margin 44.2 mV and 135.8 mV (``build/he/op_ss_cold``, 133 s)
   * - ``op`` at ff
     - rating margin 14.6 mV (105 °C, 14.4 mV before) and 23.5 mV (−20 °C)
       (``build/he/op_ff``, 99 s)
     - rating margin 14.5 mV and 23.4 mV (``build/he/op_ff``, 231 s)
   * - ``dfe`` at ss
     - loop delay 24.53 ps (``build/he/dfe_ss``, 50 s)
     - loop delay 24.55 ps (``build/he/dfe_ss``, 44 s)
   * - ``lane`` at ss
     - 0 bit errors in 224, branch 0 in 24, 223 mux decisions with 0 wrong selects and 0
       select-line errors, eye 156.85 mV and 0.694 UI, 13.89 pJ (``build/he/lane_ss``, 622 s)
     - 0 bit errors in 224, branch 0 in 24, 223 mux decisions with 0 wrong selects and 0
       select-line errors, eye 156.91 mV and 0.694 UI, 13.48 pJ against 16.27 pJ before
       (``build/he/lane_ss``, 641 s)
   * - ``lane`` at ss_cold
     - not run
     - 0 bit errors in 224, branch 0 in 24, 223 mux decisions with 0 wrong selects and 0
       select-line errors, eye 200.84 mV and 0.707 UI, 13.24 pJ (``build/he/lane_ss_cold``, 547 s)
   * - ``lane`` at ff
     - not run
     - 0 bit errors in 224, branch 0 in 24, 223 mux decisions with 0 wrong selects and 0
       select-line errors, eye 221.82 mV and 0.828 UI, 16.47 pJ against 20.12 pJ before
       (``build/he/lane_ff``, 547 s)

The lane found its operating point from the stored start at every corner it ran, so the start
table still serves. Its values for the changed instances are out of date, though, and it should be
generated again. The final model of tt, which includes ``dfe_half``, moved by at most 0.41 µV in
any cursor and 2.2 nV in noise, so the model snapshot of the test cases no longer matches it
exactly and should be generated again too.

Converter amplifier tails and a higher divider impedance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The converters' amplifier tails draw 1 mA of vdd in each converter. On the characterisation deck
with the final divider, tails of 250 µA each gave 5.96 % duty error at tt and 7.12 % at ff
(−20 °C), and tails of 375 µA gave 3.38 % and 4.96 %, against 0.74 % and 3.02 % at 500 µA.
With less tail current the rising and falling outputs slow by different amounts, which was not
traced further, and the tails stay at 500 µA. A
divider of four times the old impedance (3.6 kΩ and 8.4 kΩ, 62.5 µA pull-down) saves 0.11 mA of
vcc more in each converter. It held tt and ff, but at ss_cold its duty error rose to 4.08 % from
3.41 % and its narrowest isolated bit shrank to 437 ps from 463 ps, so three times was kept.
