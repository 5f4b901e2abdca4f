suweq 16 GBd NRZ receiver lane
==============================

suweq is one receiver lane for a 16 GBd NRZ link between accelerator cards in IHP SG13G2. It
takes a differential signal from two pads, equalises it, decides every bit with a half-rate
one-tap DFE and hands a 128-bit word to the core at 125 MHz. It trains itself after reset: the
logic trims every slicer's offset with the input shorted, then adapts the DFE tap h1 and the data
level dLev by sign-sign LMS. Two channel modes are supported, a 4 dB board trace (short) and a
16 dB twinax cable (long), both as loss at 8 GHz. A PRBS7 and PRBS31 checker is built in.

The IP is delivered as SPICE subcircuits for the analog path (`blocks/`), gdstk layout scripts for
the termination and the equaliser (`layout/`), synthesisable SystemVerilog for the logic
(`rtl/`), and a Python model of the lane (`suweq/model.py`). The channels used here are the
project's own models, and no compliance with a standard is claimed.

Key figures
-----------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Data rate
     - 16 Gb/s NRZ, half-rate sampling on an 8 GHz clock
   * - Channels
     - 4 dB (short) and 16 dB (long) at 8 GHz, AC-coupled with 100 nF a side
   * - Output
     - 128-bit word at 125 MHz, serial order, ``word[0]`` oldest, with 32 error signs
   * - Equaliser
     - hybrid passive/active CTLE, 4-bit boost, then a loop-unrolled one-tap DFE
   * - Supplies
     - ``vcc`` 2.5 V and ``vdd`` 1.2 V, both ±5 %
   * - Temperature
     - -20 to 105 °C
   * - Energy
     - 14.90 pJ/bit at tt, lane and ten 1:8 branches (transistors, CI run of 483308f), logic not included
   * - Training
     - 41.8 µs from reset at every corner (model with the logic, RTL pipelined for the flow)
   * - Drawn area
     - ``rx_term`` 2168.8 µm², ``ctle`` 5634.1 µm² (extracted layout)

Block diagram
-------------

::

   padp/padn ─ ESD ─ 50 Ω term ─ CTLE ─┬─ even half: slicers +h1, −h1, dLev ─ mux ─ hold ─ 1:4 ─ 4 × cml2cmos ─ 4 × 1:8 ─┐
   (vtt from a VBE       (boost b3..b0)  │                 sel ◄── odd hold                                                 ├─ rx_logic ─ word[127:0]
    replica, cal_short)                  └─ odd half:  slicers +h1, −h1, dLev ─ mux ─ hold ─ 1:4 ─ 4 × cml2cmos ─ 4 × 1:8 ─┘   gearbox, PRBS,
   error: each dLev slicer ─ hold ─ 2 GHz sub-sampler ─ cml2cmos ─ 1:8 ─ err[15:0]                                           training, registers
   clkinp/clkinn 8 GHz ─ clock buffer ─ slicers and holds ─ ÷2 ─ ÷2 (2 GHz) ─ demux, sub-samplers ─ cmos_div8 (250 and 125 MHz)

The equaliser is an RC high-pass of rppd and cap_cmim in front of one emitter-degenerated npn13G2
pair with a folded active-inductor load. A 4-bit bank of matched cap_cmim units across the emitters
sets the boost. Each DFE half has two slicers at +h1 and -h1, whose outputs a CML mux selects by
the other half's last decision, and a third slicer at the data level that gives the error sign.
The even half samples on the rising edge of the 8 GHz clock and the odd half on the falling edge.
Every slicer threshold is an 8-bit current DAC code from the logic.

Pins and supplies
-----------------

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - ``padp``, ``padn``
     - in
     - line input, AC-coupled on the board, 100 Ω differential termination to ``vtt`` inside
   * - ``clkinp``, ``clkinn``
     - in
     - 8 GHz clock, 300 mVppd into 50 Ω a side, phase set by the system's clock source
   * - ``iref``
     - in
     - 250 µA bias reference into the lane's mirror
   * - ``rst_n``
     - in
     - asynchronous reset of the logic and the ÷8 divider, active low, held after power-up as
       "Bring-up" gives
   * - ``reg_address``, ``reg_write_data``, ``reg_write``
     - in
     - register writes on a rising ``clk250`` edge (8, 32 and 1 bits)
   * - ``reg_read_data``
     - out
     - register read, combinational (32 bits)
   * - ``word``, ``word_err``
     - out
     - 128 data bits and 32 error signs on ``clk125``
   * - ``clk250``, ``clk125``
     - out
     - clocks of the logic from ``cmos_div8``, rising edges aligned
   * - ``vcc``
     - supply
     - 2.5 V ±5 % for the CML path, the termination replica and the converters' followers
   * - ``vdd``
     - supply
     - 1.2 V ±5 % for the 1:8 branches, the converters' CMOS stages and the logic
   * - ``vss``
     - ground
     - one substrate ground

Between the analog lane and the logic the interface is internal: the eight 2 Gb/s CMOS streams
``d0`` to ``d7``, the error streams ``err0`` and ``err1`` and the 2 GHz clock ``ck2g`` feed the ten
1:8 branches, the logic drives the 48 DAC code bits, the boost code ``b3..b0`` and ``cal_short``.
``d0`` to ``d7`` carry serial bits 8m to 8m + 7. ``err0`` carries the even half's error sign of
serial bit 8m + 8, and ``err1`` the odd half's of bit 8m + 9.

Bring-up
--------

Hold ``rst_n`` low after power-up until ``vtt`` has settled. ``vtt`` charges the board's coupling
capacitors, 200 nF in common mode, through the termination replica (1.55 kΩ to ``vcc`` beside
2.5 kΩ and a diode to ``vss``, about 0.97 kΩ) and the two 50 Ω terminations in parallel. The time
constant is 0.20 ms with the resistors at their typical value and 0.22 ms at their high corner,
and ``vtt`` comes within 10 mV of its level about five time constants after the supplies, 1.0 to
1.15 ms. Hold ``rst_n`` low for at least 1.5 ms after ``vcc`` and ``vdd`` are within their range,
which also covers coupling capacitors up to 25 % above 100 nF, and scale the time in proportion
for other values. Until ``vtt`` is up the equaliser's input pair has no headroom and passes
nothing, so a trim taken earlier runs with the equaliser off and its output at the wrong common
mode, and must be repeated with a restart. These figures are computed from the replica's
schematic values; no bench of the project simulates the power-up.

After ``rst_n`` is released the logic asserts ``cal_short``, holds the boost code at 0 and trims
the six slicers one at a time. The far end must be idle during the trim. When STATUS reads 1
("ready for data") the far end can start sending, and you set the start bit in CONTROL with the
mode bit for the channel. Only then does the logic release ``cal_short`` and apply the mode's boost
code, so that no far end drives the equaliser at a code its channel does not need. It waits
BOOST_WAIT cycles and adapts h1 and dLev. STATUS reads 3 ("trained") when adaptation ends.

To check the link, write PRBS with the far end's pattern in bit 0 and 1 in bit 1, which clears
PRBS_ERRORS, and read PRBS_LOCK and PRBS_ERRORS. The count reads 0 from the second ``clk250``
edge after the write. Clear the count once the lane reads trained, because bit errors of the
adaptation are counted too. The checker counts only while it is locked. A word with more than 32
errors drops the lock, and neither that word nor the word before it is counted, so a far end that
stops or restarts adds no errors. The checker also locks on inverted data, as after a swap of P and
N on the board, and then sets PRBS_LOCK [1].

The PRBS select has a register of its own, so that checking the link never writes CONTROL. Every
CONTROL write sets the mode bit, and on a trained lane a write that changes it moves the boost code
at once while STATUS still reads trained, so write CONTROL with the mode of the channel each time.

Write CONTROL with the restart bit set, and the mode bit, to train again from the trim without a
reset. The other registers keep their values. The restart sets h1 and dLev to 0 and drops the
updates still in the LMS pipeline, so "ready for data" shows codes equal to the trims and the
release applies the trims alone. Every phase has a time-out, and a failure leaves its code in
STATUS with the failing slicer.

Modes
-----

The boost code of each mode sits in the BOOST register. Each mode takes the code whose lesser
share of margin over budget, in voltage and in time, is largest at its worst corner, as the page
"Boost modes" (``doc/modes.rst``) describes with the figures of every code.

.. list-table::
   :header-rows: 1

   * - Mode
     - Boost code
     - h1 over the corners (mV)
     - dLev over the corners (mV, DAC code)
     - Worst half-eye margin (mV, UI)
     - Least PDA eye (mV)
     - Least bathtub width at 1e-12 (UI)
   * - long (0)
     - 12
     - -14.4 to 0.1
     - 138.9 to 166.4 (53 to 57)
     - 12.9 and 0.234 at ss
     - 155.6 at ss
     - 0.266 at ss
   * - short (1)
     - 3
     - -76.4 to -56.8
     - 215.0 to 247.5 (81 to 87)
     - 110.2 at ff, 0.452 at ss_cold
     - 405.6 at ff
     - 0.484 at ss_cold

The figures come from the model with the link budget of "Margins and what they assume" under
Results (``make modes``, runs ``build/modes/{tt,ss,ss_cold,ff}``, schematic blocks with the
extracted front end). Under the earlier budget, which counted neither the far end's noise and
jitter nor the clock's duty error, the long mode took code 15. Code 12 leaves 12.9 mV and 0.234 UI
at ss where code 15 leaves 10.1 mV and 0.191 UI. In the long mode the DFE adds 0.2 to 28.9 mV to
the peak-distortion eye, and in the short mode 113.6 to 152.8 mV. The short mode's forward VBC at
the equaliser's input pair stays at 129 mV or less (ss_cold), within the 0.3 V bound. Code 4 and
above would add margin on the short channel, but dLev + \|h1\| would then pass the DAC's range less
the room that the trim needs (128 codes at ss_cold against 117). The transistor lanes of CI run
both modes at these codes (Results).

Registers
---------

The registers are 32 bits wide and sit on the ``clk250`` register port. Bits that the table does
not name read 0 and ignore writes.

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Fields (reset value)
   * - 0x00
     - CONTROL
     - [0] start (0), [1] mode, 0 long or 1 short (0), [3] restart, a one-cycle pulse (reads 0)
   * - 0x01
     - BOOST
     - [3:0] long-mode code (12), [7:4] short-mode code (3)
   * - 0x02
     - TRIM_TIMEOUT
     - [19:0] ``clk250`` cycles that the whole trim may take, counted from reset or restart (10000)
   * - 0x03
     - TRIM_TIMING
     - [3:0] settle cycles, a value below 5 stored as 5 (6), [15:8] cycles a window (32)
   * - 0x04
     - BOOST_WAIT
     - [15:0] ``clk250`` cycles from the release of ``cal_short`` to adaptation (250)
   * - 0x05
     - ADAPT_CYCLES
     - [19:0] ``clk250`` cycles of adaptation (5000)
   * - 0x06
     - ADAPT_SETUP
     - [3:0] µ shift, µ = 2^−shift code, a shift above 8 acting as 8 (4, µ = 1/16 code), [15:8]
       even and odd mismatch bound in codes (8), [23:16] dLev minimum in codes (16)
   * - 0x07
     - PRBS
     - [0] checker pattern, 0 PRBS7 or 1 PRBS31 (0), [1] clear PRBS_ERRORS, write 1 (reads 0)
   * - 0x08
     - STATUS (read)
     - [3:0] status, [6:4] failing slicer, 7 for the even and odd balance, [8] ``cal_short``,
       [15:12] ``boost``
   * - 0x09
     - CODES_LOW (read)
     - [31:0] DAC codes of slicers 0 to 3, slicer i in bits 8i + 7 to 8i
   * - 0x0A
     - CODES_HIGH (read)
     - [15:0] DAC codes of slicers 4 and 5
   * - 0x0B
     - TRIMS_LOW (read)
     - [31:0] trims of slicers 0 to 3, as CODES_LOW
   * - 0x0C
     - TRIMS_HIGH (read)
     - [15:0] trims of slicers 4 and 5
   * - 0x0D
     - LMS (read)
     - [15:0] h1, [31:16] dLev, both signed in codes × 256
   * - 0x0E
     - PRBS_ERRORS (read)
     - [31:0] bit errors counted while the checker is locked, saturating
   * - 0x0F
     - PRBS_LOCK (read)
     - [0] locked, [1] locked on inverted data

.. list-table::
   :header-rows: 1

   * - Status
     - Meaning
   * - 0, 1, 2, 3
     - trimming, ready for data, adapting, trained
   * - 8
     - input not quiet: the far end was not quiet during trim
   * - 9
     - trim at range end: an offset beyond the DAC's range
   * - 10
     - trim time-out
   * - 11
     - data level low: the signal is too weak for the mode
   * - 12
     - level out of range: dLev + \|h1\| passes the DAC's top code

Results
-------

Every figure comes from ngspice 45 with the kit's models, from the model built on such
simulations, or from the logic in Verilator and Icarus. ``rx_term`` and ``ctle`` are their extracted layouts
(Magic, capacitance only) in every bench that holds them, and every other block is its schematic
with estimated wire loads and junction areas. A short run proves no low error rate: each lane run
compares a few hundred bits, and ngspice's devices are silent in transient, so no noise or jitter
is simulated. A BER from the model is an estimate under the link budget below, summer and latch
noise not included.

The corners are tt (27 °C, nominal supplies), ss (slow devices, supplies 5 % low, 105 °C), ss_cold
(slow devices, supplies 5 % low, -20 °C) and ff (fast devices, supplies 5 % high, -20 °C). Rows
held only at the slow corners or at tt say so in the limit column.

The tables below come from the run folders of the CI run of 483308f.

.. include:: results.rst

Margins and what they assume
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model's margins assume a far end with 0.4 V peak into the matched line, 27 dB of SNR, 0.05 UI
peak to peak of deterministic jitter (dual Dirac) and 0.01 UI rms of random jitter, 0.5 ps rms of
random jitter on the 8 GHz clock, and a clock duty of 45 to 55 %, which ``clk_buf`` passes to the
slicers as 6.3 ps of duty-cycle error. The half-eye margin is half the peak-distortion eye over
cursors −3 to 1024 less the voltage budget: Q = 7.03 times the power sum of the front end's noise,
the far end's noise through the pulse and the random jitter through the eye's slope, the eye lost
to the deterministic jitter and half the duty error either side, 8 mV of residual offset, half an
LSB and half the latch sensitivity. The timing margin is the width of the bathtub at 10⁻¹², with
all of that noise and jitter, less the 2 ps latch aperture. The design notes (section "Link budget
of the model") give every term.

.. list-table::
   :header-rows: 1

   * - Long channel, code 12
     - tt
     - ss
     - ss_cold
     - ff
   * - Half-eye margin (mV)
     - 22.1
     - 12.9
     - 22.2
     - 21.2
   * - Timing margin (UI)
     - 0.301
     - 0.234
     - 0.266
     - 0.333
   * - Half eye over the voltage budget (dB)
     - 2.50
     - 1.57
     - 2.29
     - 2.47

The figures come from the model on schematic blocks with the extracted front end (``make modes``,
runs ``build/modes/{tt,ss,ss_cold,ff}``). As an outside cross-check, COM of the long channel's
Touchstone model with the same far end, COM's own CTLE and one DFE tap is 2.41 dB (pychopmarg
3.4.0, ``make com``, parameters in the design notes). COM's receiver is not the lane's, and the two
differ by up to 0.84 dB over the corners. No compliance with a standard is claimed.

DFE at a low boost code
~~~~~~~~~~~~~~~~~~~~~~~

At the long mode's code 12 the long channel leaves little h1, so the lane would pass with a wrong
select. Every
lane run therefore checks each mux output against the slicer that the previous bit sent selects.
The DFE's own effect is shown at code 0, where the long channel's h1 is largest (``make
dfe-proof``, tt, transistors with the extracted front end, outside CI, on the committed logic of
1ef7d64, runs ``build/dfe_proof/boost0`` and ``build/dfe_proof/boost0_no_h1``):

.. list-table::
   :header-rows: 1

   * - Run at code 0, tt
     - Bit errors (bits)
     - Split decisions
     - Wrong mux outputs
     - Eye (mV, UI)
     - Model eye (mV)
   * - logic's codes (+h1 11, -h1 -11, dLev 14)
     - 0 (264)
     - 74
     - 0
     - 25.27, 0.479
     - 25.09
   * - both h1 slicers at code 0
     - 9 (264)
     - 2
     - 0
     - -5.37, 0
     - -5.72

Plots
-----

.. figure:: img/channel_loss.png

   Loss of the two channel models (model).

.. figure:: img/eye_tt.png

   Eye at the selected latch inputs at tt, long channel (transistors, extracted front end).

.. figure:: img/bathtub_long_ss.png

   Bathtub of the long channel at ss with the budget's noise and jitter (model, estimate, run
   ``build/h_budget/model_ss``).

.. figure:: img/training_tt.png

   Training trace of the logic bench at tt (model with the logic).

.. figure:: img/layout_ctle.png

   Layout of the equaliser.

.. figure:: img/layout_rx_term.png

   Layout of the termination with its level shifter.

.. figure:: img/flow_rx_logic.png

   ``rx_logic`` after the OpenROAD flow.

Known limits and open rows
--------------------------

The lane is not released. ``signoff run --release`` fails on every item of ``signoff/pending``,
and these are the ones a user of the IP should know:

.. list-table::
   :header-rows: 1

   * - Item
     - State
   * - Device ratings (specification row)
     - Met at every corner and both temperature ends: least margin +14.5 mV at ff and 105 °C with
       the pads straight from the transmitter at boost code 15 (CI run of 483308f). That state
       bound the margin in the last run of all three states, where the long channel at its code
       and the short channel at code 15 lay within 0.5 mV of it and never below (``make
       op-states``, CI run of 402145b, with the long mode then at code 15).
   * - Residual offset after trim (specification row)
     - Met at every corner in CI: 1.76 to 2.73 mV at tt, 1.72 to 2.49 mV at ss, 2.48 to 2.93 mV at
       ss_cold and 1.91 to 2.91 mV at ff, worst of six over ten mismatch samples, against 8 mV (CI
       run of 483308f, static bench driven at the pads, schematic slicers, extracted ``rx_term``
       and ``ctle``). Some trim trials of eleven samples were read from code steps in a transient. The static bench has no clock edge, and the latches'
       self-heating leaves 2 to 6 mV of decision memory at code 0 in the transient benches.
   * - Return loss, 13 dB stretch
     - Met only at ff (11.98 dB worst at ss, CI run of 483308f). The pad's ESD and metal limit it.
   * - Forward VBC
     - 0.64 to 0.78 V at full-scale DAC codes, 0.38 to 0.42 V outside the full-scale half on the
       long channel at its code (demultiplexer and error sub-sampler, CI run of 402145b). No row
       gates it.
   * - Error rate
     - Each transistor run compares a few hundred bits. A low BER is shown only by the model's
       estimate, under its stated noise and jitter.

The design notes (``doc/design_notes.rst``) and the design review (``doc/design_review.rst``) give
the cause of each and what was tried.
