Design review
=============

The plan of the slice was reviewed before any circuit was designed, by reviewers who had no part
in it and who were given only the specification and the plan. They worked concrete cases at the
worst corner and reported only faults they could show with a failing case. The plan was fixed
after the review, and the table below keeps each finding with the test or run that now covers it.

A second reading of the plan later found four more cases, listed after the first table. Nothing
was simulated for that reading, so each case was checked against the design as built. The design's
departures from the plan were then reviewed in their turn, by a reviewer who had no part in them,
with short simulations at the worst corner; the third table keeps those findings.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R1
     - high
     - A CML-level clock on the grounded switch gates never turns the off switch off, so the
       track pair keeps steering during hold and decisions carry memory of the last symbol.
     - Rail-to-rail switch clocks from rx_clkbuf, specified by levels and edge rate. The latch
       model's current functions are fitted per branch.
     - ``slicer_r1`` at ss_hot, ss_cold and ff_cold (off-phase current, memory test);
       ``clkbuf_levels`` at every corner (levels, edges, duty error).
   * - R2
     - high
     - A static offset current into a master node fights the held decision, so outer symbols
       read right in track fall back in hold.
     - The offset current returns through the master's track switch and flows only in track.
       Swing of at least 0.4 Vppd, loop gain of at least 2, DAC full scale at most 0.7 of the
       track current.
     - ``slicer_dac`` at every corner with the real rx_idac. The model bench sets each
       slicer's trip point at its trained code, the mean of a rising and a falling ramp of
       decisions on the schematic, against the model's own, the DAC curve plus the latch
       tables' trip point (row ``dac_model_error``, at most 2 mV at every corner).
   * - R3
     - high
     - Codes found on a model with nominal DAC steps leave the DAC's own mismatch as residual.
     - Each seed measures the DAC's unit currents on transistors and hands them to the model.
     - Offset bench at ss_hot and ss_cold: each DAC's bit currents and each slicer's offset
       mirror from operating points, the model's residual printed beside the transistors'
       (``model_residual_diff_mv``). The model misses by up to 5.3 mV at ss_cold and 7.9 mV
       at ss_hot, against the 1 mV aimed at, and stays listed as pending.
   * - R4
     - high
     - With every threshold at zero after calibration the checker can't lock on whole symbols.
     - Checker synchronisation on the middle slicers' MSB stream, then level tracking with the
       pattern known, then a whole-symbol check; a failed training reports the time cap.
     - Logic bench (17 cases, closed around the link model on a closed-form latch): DAC scales
       of 0.7 and 1.4 times nominal pass, the silent line ends in the checker time-out (status
       3) and a noisy line in a failed symbol check (status 5), each within the 60 us cap that
       the model then reports as ``train_time_us``.
   * - R5
     - high
     - A divider reset from the logic stops the logic's own clock, and an asynchronous release
       leaves bank B at either +62.5 or -62.5 ps from bank A.
     - rx_clkbuf resets its dividers from rst_n, synchronised at 8 GHz, bank B released half a
       cycle after bank A.
     - ``clkbuf_r5`` at ss_cold and ff_cold, rst_n released at 16 offsets across one period.
   * - R6
     - high
     - Nothing set the sampling phase or the boost code.
     - The model bench scans boost and phase in 1/32 UI steps, with the measured clock delay.
     - Unit tests of the phase picker on a known eye and on its mirror image; the lane uses the
       model's boost and phase at every corner. ``make phase-sweep`` at tt: no errors at +0.1 UI,
       26 in 136 at -0.1 UI, because the model leaves out the latch's aperture (open).
   * - R7
     - medium
     - Each divider ran on the launching edge, so the demultiplexer sampled near the data edge.
     - Dividers on the opposite edge; 20 ps setup and hold budget.
     - The lane prints ``demux_margin_ps`` at every corner; ``demux_timing`` with wire loads
       doubled.
   * - R8
     - high
     - On a long outer run with full boost, the CTLE's input pair and tail leave saturation at
       the slow corners.
     - The CTLE takes the termination's mid-taps and runs near 0 dB at DC.
     - ``ctle_r8`` at ss_hot and ss_cold. The headroom row is missed; see the last section.
   * - R9
     - high
     - The runs overran the CPU budget, and the undamped package rang for 20 ns.
     - Short offset searches, damped decoupling, the Fokker-Planck equation on a graded grid.
     - Every bench prints ``cpu_s``; the lane starts comparing 3.5 ns after the clock starts.
   * - R10
     - medium
     - DAC range and step were checked at the easy corners.
     - Full scale checked at the highest-gm corner, the step at the lowest-gm corner.
     - ``dac_full_scale`` and ``dac_step`` rows of the model bench at all four corners, from the
       slicers' decisions at the CTLE's common mode, referred to the slicer input.
   * - R11
     - high
     - The mismatch bench either fails for good on a sample sigma under 12 mV, or passes with
       draws that never reach the devices.
     - Per-device draws scaled to a sample sigma of exactly 12 mV, read back from the netlist.
     - Offset bench: ``vth_sigma_mv`` read back from the simulated deck, ``raw_sigma_mv``
       beside it, the bench's own check that the raw trip points spread by at least the drawn
       12 mV, and unit tests of that check with no mismatch and with shared pair draws (M7).

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - Case
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - S1
     - high
     - A DAC sized for the largest threshold plus four sigma leaves only 33 mV for offset once
       level tracking moves an outer slicer to the +3 level at 200 mV, so a slicer with 100 mV
       of offset saturates and its threshold lands 33 mV short.
     - The offset path was sized for the largest tracked level plus four sigma of offset, at
       least 300 mV at the slicer input at every corner. A saturated code is to be reported as
       a failure by the level tracking.
     - ``dac_full_scale`` (model bench, decisions in lane context) and ``slicer_dac`` full-scale
       rows, at least 300 mV at every corner. Logic bench cases with four sigma of offset of
       either sign train and pass, and an offset beyond full scale ends with the saturated
       slicer named (status 14).
   * - S2
     - high
     - With data already present at reset, a middle slicer 28 mV off still toggles evenly, so
       calibration keeps its code and training passes with the offset left in.
     - After checker lock, the logic also sets each middle threshold halfway between its tracked
       -1 and +1 levels.
     - Logic bench case with data present from reset and a 28 mV middle-slicer offset: trained,
       with the middle trip points at -2 mV and 0 mV.
   * - S3
     - high
     - The phase of clk2g and the valid windows of da and db were undefined, so the logic could
       sample db while it changes.
     - clk2g is a buffered copy of pha2, so da (retimed on pha0) and db (retimed on phb0) are
       both mid-window at its rising edge.
     - The lane prints ``clk2g_setup_ps`` and ``clk2g_hold_ps``, the worst setup and hold of
       all 24 outputs at clk2g, on transistors at every corner. Applying them as input delays
       in the flow waits for the flow.
   * - S4
     - medium
     - Bank A's samples fall on only two phases of a 4 GHz ripple, 180 degrees apart, so a
       ripple that crosses zero there shows no shrink at all.
     - The 4 GHz run is repeated at eight starting phases, 45 degrees apart, and the largest
       shrink is reported.
     - Ripple bench at ss_hot and ss_cold: eight 4 GHz runs, each printing its own
       ``shrink_4ghz_pNNN_pct``; the eye under ripple takes each pair's bounds over all eight
       (see V6).

Review of the departures from the plan
--------------------------------------

The departures reviewed were the definition of clk2g, the offset range sized for 300 mV at the cost
of the 0.7 current ratio, the model bench's way of finding codes, boost and phase, and the CTLE's
boost by capacitance alone. The reviewer found nothing wrong with clk2g's timing, the lane's reset
and settling, its phase arithmetic or its alignment of samples and decisions.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - F1
     - high
     - At ff_cold the transient of the DAC characterisation deck stopped 22.5 ps in, with a time
       step too small at the reference node, so the model and lane benches gave no figures there.
       A capacitor on the node did not help.
     - Partly fixed. Gear integration moved the stop to the first edge of the 2 GHz phases after
       reset release; the slicer's neutralising dummies (transistors with drain and source tied)
       were one cause and are now capacitors. With rx_idac and the slicers both in the deck the
       transient still stops at ff_cold, and that cause is not found.
     - The model and lane benches at ff_cold in every sign-off run; the rows stand open in
       signoff/pending.
   * - F2
     - high
     - The R10 block bench took the trip point as the zero of the master's difference at the
       clock crossing. At ss_cold and code 128 it read 224 mV where the decisions flip at 149 mV,
       and its full-scale row passed on a search bound (more than 800 mV).
     - The bench was withdrawn. The model bench reads trip points from decisions and prints the
       full scale and the largest step in lane context.
     - ``dac_full_scale`` and ``dac_step`` rows of the model bench at every corner.
   * - F3
     - medium
     - The block benches hold the slicer input at 0.45 V, while the CTLE delivers 0.479 V at
       ss_cold; the trip point at code 128 falls by 14 % there, and the lane-context full scale at
       ss_cold is 310 mV, 10 mV over the 300 mV row.
     - The model bench's probes run at the CTLE's common mode of the corner and include both
       full-scale codes.
     - ``dac_full_scale`` at every corner. The margin against a common mode at the top of its
       0.40 V to 0.50 V window is not run.
   * - F4
     - medium
     - At ff_cold one of the R10 bench's transients lost its operating point, and the bench still
       printed a step from the stale sample.
     - The bench was withdrawn (see F2).
     - None needed.
   * - F5
     - low
     - The model bench's DAC curve carries 2 mV to 4 mV of threshold error: a decision every
       3.5 mV on a rising ramp only, and straight lines between probe codes across a curved
       transfer.
     - Not fixed yet. Ramps in both directions, finer steps near each target and a probe at
       each interpolated code would bring it to about 1 mV.
     - Listed as pending. The lane's symbol errors and eye at every corner show whether the
       error matters.

Missed after three attempts
---------------------------

The CTLE's headroom row of R8 (V_DS - V_DSAT of at least 30 mV on the input devices and tails) is
missed at both slow corners: -72 mV at ss_hot and -66 mV at ss_cold (schematic, ``ctle_r8`` in
the sign-off run on commit 8f6a4a4). It fails on an input device in the first symbol after a -1 to
+3 step, where the output overshoots its settled level by about 150 mV. With the levels held the
margin is 25 mV at ss_hot and 34 mV at ss_cold. Three attempts were recorded, each at ss_hot:
lowering vcm from 0.53 vdd to 0.47 vdd (-103 mV to -87 mV, but the tails fell to -31 mV at ss_cold),
a supply-fed share of the bias with a larger degeneration resistor (-77 mV), and a diode in the vcm
divider so that vcm follows V_GS over temperature (-72 mV). Meeting the row needs about 100 mV more
output common mode than the 0.50 V limit of the slicer inputs allows, so it stands open. The outer
to inner spacing ratio, which the headroom protects, is met (0.93).

The DAC's full-scale current is 0.92 to 1.01 of the master's track current against 0.7, after
three recorded attempts on the slicer's offset mirror: 20 slvt fins gave 0.63 but 5.2 mV steps, 38
lvt fins 0.70 but only 256 mV of range, and 68 lvt fins the 300 mV range at 0.92 to 1.01. The hold
that the 0.7 rule protects is met: the master keeps at least 0.30 V in both states with the full
current flowing (``slicer_dac``).

Review of the first lane
------------------------

The first transistor lane was reviewed by reading its netlists, benches, model and sign-off
configuration, and by running the lane with its inner nodes saved, block benches at crossed
corners, the failing ff_cold deck cut down, a whole CI run on a clean clone, an independent check
of the Fokker-Planck solver against the closed form of a linear latch, and mutation runs of the
solver tests.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - L1
     - high
     - A clean-clone CI on a busy machine used 183 CPU minutes and failed on bench time-outs,
       because the model's characterisation (about 12 CPU minutes) ran twice a corner.
     - One dc sweep for the chain, short coarse and fine DAC ramps with switch clocks fitted
       to the clock buffer's edges, source stepping for the clock decks, and a shorter lane
       window. Every bench's ``minutes`` is at least three times its measured CPU time.
     - Every command bench prints ``cpu_s``, and ``.ci/run`` prints the CPU time of the whole
       run against the budget of 160 minutes. The clean-clone run on commit 1032314, with four
       cores kept busy by other processes, passed in 35 minutes and 145.7 CPU minutes. The model
       bench took 3.5 to 4.6 CPU minutes a corner and the lane 12.5, but 19.8 at ff_cold, where
       a 1 ps time step is needed (see V5), so the lane's 15-minute aim is missed there.
   * - L2
     - high
     - Nothing held the slicer's I times R. With slow transistors and fast passives (ss, 105 °C,
       0.665 V, rspread 0.85) the loop gain was 1.90, and with fast transistors and slow
       passives the aperture was 14.25 ps.
     - The hold currents of both latches and the slave's track current come from current
       sources mirrored from a per-slicer reference of 50 uA over rspread, so I times R holds.
       The master's track current stays set by its degeneration and the input common mode (see
       V3 below).
     - ``slicer_char`` rows at every corner and at the three crossed cases kept as rows with
       ``at``: loop gain 2.16 at the first case, aperture 14.1 ps at the second (sign-off run on
       commit 1032314).
   * - L3
     - high
     - The offset mirror's gain is uncontrolled, so full scale is 0.92 to 1.01 of the track
       current and the fast corner gave no figures.
     - Not fixed: full scale is 0.88 to 0.96 of the track current. Three attempts are recorded
       in the next table and in signoff/pending. The offset outputs went from 68 to 62 fins, so
       that full scale stays short of the track pair's whole current. The fast corner now gives
       every figure, after its transient stop was traced to the 2 ps maximum time step (see V5).
     - ``slicer_dac_ratio`` and ``idac_inl`` stand open in signoff/pending with their best
       figures.
   * - L4
     - high
     - The scan picked the tallest point of a skewed eye, about 15 ps early, and a 0.15 mV
       difference between boost codes moved the phase by 13.7 ps.
     - The boost with the widest region where the smallest eye keeps half of the best height
       is picked, and the phase is the centre of that region.
     - Unit tests of the picker on a skewed eye and its mirror image. The model bench prints
       ``phase_early_ui`` and ``phase_late_ui`` against rows of at least 0.15 UI, and
       ``make phase-sweep`` runs the lane 0.1 UI either side at every corner (datasheet).
   * - L5
     - high
     - The link model made no latch decisions.
     - The bit-by-bit link simulator draws every decision of every slicer from the latch
       tables, packs them as the demultiplexers do and runs the Verilator model of the logic.
     - Unit tests of the decision statistics, the packing and PRBS13Q; the logic bench; the
       model bench trains the logic at every corner and prints ``train_time_us``.
   * - L6
     - medium
     - The solver tests passed with C doubled, the noise off by the square root of 2, the
       boundary flux doubled, the decision level halved or the common-mode scale dropped.
     - Tests through the latch model with closed forms, a Monte Carlo check written apart from
       the solver, the boundary face value clamped and the Courant number held to 0.5.
     - Each new test was run against its mutation on a scratch copy; the table is in the
       latch model's design note.
   * - L7
     - medium
     - Energy left out the clock input, about 0.056 pJ/bit.
     - The power into the die's clock pins is counted. The clock source's own dissipation is
       left out.
     - ``energy_pj_bit`` of the lane.
   * - L8
     - medium
     - The slave's output overshot vdd by 61 mV on every cycle.
     - 6 fF on the slave's regeneration node slows the step that reaches the high output.
     - ``slicer_char`` prints ``slave_peak_mv``. It is met except at ss_cold (16.7 mV against
       10 mV), which stands open.
   * - L9
     - medium
     - Bench measurements without tests, a slicer that never flips leaving its trip at 0, a
       phase sweep that passed on a crashed run, the kit folder written literally, the OSDI
       loaded twice, and a DAC ramp starting above vdd.
     - Unit tests with known answers for the DAC figures, ``bank_bits`` and the margin at
       1e-12; the slicer bench prints no DAC figure when a slicer never flips; the sweep fails
       on a missing symbol count; ``$PDK_ROOT`` everywhere; ramps inside the rails.
     - Unit tests; ``slicer_dac``; ``make phase-sweep``.
   * - L10
     - low
     - Pending reasons that the run contradicted, and a block note describing devices the
       netlist no longer had.
     - Reasons rewritten from the runs; the slicer's design note rewritten to its netlist.
     - Read against the last run before each landing.

Review of the slicer bias change
--------------------------------

The change for L2 and L3 was reviewed on paper before it was simulated, by a reviewer who had no
part in it. The reviewer built the proposed netlist from its description, checked that it gave
the proposal's own DC trip points, and ran it in copies of the slicer and DAC benches at the
worst corners.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - V1
     - high
     - With the offset switch moved into the drain, the offset branch turned off before the
       track pair at the clock edge, and the full-scale trip point fell to 100 mV to 140 mV in
       decisions, far short of the 133 mV thresholds plus offset.
     - The drain switch was dropped, and the offset mirror stays as it was. The range is judged
       from decisions only.
     - ``slicer_dac`` full scale from decisions at every corner, and the model bench's
       ``dac_full_scale``.
   * - V2
     - high
     - Even in DC the proposed mirror carried only 0.77 to 0.91 of its fin ratio, because the
       output device had 0.10 V to 0.15 V across it against 0.30 V on the diode.
     - Dropped with V1.
     - As V1.
   * - V3
     - medium
     - The master's track current moves by about 20 % over the input common-mode range of
       0.40 V to 0.50 V, so it is not held by the reference.
     - Accepted and stated in the slicer's design note. A source under the degenerated pair does
       not fit at 0.665 V.
     - ``slicer_char`` and ``slicer_dac`` at the CTLE's common mode; the lane at every corner.
   * - V4
     - high
     - The larger, less degenerated track pair widened the aperture to 16.9 ps at ff with slow
       passives.
     - The track pair went back to 32 fins and 500 ohm.
     - ``slicer_aperture`` at the crossed case ff_cold with rspread 1.15 and cspread 1.10.
   * - V5
     - medium
     - The fast corner's transient stop was not shown to be gone.
     - The stop comes only with all six slicers and the clock buffer, always 111 ps into a
       clock period, and only at a 2 ps maximum time step. With 1 ps it completes.
     - The model and lane benches at ff_cold in every sign-off run.

Review of the ripple bench and the model's DAC probes
-----------------------------------------------------

The ripple bench and the model bench's probes near the trained codes were reviewed by a reviewer
who had no part in them, with runs at ss_cold and ss_hot on copies of the benches. The ripple's
aggressor, the die ripple it sets (22.5 mVpp to 22.9 mVpp), its settling and the matching of the
ripple runs to the baseline's symbols showed no fault.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - V6
     - medium
     - The bench took the largest shrink of any one run, while ripple from other circuits meets
       every symbol at every phase. At ss_cold the bounds of each pair over the eight 4 GHz
       runs gave 4.94 % where the bench printed 2.24 %, and 1 GHz at 90 degrees, which was not
       run, gave 3.84 %.
     - Each frequency's eye takes each pair's bounds over all of its runs: 0.2 GHz from a trough
       and from a crest, 1 GHz at four phases and 4 GHz at eight.
     - ``ripple`` at ss_hot and ss_cold prints ``shrink_0p2ghz_all_pct``,
       ``shrink_1ghz_all_pct`` and ``shrink_4ghz_all_pct``, and ``eye_shrink_pct`` is the
       largest of them.
   * - V7
     - medium
     - The windows hold 12 and 20 of bank A's symbols, so they miss the pattern's smallest pair:
       at ss_cold the (-3, -1) pair is 82.1 mV in the window and 67.9 mV over all 127 symbols,
       and one case shrank 3.84 % on 12 symbols and 2.27 % on 127.
     - Not fixed: every case over 127 symbols costs about 14 times 221 CPU s a corner.
     - Open in signoff/pending (``ripple_window``).
   * - V8
     - high
     - The model bench's DAC runs clock the slicers from pulse sources fitted to rx_clkbuf's
       edges, an ideal source standing in for a block. With rx_clkbuf and its load in the check
       deck at ss_hot, the trip points moved by -2.6 mV to +3.1 mV, and the model's error would
       read 3.05 mV against the 2 mV of ``dac_model_error``.
     - Not fixed: rx_clkbuf in every DAC deck costs about three times the CPU of each run.
     - Open in signoff/pending (``dac_clock_context``).
   * - V9
     - medium
     - The probing stopped at its cap of two rounds on codes that had no probe, because bank B's
       middle slicer dithers between codes -3 and 0, and the check then re-measured the
       probes.
     - Probing goes on until every trained code has a probe, at most four rounds, and prints
       the rounds and whether it converged. The check runs two codes off the trained ones,
       where the curve runs between probes.
     - Rows ``dac_model_converged`` and ``dac_model_error`` at every corner.
   * - V10
     - medium
     - ``dac_step`` takes the mean step between probe codes, none of them between -72 and 72,
       where the middle slicers train. At ss_hot the single steps about code 0 are 4.0 mV and
       4.3 mV.
     - ``dac_step`` also takes each single step from code -2 to 1 in decisions.
     - ``dac_step`` at every corner (``dac_zero_step_mv``); the sign switching of rx_idac at
       small codes stays open with the row.
   * - V11
     - low
     - The model bench took 240 CPU s at ss_hot against its budget of 4 CPU minutes, and its
       time-out comment was stale.
     - Time-outs and comments from the sign-off run.
     - The CPU of every bench in the sign-off run.


Review of the slave's keeper and the offset bench
-------------------------------------------------

The keeper that the offset bench's stuck slicers led to, and the offset bench itself, were reviewed
by reading and arithmetic on the recorded runs, by a reviewer who had no part in either.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - W1
     - high
     - The keeper was never run on the two failing slicers' own draws, and one of them failed with
       only 18.6 mV on its slave pair, far inside the 64 mV margin that a one-pair testbench gave.
     - The keeper was taken out (see W3). The slave's regeneration switch is slvt, so it
       conducts where the clocks cross. On the failing slicer's own draws (seed 4, slicer 0) in a
       cut-down deck the slave holds a 35 mV pair difference at ss_cold, against 25 mV before,
       and the offset bench measures it at both corners, but after calibration it still turned
       one decision over. The slave's regeneration pair and sources and the slicer's bias
       reference are now cut into units, so no one draw moves them whole.
     - ``offset_slicers`` at ss_hot and ss_cold: 30 of 30 in the clean-clone sign-off run of
       commit 3deb3af.
   * - W2
     - medium
     - Draws followed the order of the netlist, so one added transistor per slave reshuffled every
       later draw, and ``offset_max_mv`` at ss_cold moved from 9.81 mV to 11.98 mV with the keeper
       carrying no current.
     - Each draw comes from the seed and the device's own path.
     - Unit test: an added transistor leaves every other device's draw as it was.
   * - W3
     - medium
     - The keeper carries about 30 uA through the slave's regeneration pair while it tracks, 7.7 %
       of its on-phase current against R1's 5 %, and ``slicer_r1`` reads only the switches.
     - The keeper was taken out. ``slicer_r1`` reads the currents of the slave's track and
       regeneration pairs in their off phases as well as the four switches.
     - ``slicer_offphase`` (``slicer_r1``, also printed alone as ``slave_offphase_pct``).
   * - W4
     - medium
     - A seed whose calibration ended in a time-out or a saturated status still counted its
       slicers as measured.
     - Such a seed counts no slicer as measured.
     - ``offset_slicers`` at ss_hot and ss_cold.
   * - W5
     - low
     - With the keeper the slave's loop-gain figure no longer held.
     - Gone with the keeper.
     - None needed.
   * - W6
     - low
     - The offset and DAC decks drive each slicer through 250 ohm, while the CTLE's output is
       about 370 ohm times rspread per side and is shared by all six slicers.
     - Not fixed. One shared source on the offset decks was tried and gave a larger hysteresis
       for a cause not found (measurement notes, One shared source).
     - Open in signoff/pending (``offset_source``).
   * - W7
     - low
     - The raw offset sigma (22 to 29 mV over the runs) passes the plan's 25 mV budget in some
       runs without a note.
     - Stated with the results in the measurement notes.
     - ``raw_sigma_mv`` printed by the offset bench.
   * - W8
     - low
     - The read-back sigma was 11.999999999999996 mV and met 12 only by the figure's rounding.
     - The scale carries one part in 1e12 more.
     - Unit test: the read-back sigma is at least 12 mV.

Review of the DAC built from units
----------------------------------

The offset DAC rebuilt from separate units, the folding of parallel units for the benches that
draw no mismatch, and the offset bench's reading of the units were reviewed by a reviewer who had
no part in them, on a clean checkout of commit c27a6ee. The reviewer ran the offset bench at
ss_cold, idac_dc at ss_cold and ff_cold, copies of idac_dc with single draws, and small decks of
folded against unfolded units. The fold was found exact (26.6048 uA against 26.6049 uA for one
64-fin device against 32 two-fin units, and the same AC to 1e-6), and offset_cal at ss_cold came
out at 8.147 mV as recorded.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - X1
     - medium
     - The reference source and each bias output are still one 100-fin transistor. With a 12 mV
       draw on the reference source alone, full scale at ss_cold moves from 107.8 uA to 79.8 uA or
       136.2 uA. With the offset bench's draws the bias outputs span 35.5 uA to 84.7 uA against
       43.0 uA, and a slicer's trip point per code spans 0.39 mV to 1.39 mV against 0.69 mV. No
       bench runs the thresholds or the full scale under mismatch.
     - The reference mirror and source are cut into units: four 2-fin units for each transistor of the
       input mirror, fifty 2-fin units for the source and five pieces for its cascode. The bias
       outputs stay one transistor each, and no bench runs the thresholds under mismatch.
     - The offset bench at ss_hot and ss_cold (its seed decks draw every unit). The bias outputs and
       the thresholds under mismatch are open in signoff/pending (``mismatch_bias``).
   * - X2
     - low
     - Bit 7's 16-fin units are within the calibration's reach: code 128 is about 88 mV in the
       offset bench (63 mV at seed 2's gain), and the step from 127 to 128 spans -31.3 LSB to
       +16.2 LSB over the 30 DACs, worked by hand. A slicer of seed 2 that needed code 128 could
       be left about 4 mV from zero by the DAC alone. No slicer of the five seeds went past code 80.
     - The claim in the block's notes was corrected. Smaller units for bit 7 would add 144
       transistors to every seed deck and were not built.
     - Open in signoff/pending (``offset_bit7``).
   * - X3
     - low
     - The fold joined a continuation line onto a comment before it, where ngspice joins it to
       the device: a 2-fin device folded with a split ``+ nfin=4`` gave 3 fins in place of 6. No
       netlist had that pattern.
     - A continuation joins the last line that is neither a comment nor blank.
     - Unit tests: a continuation past a comment, and the fin totals of every cell of the project
       equal before and after folding.
   * - X4
     - low
     - The seed decks did not check that their DAC was unfolded, so a seed deck written from the
       folded netlist would have passed with one draw a bit.
     - A seed whose DAC has at most eight bit sources stops the bench.
     - The offset bench's seed decks.
   * - X5
     - low
     - The block's notes did not say that the units help only because the specification draws
       12 mV per transistor whatever its size. The spread over 372 two-fin units of seed 1 at
       ss_cold is 27.4 %, a slope of 23.1/V, a little below the 26/V the notes use.
     - Said in the block's notes.
     - None needed.

Review of the corners
---------------------

The slice after the corners work (offset and ripple benches, crossed corners and doubled wires)
was reviewed at commit 9d5273e by reading the netlists, benches, logic and documents, by a
clean-clone CI run on all eight cores, by the lane at ss_cold and ff_cold run again with about
400 inner nodes saved, by scratch decks of the slicer and its DAC at ss_hot and ss_cold, and by
the lane at crossings of the corners that no row names. A trial of the kit's stock flow on the
logic belonged to the same review. The findings on the logic, the CPU budget and the commands of
the README are fixed below. The analog findings were then taken up by a redesign of the slicer's
offset path, its slave latch and the biases, whose own review follows this table; what that work
left open is said in each row.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - M1
     - high
     - At full scale the offset current overpowers the master's track pair. Held in track, the
       master cannot be balanced above code 210 at ss_hot (222 at ss_cold), and at code 255 the
       track device sits 97 mV into triode. The 300 mV range rests on the offset current fading at
       the clock edge before the pair's. At ff and 105 °C, at 0.665 V and at 0.735 V, the model
       bench stops because slicer 0 never flips at code -255.
     - Open. Three paths with their gain off the master's tail were sized and judged in a transient
       of one slicer_dac cell (doc/blocks/rx_slicer.rst, Limits of the offset injection, and
       doc/failures.rst). Each was linear at DC but kept only 101 to 214 mV of range in decisions,
       because its current stopped before the degenerated pair's at the clock edge, so the tail
       sink stays. At 0.665 V a saturated track pair at 0.7 of its current needs a track gain near
       0.33, where the source half of a neutral injection has no room; a track current set by the
       reference is the architecture change left to try.
     - slicer_dac_ratio and slicer_dac_fullscale at every corner and the six crossed cases, open in
       signoff/pending. The track pair's margin at its DC trip point is not printed, because at
       full scale the master held in track has no balance, and a DC search whose measure finds
       nothing left slicer_dac's other figures unjudged (clean-clone run of commit 34825d8); it
       stands open as ``slicer_dac_track_vds``. The model bench at ff_cold with 105 °C at 0.665 V
       and 0.735 V stops in its coarse DAC ramp (``signoff sim`` on commit e26cffe), so the lane
       cannot be trained there.
   * - M2
     - high
     - The outer thresholds are trained 15 to 19 mV off the eye's centre, because the trip point
       per code grows with the code and the threshold is set at the midpoint in codes. At ss_cold
       slicer 0 trips at -123.3 mV, 14.9 mV from the -3 level and 53.9 mV from the -1 level.
     - Open, with M1: the trip point is still not linear in code.
     - The lane prints each slicer's trip point against its eye's centre in percent of the eye's
       height (threshold_offcentre_pct, worst of six, row lane_threshold_offcentre, at most 10 %),
       open in signoff/pending with its figures. margin_1e12 is now taken at the trained trip
       points, and the centred figure is printed beside it (margin_1e12_centred_mv).
   * - M3
     - high
     - The slave's pair and sources and the slicer's bias reference were cut into units only so
       that their draws average, while the master's pair stays whole. A whole slave pair differs by
       17 mV sigma, and the slave holds 35 mV at the hand-over (seed 4, slicer 0).
     - Open for the slave. rx_idac's reference, its stacks and its cascodes are now one device
       each. A slave of whole devices (16-fin lvt track pair, 150-fin source, 30-fin switch, 6 kohm
       gate resistors) held 86 to 192 mV at the hand-over, but it broke the offset bench's search
       and the model's DAC ramps (N12), so the slave of units stays.
     - The hand-over search of the whole-device slave was a slicer_char group that left with it.
       Listed as ``slave_whole_devices`` in signoff/pending.
   * - M4
     - medium
     - In the lane the slave output rises 31.8 mV (ss_cold) and 39.5 mV (ff_cold) above vdd after
       every rising ckr, while slicer_slave_peak reads 9.49 mV on a slicer toggling at +-10 mV with
       slow clock edges.
     - Open. The whole-device slave lowered the peak to 15.7 to 25.6 mV in a group clocked by
       rx_clkbuf's stages, and a capacitor on its regeneration node missed slicer_offphase from 2
       fF on; it was not adopted (M3).
     - The lane prints slave_peak_mv with row lane_slave_peak, open in signoff/pending.
       slicer_slave_peak is still read on the toggling slicer.
   * - M5
     - medium
     - ctle_level_spacing reads 0.936 at ss_cold on held levels, while the lane's samples at the
       symbol rate give 0.864 to 0.880 against 0.9.
     - Open. The CTLE lost its cross resistor and has 1040 ohm of degeneration and an 800-fin input
       pair, which raises code 7's spacing from 0.840 to 0.874 at ss_hot on the new bench but not
       to 0.9. Its headroom is short by about 115 mV of drain voltage, which the 0.50 V ceiling of
       the output common mode leaves no room for.
     - ctle_r8 judges the spacing on a 16 GBd pattern through the channel, sampled at the eye
       centre, with six clocked slicers as load; the lane prints level_spacing_ratio.
       ctle_level_spacing and ctle_headroom stand in signoff/pending with their figures.
   * - M6
     - high
     - A clean-clone .ci/run on all eight cores used 197.4 CPU minutes against 160. The offset
       bench's time-out was 2.0 times its CPU time there and clkbuf_r5's 2.9 times.
     - Every time-out is at least three times its bench's largest CPU time in a clean-clone run
       of commit c553216 on all eight cores: the offset bench's is now 100 minutes (32.7 CPU
       minutes there), the ripple bench's 65, clkbuf_r5's 40, the model bench's 35 and slicer_dac's
       20. That run used 420.3 CPU minutes with the flow, which the budget row in signoff/pending
       records. The CPU
       cuts come with the redesign of the offset path and slave.
     - Open in signoff/pending (``ci_cpu_budget``); .ci/run prints the total.
   * - M7
     - medium
     - The offset bench reads a mismatch test mode from the environment, and an environment
       variable moves the lane's clock in a sign-off run without a row judging it.
     - The bench always draws every transistor and exits with an error when the raw trip points
       spread by less than the 12 mV drawn per device. The lane's phase offset is the configuration
       variable phase_offset_ui, 0 in sign-off.
     - Unit tests RawSpread (model/test/mismatch_test.cpp): full draws pass, no mismatch and shared
       pair draws make the check throw. The lane prints phase_offset_ui; ``make phase-sweep`` sets
       it with ``-D`` and fails when the printed offset differs.
   * - M8
     - medium
     - doc/wire_doubling.rst comes from commit 7278f91, before the slave's switch and the DAC's
       units, and ff_cold was never doubled.
     - Open. ``make wire-doubling`` with ff_cold has not been run on the circuits of this change.
     - Listed as ``wire_doubling_rows`` in signoff/pending.
   * - M9
     - medium
     - At ss_hot a -12 mV draw on a slicer's bias output lowers its loop gain from 2.63 to 2.36,
       and with fast passives the loop gain crosses 2 at about -14 mV.
     - Each rx_idac bias output is a 24-fin slvt source over 1 kohm, on a gate line of its own, so
       a -36 mV draw moves its current by about 17 % instead of half. The gate line's own sink and
       the slicer's reference and hold sources still draw undegenerated (N9).
     - idac_dc's idac_bias and idac_supply at every corner. The loop-gain row with the draw was
       part of the slicer bench that left with the whole-device slave, so it is listed as
       ``mismatch_bias`` in signoff/pending.
   * - M10
     - high
     - In a trial of the stock flow, thr_adapt's vote, tally, step, target, compare and code write
       ran in one 1 ns cycle (107 cells, 6.2 ns), for -4706 ps at the slow corner with the 5 %
       derate, and prbs13q's error count, offset_cal, train_seq and rx_regs missed too.
     - The loops are pipelined (doc/logic.rst gives the stages and latencies).
     - The flow bench's ``setup_slack`` and ``hold_slack`` rows.
   * - M11
     - high
     - clk1g, a divider flop's output, clocked about 700 flops and reached them about one clk2g
       period late, so rx_decode's hand-over to clk1g failed setup and hold.
     - Every register runs on clk2g. The 1 GHz registers take an enable from the divide-by-two
       flop, with two-cycle multicycle constraints, and clk1g reaches its port from that flop.
     - The flow bench's rows; the logic's own testbench checks that every enable is high exactly
       where clk1g rises and that a 1 GHz register changes on no other edge. No register in the
       logic is clocked by clk1g.
   * - M12
     - medium
     - rx_valid stayed high with slicer 2 out of reach (status 12) while about a quarter of the
       symbols were wrong.
     - rx_valid is high only once training has passed and while the checker is locked.
     - The logic bench fails any case whose rx_valid does not match the outcome of its training,
       and the logic's own testbench checks rx_valid low after every failed training and in
       loopback, and high after a pass.
   * - M13
     - medium
     - slicer_char and clkdelay drive their slicers from ideal sources, and ctle_ac and ctle_r8
       hold their slicer loads static, so the CTLE's output never takes the slicers' clock kick.
     - clkdelay takes its slicers' input from rx_term and rx_ctle, and ctle_ac and ctle_r8 load the
       CTLE with six clocked slicers. slicer_char still drives its slicers from sources of their
       own: its version behind 370 ohm came with the whole-device slave and left with it, and on a
       shared node the neighbours' decisions swamped the 1 mV reference of tau (1.94 ps).
     - ctle_ac, ctle_r8 and the model bench's clock-delay deck as changed. slicer_char's source is
       open with ``slave_whole_devices``.
   * - M14
     - low
     - The demultiplexer's retiming flop has 17.0 and 10.7 ps of hold at ss_cold and ff_cold with
       no row, and several device lines and the slicer's notes lag the netlists.
     - Four 1-fin inverters delay the retiming flop's data. Every device line of rx_ctle, rx_term,
       rx_clkbuf, rx_demux and the slave gives a reason, and the block documents were read against
       their netlists.
     - demux_timing prints retime_hold_ps, row demux_retime_hold at least 20 ps at every corner
       (22.97 ps at ff_cold).
   * - M15
     - medium
     - The raw offset's sample sigma is 29.9 mV at ss_cold and 33.9 mV at ss_hot against the plan's
       25 mV, so tracking the -3 level with a 4-sigma offset needs about 305 mV of range.
     - The range rows are raised to the outer level plus four raw sigmas. The DAC's own spread, now
       that rx_idac's reference draws whole (review findings N3 and N7), is not in that need yet.
     - Rows dac_full_scale_offset_ss_cold (305 mV) and dac_full_scale_offset_ss_hot (336 mV) on the
       model bench.
   * - M16
     - low
     - ``make lane`` linked the unit tests against GoogleTest, and only .ci/run installed the
       Debian packages that the build uses.
     - ``make lane`` builds only the bench driver, and ``make lane`` and ``make test`` install
       the Debian packages they use when they are missing (scripts/install_packages.sh).
     - Run on a clone of commit 3b5fa90 with libgtest-dev removed from the machine:
       ``make packages-lane build/bin/jelvar_bench`` built the lane's driver without it, and
       ``make packages-test`` then installed it. The lane itself was not run from that clone.

Review of the offset path and slave redesign
--------------------------------------------

Before their benches ran, the proposed offset path and slave were reviewed by a reviewer who had no
part in them, on the proposals and the netlists in progress, with scratch DC sweeps to the
master's balance at the nine corners and crossed cases, single-device draws, transient ramps at
codes 128 and 255, slicer_char and clkbuf_levels decks at the crossed corners, and loop-gain decks
with draws on the slicer's reference and sources. The lane, the model bench, the offset bench,
kickback into the CTLE, noise and the doubled-wire cases were not run in that review. N12 came from
the first merge of the branches.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - N1
     - high
     - The proposed offset path (a sink on one master output and a PMOS source into the other,
       steered in their drains) keeps about a third of its DC trip point in decisions: at ss_hot
       and code 255 a slow ramp flips between 110.4 and 115.4 mV against a DC trip of 348.7 mV, at
       ss_cold 100.2 to 105.2 mV. Its pass devices sit 0.2 V above the rails and turn off early in
       the clock edge.
     - The path was withdrawn before any bench ran, and two more paths (each half switched at its
       supply end, a degenerated sink on the tail) kept 164 to 214 mV. The tail sink stays, with M1
       open. The range is judged on decisions.
     - Scratch transients of one slicer_dac cell, recorded in doc/blocks/rx_slicer.rst (Limits of
       the offset injection); slicer_dac_fullscale and the model bench's dac_full_scale on the
       committed path.
   * - N2
     - high
     - On that path the heavy track device is out of saturation at code 255 at seven of nine cases
       (-60 mV at ff_cold with 105 °C and 0.665 V), and worse at 0.50 V of input common mode (-119
       mV); the PMOS half delivers 0.58 to 0.93 of the sink.
     - Withdrawn with N1. The track pair's margin at full scale stands open (M1).
     - ``slicer_dac_track_vds`` in signoff/pending (M1).
   * - N3
     - high
     - One 12 mV draw on each device of that path spreads the full scale by 32 to 37 mV sigma, so
       the range needs the outer level plus four sigmas of raw offset and DAC spread together,
       about 375 mV at ss_cold.
     - Withdrawn with N1. The need for the DAC's spread in the range stays open (M15).
     - Not run on the committed path; the offset bench calibrates each slicer on its own measured
       currents.
   * - N4
     - medium
     - A slicer at code 255 draws more than slicer_char reports at code 0 (1.39 to 1.50 mV at
       ff_cold on that path); the committed tail sink also adds about 0.2 mA at full scale in the
       track phase.
     - Open. No row measures a slicer's current at full-scale code.
     - None yet.
   * - N5
     - high
     - The proposed slave (24-fin lvt pair, 40-fin switch) and the offset path's pass devices load
       the master and the clock lines, and the aperture at ff_cold with slow passives reads 15.6 ps
       with the slave alone and 20.4 ps with both.
     - The slave's pair went to 16 lvt fins and its switch to 30 fins (14.6 ps), and the offset
       path was withdrawn. Neither is in the design now.
     - slicer_aperture_ff_slow_passives on the committed slicer.
   * - N6
     - low
     - The offset proposal quoted figures from a trimmed scratch run rather than from the netlist
       it proposed.
     - Withdrawn with N1.
     - None needed.
   * - N7
     - medium
     - rx_idac's reference source stayed as 50 units of 2 fins while the cascodes were folded,
       although it is one matched device; folded, one draw moves every DAC's full scale by about 27
       %.
     - The reference source and its NMOS stacks are one device each, as the rule says. Their draw
       is open in the range need (M15).
     - idac_dc at every corner and crossing; the offset bench at both slow corners.
   * - N8
     - low
     - Devices hidden in a sub-cell so that the model's latch sweep skips them would leave their
       drain capacitance out of the latch tables.
     - Withdrawn with N1. The sweep still fixes the latch's ports and skips sub-cells.
     - None needed for the committed path.
   * - N9
     - medium
     - With the slicer's bias reference one 20-fin device, a 12 mV draw on it takes the loop gain
       at ss_hot with fast passives from 2.16 to 2.07, and one sigma on the reference and one on
       the master's hold source to 1.92.
     - Open. The rx_idac output is degenerated (M9), but the slicer's own reference and sources are
       not, and their nominal loop gain leaves no room for three sigmas.
     - Listed as ``mismatch_bias`` in signoff/pending.
   * - N10
     - medium
     - The proposed slave still rises more than 10 mV above vdd: 10.84 mV in slicer_char at ss_cold
       with fast passives, 13.4 to 20.9 mV on held inputs.
     - Open (M4); that slave was not adopted.
     - lane_slave_peak, open in signoff/pending.
   * - N11
     - high
     - With the offset path's pass devices on the clocks, rx_clkbuf's slowest edge at ss_hot reads
       15.25 ps and its duty error 1.55 ps.
     - Withdrawn with N1; with the new slave as load the edge is 13.27 ps.
     - clkbuf_levels at every corner.
   * - N12
     - high
     - On merges of the branches, the offset bench stopped at ss_cold and ss_hot in its mismatch-
       free search with the whole-device slave: decisions at a few mV alternated between high and
       low (slicer 4 at +2.4 to +4.7 mV read -, +, -, + in turn). The same merge with the slave of
       units passed at ss_cold (7.37 mV, 30 slicers).
     - The slave's neutralisation at 0.2 fF pushed each decision's successor the other way. 0.05 fF
       closed the search but failed the offset bench's latch sweep at ss_hot and the model's full-
       scale ramp at ss_cold, so the slave of units stays (M3).
     - The offset and model benches in the sign-off run, on the slave of units.
