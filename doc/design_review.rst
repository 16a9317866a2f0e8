Design review
=============

The plan of the slice was reviewed before any circuit was designed, by reviewers who had no part
in it and who were given only the specification and the plan. They worked concrete cases at the
worst corner and reported only faults they could show with a failing case. The plan was fixed
after the review, and the table below keeps each finding with the test or run that now covers it.

A second reading of the plan later found four more cases, listed after the first table. Nothing
was simulated for that reading, so each case was checked against the design as built.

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
     - ``slicer_dac`` at every corner with the real rx_idac. The comparison with the latch
       tables is not built yet.
   * - R3
     - high
     - Codes found on a model with nominal DAC steps leave the DAC's own mismatch as residual.
     - Each seed measures the DAC's unit currents on transistors and hands them to the model.
     - Offset bench, not built yet; listed as pending.
   * - R4
     - high
     - With every threshold at zero after calibration the checker can't lock on whole symbols.
     - Checker synchronisation on the middle slicers' MSB stream, then level tracking with the
       pattern known, then a whole-symbol check; a failed training reports the time cap.
     - Logic and its bench, not built yet; listed as pending.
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
       model's boost and phase at every corner. The sweep of the transistor lane around the
       chosen phase is not built yet.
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
     - ``ctle_r8`` at ss_hot and ss_cold. The headroom row is missed; see below.
   * - R9
     - high
     - The runs overran the CPU budget, and the undamped package rang for 20 ns.
     - Short offset searches, damped decoupling, the Fokker-Planck equation on a graded grid.
     - Every bench prints ``cpu_s``; the lane starts comparing 3.5 ns after the clock starts.
   * - R10
     - medium
     - DAC range and step were checked at the easy corners.
     - Full scale checked at the highest-gm corner, the step at the lowest-gm corner.
     - ``idac_r10`` at all four corners, referred to the slicer input.
   * - R11
     - high
     - The mismatch bench either fails for good on a sample sigma under 12 mV, or passes with
       draws that never reach the devices.
     - Per-device draws scaled to a sample sigma of exactly 12 mV, read back from the netlist.
     - Offset bench, not built yet; listed as pending.
