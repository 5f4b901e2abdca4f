Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and read only the
requirements and the plan. They worked cases by hand from the kit's model files and ran no
simulation. A second reading of the plan added the cases C1 to C6. Each finding below holds for the
plan, and the plan was changed to the fix shown. No limit was eased. The last column says which test
or run covers the finding now, and what is still open. Open items are also in ``signoff/pending``.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 33 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss the termination is 54.5 to 55.7 ohm, and a pad load of about 250 fF leaves 9.9 dB of
       return loss at 8 GHz.
     - misses return_loss
     - Pad load budgeted at ss: ESD 155 fF, pad metal 25 fF, termination and short 10 fF, CTLE input
       25 fF. A T-coil is the route to the 13 dB stretch.
     - ``rl`` bench at every corner on the extracted ``rx_term`` and ``ctle`` in both
       configurations: 12.09 dB worst, at ss. The stretch is missed at tt, ss and ss_cold (see D2).
   * - R2
     - A calibration short small enough for the pad budget (about 1 kohm) cannot short a live far
       end, so trim ends tens of mV off without a failure.
     - blocks the lane
     - After each search the density must be at most 5 % four codes above and at least 95 % four
       codes below the result, else trim ends with "input not quiet".
     - Logic bench (model with the logic at tt): a live PRBS far end during trim ends "input not
       quiet".
   * - R3
     - An error bit sampled once a word on the CMOS clock lands at a different bit position per
       corner, so the LMS pairs e[n] with the wrong data.
     - blocks adaptation
     - Each error stream is sub-sampled by a CML flip-flop at 2 GHz and deserialised by its own 1:8
       branch.
     - ``errpath`` bench at every corner (see C4), and the logic bench's comparison of every
       error bit of the word with the model's error sign at its position.
   * - R4
     - No corner combined low supply with cold, where VBE is largest.
     - leaves range unchecked
     - Corner ss_cold; slow-corner rows held at both slow corners; device ratings at both
       temperature ends.
     - Every row runs at ss_cold. The ``op`` bench runs every corner at -20 and 105 C, and the
       device_ratings row it prints is still missed (see ``signoff/pending``).
   * - R5
     - Off boost switches leave their capacitors in series with the drain capacitance, so code 0
       keeps 4.4 to 6.6 dB of peaking.
     - misses peaking_bottom
     - The fixed peaking at code 0 is budgeted at 2 dB or less at ss, and the code may switch part
       of the passive capacitor.
     - ``ctle`` bench at both slow corners (schematic): 1.09 dB at code 0 and 13.04 dB at code 15
       at ss.
   * - R6
     - The flight time of the long channel made a lane run 400 to 600 UI.
     - misses the 30-minute aim
     - Transient benches use the channel fit with its bulk delay cut to 1 ns; the lane runs about
       300 UI.
     - The lane runs 296 UI. The whole CI run took 29.5 minutes on 8 cores (commit bed840e).
   * - R7
     - The slicer budget took one-sided terms from a two-sided eye.
     - costs margin
     - Budget per half eye, with a design target of 3 mV residual offset and 60 mV of eye at ss.
     - The ``model`` bench prints the budget per half eye at every corner. The ``offset`` bench
       runs ten mismatch samples at every corner in CI: residual 1.72 to 2.93 mV worst of six over
       the four corners (CI run of c2e0899).
   * - R8
     - The clock phase came from a model without a clock path, and 25 to 35 ps of buffer delay moved
       the sampling point to the eye's edge.
     - misses prbs rows
     - The delay from the clock pins to the sampling instant is measured at the corner and the lane
       bench sets the phase with it.
     - ``lane`` bench prints the phase it used and the eye centre it found: within 4 ps of the
       sampling edge at every corner.
   * - R9
     - ``vtt`` = vcc - 0.8 V forward-biases the CTLE input collectors at ff.
     - costs margin
     - ``vtt`` from a VBE replica; forward VBC checked at the slow corners.
     - See C6 for the replacement rule. The ``op`` bench prints the worst forward VBC, which
       exceeds 0.3 V at full pad swing (see ``signoff/pending``).
   * - C1
     - Each of the ten 1:8 branches divides the 2 GHz clock itself, so at power-up each byte can be
       framed in any of eight phases, and the 128-bit word is scrambled while every row passes.
     - scrambles the word
     - One divider shared by all ten branches, with a reset released synchronously to the 2 GHz
       clock, makes the load strobe and the 250 and 125 MHz clocks, so every branch frames its byte
       alike.
     - With one divider there is no second divider to start apart. A framing run of the branch at
       tt from three divider start states (one of them outside the count) gave the same word
       boundary after reset. Without reset the boundary moves, but alike in every branch.
   * - C2
     - The demux outputs change just after the 2 GHz edge that also clocks the branches, so a branch
       that captures on the rising edge takes the old or the new bit by corner and fan-out.
     - errors in the assembled receiver
     - The branches capture on the falling edge of the converted 2 GHz clock. The lane bench loads the
       clock converter with ten branches and captures the eight converter outputs on the clock edge
       farthest from every data transition, and prints that margin.
     - ``lane`` bench (capture edge and margin), and the project's row branch_capture: one real
       1:8 branch with the shared divider on converter output d0 inside the lane, its bytes compared
       with the bits sent at every corner.
   * - C3
     - Trim needs an idle far end and adaptation a live one, and nothing links the two, so
       adaptation can run on noise and report a trained lane with a useless h1.
     - false "trained" status
     - After trim the sequencer waits in a ready-for-data state until the host sets a start bit, and
       adaptation fails when the data level stays below a stated minimum.
     - Logic bench: an idle far end after trim leaves the logic waiting in "ready for data", and a
       far end too weak for the minimum data level ends "data level low".
   * - C4
     - If the 2 GHz clock chain slows at ss, the error sub-sampler takes the next error decision
       while every data bit stays right, and LMS pairs errors with the wrong data.
     - wrong adaptation
     - A run of both halves with error thresholds at zero and a large known input must show each
       converted error bit equal to the data bit at its stated position, at every corner.
     - ``errpath`` bench and the project's row error_path at every corner. It found the error bits
       one 2 GHz word ahead of the data (serial bits 8m + 8 and 8m + 9), and the logic and the model
       now use those positions.
   * - C5
     - A far end sending 1010 during trim gives each half a constant +A or -A, so trim settles A off
       in opposite directions and both density checks pass.
     - wrong trim
     - Trim also ends "input not quiet" when the mean even and odd trims differ by more than the
       mismatch bound, and the logic bench gets a 1010 far end.
     - Logic bench: a 1010 far end during trim ends "input not quiet" at the even and odd balance
       check.
   * - C6
     - With ``vtt`` = vcc - VBE - 0.2 V the CTLE emitters sit near 0.4 V at ss_cold, so the current
       sources below them saturate.
     - misses headroom at ss_cold
     - ``vtt`` is referenced to ground through a VBE replica (one VBE plus 0.64 to 0.74 V), and the
       CTLE tails are sg13_lv nMOS.
     - Headroom run of the front end at ss_cold and ff with full input swing: forward VBC of the
       input pair 0.18 V at most behind the long channel, tail VDS 0.42 V or more. A short channel
       overdrives the pair above code 4 at ss_cold (0.37 V at code 6), so that mode is limited to
       code 4.

Review of the first lane
------------------------

After the first lane, its netlists, benches and waveforms were read and its CI run repeated. The
findings L1 to L6 below came from that reading, and none eased a limit.

.. list-table::
   :header-rows: 1
   :widths: 5 33 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The model took its pulse from a transient of the transistor front end, the pulse that also
       shapes the lane's eye, so model_agreement compared a computation with itself.
     - model_agreement proves little
     - The model multiplies the channel's full-length response (ABCD chain with the bench
       transmitter and the coupling capacitors, into the measured input impedance) by the front
       end's small-signal response from one AC run at the corner, every boost code in one run. DAC,
       clock-path, latch and noise data come from block runs of the same corner.
     - ``model`` and ``lane`` benches at every corner. model_agreement now compares this model's
       PRBS7 eye with the transistor eye.
   * - L2
     - The ``dfe`` bench took the first select crossing after a clock edge whether the decision
       toggled or not, and started the path at the hold latch.
     - dfe_loop unmeasured
     - A pattern that toggles the measured decision at every measured edge, 25 mV of overdrive, the
       path from the clock edge through slicer, mux, hold latch and follower to the other half's
       select, and a run that fails when a decision or an event is missing.
     - ``dfe`` bench, dfe_loop at every corner.
   * - L3
     - ``esd_pad`` used 3.3 copies of a kit ESD cell, which no layout can draw.
     - rl row on a fiction
     - Three whole 2 kV pairs (137 fF at the pad bias) and a parametric ``dantenna`` for the
       remaining 13 fF. The diode model's series resistance hides most of that 13 fF at 8 GHz.
     - ``rl`` bench at every corner, which also prints the pad capacitance.
   * - L4
     - The lane's DAC codes came from a rounding of h0 and h1 in Python, not from the logic.
     - prbs rows not on real codes
     - The lane command trains the RTL in Verilator against the model of its corner and ties the six
       codes and the boost code that the logic settled on.
     - ``lane`` bench at every corner, which prints the codes and the training time.
   * - L5
     - Code 15 over-equalises the long channel at tt, ff and ss_cold (h1 of -45 to -50 mV).
     - margin
     - The mode table picks each mode's code from the model's worst-corner margin: 15 for the long
       mode and 1 for the short mode (see M1 and M4).
     - ``doc/modes.rst`` (``make modes``, model at every code and corner, extracted front end).
   * - L6
     - ``make lane`` copied the eye plot with a silent skip, the tt and ff peaking figures came from
       runs outside CI, and no supply-current table per block existed.
     - documentation
     - ``make lane`` fails when the plot is missing, every figure names its run, and the ``op``
       bench prints the supply current of every block.
     - README.

Drawn front end
---------------

Drawing ``rx_term`` and ``ctle`` and simulating their extracted netlists raised the findings D1
and D2. They came from the extracted runs made while drawing, not from a separate review, and none
eased a limit.

.. list-table::
   :header-rows: 1
   :widths: 5 33 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The schematic's estimated wire loads (3 fF on each base, 5 fF on each emitter and output)
       were a third of the drawn wiring (about 9 fF on each base, 35 fF on each emitter, 12 fF on
       each output). The first extracted ``ctle`` lost 1.4 dB of top-code peaking, and the crossed
       corner ``ss_rc_bcs`` fell to 10.39 dB.
     - margin at a crossed corner
     - Base and output tracks narrowed and spaced apart, and the degeneration lengthened to
       358 ohm: 11.25 dB at ``ss_rc_bcs`` (extracted, ``signoff sim benches/crossed.toml ctle``,
       outside CI).
     - ``ctle`` bench at ss and ss_cold on the extracted layout in CI.
   * - D2
     - With the drawn blocks, return loss stays under the 13 dB stretch at ss even with no
       ``ctle`` wiring at all (12.50 dB, schematic), because the pad's ESD and metal present
       167 fF at 8 GHz.
     - stretch missed
     - None in this design. The design notes list the attempts under "Drawn termination and
       equaliser". A T-coil or a smaller ESD cell is the route to 13 dB.
     - ``rl`` bench in both configurations, every corner, extracted layout.


Closing the specification
-------------------------

Building the mode table, the circuit faults, the flow and the datasheet raised the findings M1 to
M5. They came from those runs, not from a separate review, and none eased a limit.

.. list-table::
   :header-rows: 1
   :widths: 5 33 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - At the long mode's code 15, h1 is only -8.8 to -47.9 mV against an eye of 226 mV or more, so
       the lane would pass with wrong selects and its eye is measured as if the select were right.
       Only code 0 leaves h1 at a third of h0 at every corner, and its peak-distortion eye is
       -43.5 mV at ss.
     - DFE untested
     - Every lane run compares each mux output with the slicer that the previous bit sent selects,
       and each select line with that bit. ``make dfe-proof`` runs the lane at tt at code 0 on the
       logic's codes and with both h1 slicers at code 0.
     - Rows dfe_mux_selects, dfe_select_lines and dfe_mux_decisions at every corner; the proof's
       result is in the README.
   * - M2
     - The ``ctle`` bench measured only codes 15 and 0, so a bank with its binary weights in reverse
       order passed.
     - fault not caught
     - The bench runs all 16 codes and prints ``boost_monotonic``.
     - Row boost_monotonic at every corner; fault ``boost_order``.
   * - M3
     - Through the stock OpenROAD flow the logic misses setup by 8.43 ns at the slow corner (1.04 ns
       at the fast corner). The 128-bit PRBS mismatch count feeds a 32-bit saturating counter from
       ``clk250`` into ``clk125``, and the LMS sums 16 error samples one after another into an
       18-bit saturating add.
     - misses flow_setup_slack
     - Three flow settings were tried (design notes, "Logic through OpenROAD"). The fix is in the RTL:
       adder trees with a register stage and the checker in one clock domain (see G1 and G2).
     - ``flow`` bench in CI: setup and hold slack positive at both corners.
   * - M4
     - The short mode gains margin up to code 4 (forward VBC 265 mV at ss_cold), but from code 2 on
       dLev + \|h1\| passes the DAC's top code less the trim's room.
     - margin left unused
     - The short mode keeps code 1 (187.1 mV worst-corner margin). A larger DAC step in the short
       mode would be the route to more.
     - ``doc/modes.rst``.
   * - M5
     - The logic bench reads a tt model snapshot made before the equaliser was drawn. Made again
       from the extracted equaliser, it leaves the trained h1 at -17.94 codes against the cursor's
       -14.98, one code outside the bench's tolerance of 2.
     - logic bench on an old model
     - Sign-sign LMS settles where the error signs balance, which the residual ISI moves away
       from the cursor, and one reading wanders about that balance (see G4). The bench now compares
       averages with the model's filtered balance, and the snapshot is made again from the
       extracted equaliser.
     - Logic bench on the new snapshot. The ``model`` and ``lane`` benches train the logic on the
       model of their own corner in every CI run.

Lane with its logic
-------------------

After the logic, the drawn cells, the flow and the mode table landed, the RTL with its bench and
flow, the netlists, the tt lane waveforms and the channel models were read again, and the CI run was
repeated on a clean clone. The findings K1 and G1 to G6 below are closed with the logic and the
flow, and each is covered by the CI run of 832434a. A2 and A3 (follower sinks and latch headroom)
are closed with the clock-path changes and covered by the CI run of a70f1b4. A1 is fixed in the
circuit and covered by the ``op`` bench at every corner and both temperature ends in the CI run of
402145b, where each point starts from the stored lane start of its corner's settings and each
channel state from the pads state's operating point. A4, A5, O1 and O2 of the same reading (energy and the
link budget) are closed under "Energy and link budget" below, and none eased a limit.

.. list-table::
   :header-rows: 1
   :widths: 5 33 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - Two fault builds ran ``make layout`` side by side, and the kit's PCell library writes and
       deletes one fixed file in the temporary folder while it loads. A clean-clone CI run ended
       SIGNOFF FAIL when the build of ``boost_unit_area`` stopped with FileNotFoundError.
     - CI fails at random
     - Each layout process loads the PCell library with ``TMPDIR`` set to a folder of its own.
     - ``tests/test_layout.py``: two ``ctle`` builds at once on one shared temporary folder, three
       rounds, and a build beside a folder that already holds the kit's file name. CI.
   * - G1
     - The PRBS checker's pattern select came from a ``clk250`` flop into the ``clk125`` checker,
       and a 128-step mismatch sum fed a 32-bit saturating add in the same cycle (-8.39 ns at the
       slow corner).
     - misses flow_setup_slack
     - The select enters ``clk125`` through its own flop, load and lock come from an OR-reduction
       of the mismatch, the count is a tree of registered partial counts, and the saturating add
       takes the registered sum a cycle later. The checker also locks on inverted data.
     - ``flow`` bench in CI (0 violations, setup +0.06 ns at the slow corner, hold +0.03 ns at the fast corner in the CI run of 832434a); logic bench PRBS cases, inverted PRBS7 and PRBS31 included.
   * - G2
     - The LMS sum of a period ran through a 16-step serial sum and an 18-bit saturating add in one
       cycle (-8.15 ns slow), and the trim-end checks reached the status in -2.94 ns.
     - misses flow_setup_slack
     - The +1 and -1 updates are two registered population counts, accumulated a cycle later in
       carry-save form. The trim-end and balance checks are registered before they set the status.
     - ``flow`` bench in CI; logic bench (68 checks).
   * - G3
     - ``dac_code`` was combinational from s, the phase and the clipped sums, so the 48 DAC lines
       glitched at every update.
     - glitches on the DAC lines
     - ``dac_code`` and ``boost`` are registers. The settle count covers the added cycle, and
       TRIM_TIMING stores 5, the least count, for any smaller value.
     - ``flow`` bench; logic bench case with a settle count of 2 written.
   * - G4
     - The LMS left h1 1.1 to 1.8 codes from the model's balance point, and the bench read it once
       against h0 ± h1.
     - wrong h1, a bench that hid it
     - A log of every filtered error sample against the model's P(e = 1 | s) showed no offset in
       the loop beyond 0.3 code, which a floating-point loop on the same data shares. The distance
       was the wander of sign-sign LMS on a flat response and, at µ = 1/64, a loop not yet settled
       in 5000 cycles. The error slicer's code is now rounded from dLev + s·h1 as a whole. The bench
       averages h1 and dLev over the last 64 periods of s and compares them with the model's
       filtered balance for the bits sent, within three standard deviations derived from µ and the
       model's slope.
     - Logic bench on the tt snapshot made again from the extracted front end: h1 -15.01 against
       -14.59 (tolerance 4.83) with PRBS7 on the long channel, -12.93 against -12.84 (0.22) on the
       short channel.
   * - G5
     - No skew between ``clk250`` and ``clk125`` was constrained, and the inputs were timed against
       the rising ``clk250`` edge though the branches load on the falling one.
     - scrambles the word on silicon
     - The divider's measured output skew (4.5 ps worst, at ss, from the ``branch`` bench) is added, rounded up to 5 ps, to the uncertainty between the two clocks, and ``data`` and ``err`` are timed from the falling ``clk250`` edge with the branch outputs' measured times (49 to 13 ps ahead of it).
     - ``flow`` bench in CI; ``branch`` bench prints the skew at every corner.
   * - G6
     - ``boost`` followed the mode from reset (code 15 in the long mode), there was no restart short
       of a reset, the checker never locked on inverted data, and a settle count below 4 broke trim.
     - overstress and bring-up faults
     - ``boost`` is 0 until the start bit, CONTROL [3] restarts training from the trim, the checker
       locks on either polarity and shows it in PRBS_LOCK [1], and the settle count is held at its
       minimum of 5.
     - Logic bench cases: inverted PRBS7 and PRBS31, restart after a trained lane, settle count 2,
       boost before and after the start bit.
   * - A1
     - The summer's DC VCE is the equaliser's load drop less the summer's plus one VBE (1.385 V at
       ss_cold), and the signal adds about 1.65 times the single-ended swing. On the long channel at
       code 15 the summer pair reached 1.747 V at ss_cold, and the slicer tails 1.30 V at ff and
       105 C. With the pads straight from the transmitter the equaliser pair itself reached 1.77 V
       at ss_cold and 1.88 V at ff once the summer was fixed.
     - misses device_ratings
     - Equaliser load 196 to 113 ohm (drop 0.42 V), degeneration 358 to 307 ohm and inductor emitter
       resistors 590 ohm to 1.8 kohm to hold the peaking rows, ``vtt`` at 0.38 vcc + 0.62 VBE from
       the replica, and 1.1 kohm between each summer emitter and its tail. The ``op`` bench runs the
       pads, the long channel at code 15 and the short channel at code 15 (its widest, from
       ``make op-sweep``), and prints the worst device of each.
     - ``op`` bench at every corner and both temperature ends, all three states in the CI run of
       402145b: least margin +39.7 / +85.0 mV at tt, +44.1 / +132.9 mV at ss and ss_cold, +20.1 /
       +14.4 mV at ff (-20 / 105 C). CI now runs the pads state, which binds the margin, and ``make
       op-states`` all three (finding B2). ``ctle`` and ``rl`` benches and ``suweq_front`` on the
       redrawn cells; design notes, "Device ratings in every state" and "Op bench from the stored
       start and the pads state".
   * - A2
     - The follower sinks of ``clk_buf`` and ``cml_div2`` passed the sg13_lv rating at ff and
       105 C (1.35 to 1.38 V), because their series rppd were sized at -20 C.
     - misses device_ratings
     - Every follower-sink drop sized at ff and 105 C (at most 1.195 V there) and checked at
       ss_cold and -20 C (at least 0.443 V).
     - ``op`` bench in CI; design notes, "Follower sinks above the sg13_lv rating at 105 C".
   * - A3
     - The slicer and hold-latch tails fell to 0.326 V and the mux tail to 0.378 V at the clock
       crossing at ss_cold, under the 0.35 V that the mirror needs.
     - costs margin
     - A 0.25 V clock from 125 ohm loads and Nx = 2 clock pairs in the 2 mA latches. The tails sit
       at 0.403, 0.404 and 0.396 V at ss_cold in the ``dfe`` bench, which now prints them. The
       slicer setup case (isolated bit, 25 mV of overdrive, ss) is decided right with the bits
       centred on the clock edge, so ``slicer_setup`` is closed.
     - ``dfe`` bench in CI at every corner; design notes, "Latch tails at the clock crossing" and
       "Slicer setup with the new clock".

The same reading asked for CI within 30 minutes and 150 CPU-minutes on 8 cores. The CI run of
832434a took 50.4 minutes and 260.2 CPU-minutes, against 70.1 and 298.9 in the CI run of 0a971ad.
The lane decks start their operating-point search from a stored point of each corner, the logic
bench runs in Verilator, and the flow pads its cells and buffers long nets (design notes, "Lane
operating point at ss_cold on the pipelined logic's codes", the logic bench notes and "Flow run
time"). The CI run of a70f1b4 took 59.7 minutes and 350.4 CPU-minutes, because the ``op`` bench
now runs three states (the short state alone takes 560 to 760 CPU-seconds a run) and the DAC
linearity deck runs at every corner, so the aim stays on the pending list as ``ci_time``. The
CI run of 402145b, with the ``offset`` bench's ten samples added, took 60.3 minutes and 353.0
CPU-minutes, and its ``op`` bench 124 CPU-minutes. The CI run of 483308f met the aim in 20.1
minutes and 126.1 CPU-minutes (T1 under "Energy and link budget").

Lane with ratings and offsets
-----------------------------

After the ratings and offset work, the CI run of 1ef7d64 was repeated on a clean clone, the changed
blocks and benches and the tt lane waveforms were read, and the RTL, its bench and the flow
constraints were read again. The findings B1 to B9 came from that reading, and none eased a limit.

.. list-table::
   :header-rows: 1
   :widths: 5 33 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The mode table, the datasheet's mode table and the BOOST reset values came from the
       equaliser before its 113 ohm load, and ``make modes`` stopped at ss. Its short-channel VBC
       deck read 0.82 V at tt because ``padn`` climbed to 3.76 V in the last nanosecond.
     - the mode table is wrong
     - The bench transmitter's behavioural sources hold their last level (the B-source pwl carried
       its last edge on and drove the pads above ``vcc``), and a VBC transient that stops at 4 ps
       runs again at 2 ps. ``make modes`` at all four corners on the present blocks keeps the long
       mode at code 15 (57.6 mV worst-corner margin, at ss) and moves the short mode from code 1
       to code 3 (181.2 mV, at ff). ``boost_short`` in ``rtl/rx_regs.sv``, ``BOOST`` in the model,
       the datasheet and the README follow, and the logic bench's tt snapshot was made again from
       the present front end, on which code 3 fits the DAC.
     - ``doc/modes.rst`` (runs ``build/modes/{tt,ss,ss_cold,ff}``); ``tests/test_lane.py`` (a
       source holds its last level, in text and in ngspice); logic bench and ``lane_short`` on
       code 3; design notes, "Mode table on the present equaliser".
   * - B2
     - CI took 34.7 minutes and 204 CPU-minutes on 8 cores (CI run of 1ef7d64), and the ``op``
       bench 72 of them, for three states whose least rating margins differ by at most 0.5 mV.
     - CI misses its aim
     - CI runs the pads state, which binds the ratings, at both temperature ends of every corner.
       ``make op-states`` runs all three states, and the README keeps their last figures.
     - CI times recorded by ``.ci/run``: the CI run of c2e0899 took 51.4 minutes and 349.4
       CPU-minutes on 8 cores, its ``op`` bench 36.4 CPU-minutes against 124 in the CI run of
       402145b, while the ``offset`` bench's samples at every corner added 60. The aim was met
       later (T1 under "Energy and link budget").
   * - B3
     - The README gave its results 310 lines down, after every section on how the lane is built.
     - documentation
     - A headline table after the block diagram, generated by ``suweq.results`` from the run
       folders, with each row of the specification, its limit, its worst corner and figure.
     - ``tests/test_results.py`` (worst corner of unequal figures in both orders, a missing
       bench); README from the CI run.
   * - B4
     - PRBS_ERRORS had no clear, and the checker counted the word that lost the lock and the two
       after it. A restart with the far end idle added about 190 errors (219 in the logic bench's
       restart case on the earlier counting).
     - a clean link reports errors
     - PRBS [1] clears the count (write 1, reads 0). A word's count is held a cycle and added only
       while the lock stands and the next word keeps it, so no word is counted while unlocked.
     - Logic bench: ``prbs7_lock_loss`` (5 planted errors counted exactly across a lost lock, 0
       after the clear), ``restart_after_training.prbs_clear`` and ``.unlocked_errors``.
   * - B5
     - A restart left the LMS pipeline's update flags set, so h1 and dLev read -0.94 codes in
       "ready for data" and the release put trim ± h1 on the DACs.
     - wrong codes after a restart
     - The restart clears the update flags of the three stages ahead of the accumulators.
     - Logic bench: ``restart_after_training.ready_lms``, ``.ready_codes`` and ``.release_codes``.
   * - B6
     - Selecting PRBS31 in CONTROL (0x4) on a trained short-channel lane cleared the mode bit and
       moved ``boost`` from 1 to 15 while STATUS read trained.
     - wrong equalisation on a live lane
     - The PRBS select is bit 0 of its own register PRBS (0x07), and CONTROL holds start, mode and
       restart.
     - Logic bench: ``prbs_select_on_trained_short`` (mode, boost and status unchanged, PRBS31
       locked with 0 errors).
   * - B7
     - The register table had unfilled BOOST reset values, said TRIM_TIMEOUT counts from reset
       only and left out that a µ shift above 8 acts as 8.
     - documentation
     - One row per address in the README and the datasheet, reset values as numbers.
       ``suweq.registers`` compares both tables with ``rtl/rx_regs.sv``.
     - ``tests/test_registers.py`` in CI (both documents, the bench's addresses, garbled inputs).
   * - B8
     - The ``offset`` bench drove each slicer through an ideal controlled source from the
       equaliser's output, an ideal amplifier between two blocks of the lane.
     - a bench outside the rules
     - A floating differential source behind the far end's 50 ohm resistors drives the pads, and
       the six slicers sit on the equaliser outputs with the lane's 30 fF of wire. Each trip is
       referred to the slicer input through the equaliser output of the same sweep. At tt the
       figures moved by under 0.2 mV (design notes, "Offset bench on the lane's wiring").
     - ``offset`` bench in CI at every corner (rows ``offset_residual`` and
       ``offset_residual_corners``, CI run of c2e0899); ``tests/test_offset.py`` (the trip referred
       through the equaliser output, a source or output that does not rise, a sweep that misses
       zero).
   * - B9
     - The only proof that the ±h1 slicers correct errors ran on an uncommitted revision of the
       logic, and in CI the long mode never splits its ±h1 slicers.
     - the DFE's function rests on code that is not the product
     - ``make dfe-proof`` ran again on the committed logic of 1ef7d64 at tt: on the logic's codes
       0 errors in 264 bits with 74 split decisions and an eye of 25.27 mV (model 25.09 mV), and
       with both h1 slicers at code 0, 9 errors and an eye of -5.37 mV (model -5.72 mV).
     - ``make dfe-proof`` (runs ``build/dfe_proof/boost0`` and ``build/dfe_proof/boost0_no_h1``,
       transistors, extracted front end), recorded in the README and the datasheet.

Energy and link budget
----------------------

The findings A4, A5, O1 and O2 of the review of the lane with its logic are taken up here, with
the CI time that the issue of ratings and offsets left open (T1). None eased a limit, and each is
covered by the CI run of 483308f on a clean clone, which ended SIGNOFF PASS on both
configurations. P1 changes the datasheet alone.

.. list-table::
   :header-rows: 1
   :widths: 5 33 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A4
     - The lane spent 18.1 pJ/bit at tt. The error path (2 mA hold latches, five 1 mA
       sub-samplers) delivers one sign at 2 GHz, the 4 to 2 GHz divider ran 2 mA latches, and each
       converter's divider drew 1.33 mA from ``vcc``.
     - costs margin (18.1 of 20 pJ)
     - Hold latch and sub-samplers at 0.25 mA, the 4 to 2 GHz divider's latches at 0.5 mA with the
       current moved to the followers of the 22-latch clock line, and the converters' dividers at
       three times the impedance with the same speed-up capacitor, each size argued beside its
       device. The DFE loop, CTLE and clock buffer are as they were. The converters' duty error
       rose to 3.0 % at ff and 3.4 % at ss_cold in their characterisation deck, which no row
       covers.
     - ``energy_per_bit`` 14.90 pJ at tt and the own stretch row ``energy_goal`` (15 pJ) met, every
       other row held at every corner (CI run of 483308f); supply current per block in the README.
   * - T1
     - The CI run of c2e0899 took 51.4 minutes and 349.4 CPU-minutes on 8 cores, so a 2-core
       machine would not land it within 120 minutes.
     - CI cannot land
     - The lane, lane_short and model benches share a corner's model, the logic runs share their
       builds, the lane run ends at 19 ns with the branch's reads inside its window, the branch
       deck takes longer steps between edges, the offset bench runs a sample in ngspice sessions,
       and the flow runs beside the tests and the sign-off. No row lost a bit, sample or corner.
     - CI run of 483308f: 20.1 minutes and 126.1 CPU-minutes (design notes, "CI time with shared
       builds and the flow beside the sign-off"); ``tests/test_model_cache.py`` and
       ``tests/test_flow.py`` (a second run reads the first, a changed input builds anew, a failed
       build leaves no mark, two benches at once build once).
   * - O1
     - The long channel's COM with the usual far end (SNR 27 dB, 0.05 UI deterministic and
       0.01 UI random jitter, one DFE tap) is about 2 dB at 1e-12, while the model reported 86 mV
       of half-eye margin at ss with neither transmitter noise nor deterministic jitter.
     - margins overstated
     - The voltage budget adds the transmitter's noise through the pulse, the random jitter
       through the eye's slope and the eye lost over the deterministic jitter and half the duty
       error, and the bathtub spreads the sampling instant over all of them. Every value is a
       stated constant or a block bench's figure (README, Model). The long channel at code 15 now
       keeps 10.1 mV and 0.191 UI at ss. The long channel's COM from pychopmarg is 2.41 dB beside
       the model's 1.57 to 2.50 dB of half eye over budget at code 12.
     - ``tests/test_model.py`` and ``tests/test_pda.py`` (each budget term on known pulses,
       garbled inputs); model bench in CI at every corner; ``make com`` and ``make touchstone``
       outside CI (``tests/test_touchstone.py``).
   * - O2
     - 2048 to 16384 UI of pulse record moved the ss long eye by -3.6 %.
     - figure depends on a setting
     - The eye sums cursors -3 to 1024 of a 4096 UI record. Doubling the count moves the ss long
       eye from 161.07 to 160.49 mV (-0.36 %).
     - Design notes, "Post-cursors of the eye" (model runs at ss); ``tests/test_pda.py``.
   * - A5
     - At code 15 the long mode's h1 is small, the code was chosen on voltage margin alone, and no
       bench drove a clock with duty-cycle error.
     - margin and intent
     - ``clk_duty`` bench (``clk_buf`` at 45 % and 55 % input duty, 6.3 ps at the slicers) feeds
       the timing budget at every corner. Each mode takes the code of the best worst-corner share
       of margin in voltage and time, and the mode table prints h1 against the code. The long
       mode moves to code 12 (12.9 mV and 0.234 UI at ss). A lane with a 45 % duty clock at tt
       made 0 errors in 264 bits with an eye of 194.19 mV.
     - ``make modes`` (runs ``build/modes/{tt,ss,ss_cold,ff}``, ``doc/modes.rst``);
       ``tests/test_modes.py``; ``make lane-duty`` (run ``build/lane_duty``, code 15, before the
       move to code 12); the lanes of CI at code 12.
   * - P1
     - ``rst_n`` released with the supplies trims before ``vtt`` has charged the board's 200 nF
       through about 1 kohm (1.0 to 1.15 ms).
     - bring-up fault
     - Datasheet, "Bring-up": hold ``rst_n`` low 1.5 ms.
     - Computed from the replica's resistors; no bench runs power-up.
