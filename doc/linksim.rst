Link simulator
==============

The link simulator runs the slice symbol by symbol, with every slicer decision drawn from the
latch tables and the real logic, compiled by Verilator, closing the loop through the DAC codes.
For each symbol we take the transmitter's level, form the slicer input from the sampled pulse
response of the channel and CTLE, and let the three slicers of the bank that owns the symbol
decide. Every eight symbols the decisions are packed into the two demultiplexer words, the logic
takes one clk2g cycle on them, and the codes and ``cal_idle`` that it then drives act on the
symbols that follow.

The library part, which needs no Verilator, is ``jelvar/linksim.hpp`` in ``libjelvar``. The part
around the Verilator model of ``rx_logic`` is in ``model/linksim/`` and builds into
``build/lib/liblinksim.a`` together with ``build/verilated/``.

One symbol
----------

Transmitter
   The default source is PRBS13Q, which takes PRBS13 (x^13 + x^12 + x^2 + x + 1) two bits a
   symbol, the first as the MSB, and Gray codes them as ``pam4_gray`` does. This is the same register and seed
   (all ones) as the logic's generator, so the logic's checker locks on it. The bench's
   PRBS7-based pattern and a silent line are the other sources. While the logic holds
   ``cal_idle`` the transmitter sends 0, unless a case asks for data from reset.

Channel and CTLE
   ``channel_taps`` calls ``pulse_response`` over 64 UI and samples it at the chosen phase,
   once per UI, with the cursor at the largest sample as ``link_eye`` picks it. The slope at the
   same instant comes from the neighbouring samples. Taps at the far end below 1e-6 of the
   cursor are dropped. ``ChannelStream`` keeps the compressed levels in a ring and gives the
   slicer input and its slope ``cursor`` symbols after the level was sent. Its level means
   agree with ``link_eye`` to 0.05 mV (unit test).

Trip points
   Slicer s trips at ``dac[s].trip_at(code[s]) + offset_mv[s]``. A ``DacCurve`` holds the trip
   point at a few ascending probe codes and interpolates straight between them, and a code
   outside the probes is an error. A positive code raises the trip point.

Decisions
   Each slicer looks up ``LatchTable::decide(vin, slope, slew, droop)`` at its input less its
   trip point. That call averages over the clock jitter of the table's assumptions (300 fs rms
   by default), using the input's slope. One uniform number u per decision then gives 1 below
   P(1), 0 from 1 - P(0) up, and an unresolved decision in between.

Front-end noise
   The latch table already holds each latch's own input-referred noise (its ``noise_in``), drawn
   independently per slicer. Noise ahead of the slicers, from the termination and CTLE, is the
   parameter ``front_noise``. It is drawn once per symbol and added to the input of all three
   slicers of the bank, because they sample the same node at the same edge.

Packing
   ``Packing`` holds the bank order and word phase. Symbol t of a clk2g cycle (0 to 7) goes to
   the first bank for even t and to the other for odd t, at demux output
   q = (word_phase + t / 2) mod 4, and slicer k's bit is ``4k + q`` of that bank's word. This is
   the inverse of ``interleave`` in the lane's decode, which finds the same alignment with no
   errors for all eight (unit test).

An unresolved decision
----------------------

When the master is still unresolved at the end of its hold time, it hands the slave a difference
that is far smaller than the slave's own offset and noise. The slave regenerates from that, and
rx_cml2cmos and the demux flip-flop resolve whatever is left, so the input no longer decides the
outcome. We model it as a fair coin, taken from where u falls inside the unresolved band. Taking
the previous value instead would assume a slave that keeps its state, which our slave does not,
because it tracks the master every cycle.

Speed
-----

Most decisions sit far from their trip points, where the lookup costs more than everything else.
``SlicerDraw`` therefore finds, once per run, an input distance and a probability that the table
reaches everywhere beyond it at any slope the channel can give. When a decision's input is
beyond that distance and u lies within that probability of its own end, the outcome is taken
without the lookup. The outcome is the same as the lookup's, decision for decision, which a unit
test checks over 200 000 random inputs, slopes and values of u near 0 and 1.

``make linksim-speed`` runs 2 million symbols on the reference chain below, first the link alone
with fixed codes and then with the logic from reset. On commit a375672 it printed 2.6 million
symbols per CPU second for the link alone and 2.1 million with the logic (Verilator 5.046). A
build with Debian's Verilator 5.032 on commit 32229ec gave 2.6 and 1.7 million.

Training on the model
---------------------

``train_logic(setup, table)`` in ``model/linksim/logic_link.hpp`` is the entry for the model
bench. It resets the logic, writes the boost register, and runs until ``train_done`` or the time
cap.

==========================  ================================================================
``TrainingSetup`` field     Meaning
==========================  ================================================================
``response``                frequency response to the slicer inputs, one per boost code
``compression``             static compression, one per boost code
``boost``                   boost code, also written to the logic's boost register
``link.phase_index``        sampling phase in 1/32 UI from the start of the sent symbol
``link.clock_slew``         ckr 10 to 90 % time, s
``link.droop``              supply below nominal, V
``link.dac``                DAC curve of each slicer
``link.offset_mv``          offset of each slicer, added to its trip point
``link.front_noise``        noise ahead of the slicers, V rms
``link.packing``            bank order and word phase of the demultiplexers
``link.seed``               seed of every draw
``cap_us``                  simulated time cap, 60 us by default
``trace_step_ns``           spacing of the trace rows, 16 ns by default
==========================  ================================================================

The result holds the final ``train_status``, whether ``train_done`` was seen, the six codes, the
trip points they give, the count of symbols simulated and the trace. ``train_time_us`` is the
time from reset release to ``train_done`` with a passing status, counted in 1 GHz cycles (two clk2g periods, 1 ns each).
A training that fails or runs into the cap reports the cap, so it can never pass a time limit by
ending early. ``write_trace_csv`` writes the trace as ``time_ns``, ``code0`` to ``code5`` and
``status``, and ``scripts/plot_training.py TRACE.csv OUT.png`` plots it.

Vertical margin at 1e-12
------------------------

The model bench's ``margin_1e12_mv`` is the smallest vertical margin at an error rate of 1e-12
on the model's eye at the chosen boost and phase, with every slicer at the trip point that the
logic trained on the link simulator (the result's ``trip_mv``). Slicer k of each bank decides on
eye k mod 3, and the latch tables see the input less the trip point, as in the link simulator.
Above the trip point the margin runs to the lowest sample of the upper level, less the input at
which the tables read a 0 with probability 1e-12. Below it the margin runs from the highest
sample of the lower level, less the input at which they read a 1. Both take the slope of the
eye's edges between the neighbouring phases, so the clock jitter counts. The figure is the
smallest of the twelve margins, and row ``margin_1e12`` is a stretch row, which gates nothing.

The margin used to be taken with every trip point at the centre of its eye, and the bench still
prints that figure as ``margin_1e12_centred_mv``. The trained trip points are not centred,
because the logic sets each outer threshold halfway between its two tracked codes while the
trip point per code grows with the code, so the outer slicers lose most of their margin:

=========  =======================  ==============  ==========================
Corner     margin_1e12_centred_mv   margin_1e12_mv  run
=========  =======================  ==============  ==========================
tt         19.90                    10.70           lane, commit 0928064
ss_hot     17.57                    7.63            lane, commit 69c2be6
ss_cold    15.83                    2.06            lane, commit 65340a4
ff_cold    13.71                    -2.83           lane, commit 363b0fd
=========  =======================  ==============  ==========================

Both runs are ``signoff sim signoff/jelvar.toml lane --corner CORNER --at wire=1``, whose model
part is the model bench's, and the centred figures equal those of the sign-off run of commit
ec4f020. The lane measures the same offset on transistors (``threshold_offcentre_pct``).

Logic bench
-----------

The bench ``logic`` (``build/bin/logic_bench``, also ``make logic-bench``) trains the logic on
the link with a reference chain and a closed-form latch, then runs the logic's Icarus reset test
(``make reset-test``). It has no corners, because the logic's sequences do not depend on process,
and the closed-form latch keeps it free of ngspice and fast. Its figures are ``failures``,
``cases``, ``reset_unknowns`` and ``cpu_s``. A reset test that gives no count makes the bench
exit with an error and print no ``reset_unknowns``, so its row fails.

The reference chain is the default channel plan into the termination (s21 / 2) and the mid-taps
(1 / 2), followed by a CTLE of unit DC gain with a zero at 2.5 GHz and a double pole at 10 GHz.
The bench picks the sampling phase from the PRBS7-based eye (phase 12/32, a 73.4 mV eye, level
means near -212, -70, 71 and 211 mV). The closed-form latch has P(1) = (1 - pu) Phi(vin / 1 mV)
with pu = 1e-3 exp(-vin^2 / 2 (1 mV)^2), and 300 fs rms of jitter. The nominal DAC is linear,
360 mV at code 255, which is about the model bench's full scale at tt (358.7 mV). Cases without
their own offsets use 12, -18, 25, -9, 15 and -22 mV on slicers 0 to 5.

.. list-table::
   :header-rows: 1

   * - Case
     - Setup
     - Passes when
   * - ``dac_scale_0.7``, ``dac_scale_1.4``
     - DAC at 0.7 and 1.4 times nominal
     - status passed
   * - ``offset_beyond_full_scale``
     - slicer 4 offset 540 mV, 1.5 times full scale
     - calibration time-out or slicer 4 saturated, before the cap
   * - ``data_from_reset_middle_28mv``
     - data on the line from reset, slicer 1 offset 28 mV
     - passed, and both middle trip points within 10 mV of the middle of the -1 and +1 levels
   * - ``offsets_4sigma_plus``, ``offsets_4sigma_minus``
     - offsets of 100 mV (4 sigma of 25 mV), alternating in sign
     - passed, or a saturated status naming a slicer whose code is at full scale and whose
       tracked levels less its offset lie beyond full scale
   * - ``no_data``
     - silent line
     - checker time-out status
   * - ``noisy_line``
     - 20 mV rms of front-end noise, against 37 mV from the smallest eye's centre to its edges
     - a status other than passed, before the cap
   * - ``alignment_a0`` to ``alignment_b3``
     - each bank order and word phase
     - passed
   * - ``calibration_alone``
     - the offset calibration by itself, line idle, as the offset bench runs it
     - cal_idle falls with training running and every slicer's trip point lies within one DAC
       step and three times the latch's noise of zero

The 10 mV bound on the middle residual is the specification's limit on the slicer offset after
calibration. A case that misses stays in the list and counts as a failure.

The case ``calibration_alone`` came later, with the offset bench. It ran on commit
ff97716 (``build/bin/logic_bench``), calibrated in 0.197 us and left the six slicers
between -1.06 mV and +1.00 mV of zero. The figures below are from the first sixteen cases.

The bench was run by ``signoff sim signoff/jelvar.toml logic --corner tt`` on commit a375672,
which holds the logic of commit e2027a4. All 16 cases passed and the reset test found no unknown
outputs, in 1.2 CPU seconds. Each passing training took 4.1 to 5.7 us of simulated time (64 000
to 92 000 symbols), and every trained trip point lay within 6 mV of its target (-141, 0 and
141 mV). The saturated slicer of ``offset_beyond_full_scale`` was reported as status 14 after
2008 symbols, the silent line ended in the checker time-out (status 3) and the noisy line in a
failed symbol check (status 5). We also ran the bench on a copy of the logic with two faults
planted, one at a time. With the calibration's vote reversed, 15 of the 16 cases failed, and
with the symbol check always passing, ``noisy_line`` failed.

``doc/plots/training_ss_cold.png`` shows the six codes against time as the model bench trained
the logic at ss_cold in the sign-off run on commit 1032314 (passed after 4.81 us and 77 032
symbols), plotted by ``scripts/plot_training.py`` from that run's ``training_trace.csv``. Each
outer code first follows the near level and then the far one before it settles between them,
one slicer at a time.

.. image:: plots/training_ss_cold.png
