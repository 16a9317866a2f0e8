Measurement and decoding
========================

The lane and model benches turn ngspice waveforms into the datasheet figures
with a small set of C++ functions in the ``jelvar`` library (``wave``,
``measure``, ``decode``, ``phase`` and ``link``). This note gives the exact
definition behind each figure, so that a number in the datasheet can be
traced back to the samples it came from. Every function throws on input it
cannot use (a missing file, a short row, a level that was never sent, an eye
that never closes inside its scan), because a check that cannot run must fail
rather than print a figure.

Waveforms
---------

Transient results are written by ngspice's ``wrdata`` with one ``t v``
column pair per vector, and AC results with one ``f re im`` triple per
vector. ``wr_singlescale`` and ``wr_vecnames`` must stay unset, because the
reader accepts numbers only. A row with the wrong column count, a token that
is not a plain number (``0.3V`` or ``nan``) or a time that runs backwards is
rejected, and the error names the file and line.

Values between time points are interpolated linearly. A threshold crossing
is the linearly interpolated time at which the wave passes the level, rising,
falling or either. A wave that only touches the level and turns back does
not cross it.

Eye height
----------

The eye is measured on the differential slicer input (``sinp`` less
``sinn``) at every switch-clock edge of both banks, taken at the slicer pins.
The edge is the one that starts regeneration in the master latch (rising
``cka`` for bank A, rising ``ckb`` for bank B), and its time is the crossing
of vdd/2. The samples of both banks are merged in time order.

The sent level of each sample is found by correlating the samples with the
127-symbol pattern over every cyclic shift and taking the best one. The
sample mean is removed first, so the common offset of the differential input
does not bias the choice. A swapped input pair will then give a closed
(negative) eye, not a wrong alignment that looks open.

For each pair of adjacent levels the eye height is the lowest sample of the
upper level less the highest sample of the lower level:

=====  ===========  =============================================
Pair   Levels       Height
=====  ===========  =============================================
0      -3 and -1    min(v at -1) - max(v at -3)
1      -1 and +1    min(v at +1) - max(v at -1)
2      +1 and +3    min(v at +3) - max(v at +1)
=====  ===========  =============================================

The smallest of the three is ``eye_min_mv``. A closed eye is reported as a
negative height, never clipped to zero. Along with the heights we keep the
eye centres (the midpoint between the two bounding samples of each pair) and
the mean of each level, which the model comparison uses.

As an example, samples of -300 and -280 mV at level -3, -120 and -90 mV at
-1, 100 and 130 mV at +1, and 270 and 310 mV at +3 give eyes of 160, 190 and
140 mV, so ``eye_min_mv`` is 140 mV.

Eye width
---------

The eye width is found by moving every sampling instant by k/32 UI, for k
from -16 to +16, and measuring the smallest eye at each offset. Starting at
the chosen phase (k = 0), the scan is followed outwards on both sides while
the smallest eye stays above 0 mV. The zero crossing on each side is
interpolated linearly between the last open and the first closed offset, and
the width is the distance between the two crossings in UI. If the eye is
already closed at k = 0 the width is 0. If it is still open at either end of
the scan the measurement fails, since the scan did not find the edge.

For example, a scan of -10, 10, 30, 20, -20 mV around the centre entry 30 mV
gives crossings at -1.5 and +1.5 steps, so the width is 3/32 UI.

Trip points against the eyes
----------------------------

Each slicer decides on one eye of its own bank. Slicer k of bank A (k = 0, 1, 2) decides on
pair k at rising ``cka``, and slicer 3 + k of bank B on pair k at rising ``ckb``. For each bank
the eye is measured as above on that bank's samples alone, and its centre is the midpoint between
the highest sample of the lower level and the lowest sample of the upper level.
``threshold_offcentreK_pct`` is slicer K's trip point less that centre, in percent of the eye's
height and positive above the centre, and ``threshold_offcentre_pct`` is the largest magnitude of
the six (row ``lane_threshold_offcentre``). A closed eye or a missing trip point leaves the figure
unprinted, so the row fails. With the samples of the example above, pair 0 is 160 mV high about
-200 mV, so a trip point at -184 mV reads +10 %.

The trip point is the one the logic trained, the DAC curve at the trained code, which the lane
measures in its own run of the model bench's characterisation before its transient.
Once the probes have converged (``dac_probes_converged``), every trained code is a probe itself,
so this is the mean of a rising and a falling ramp's decisions on the transistors at exactly that
code, from the DAC decks, where each slicer is driven from a source at the CTLE's output common
mode. We take it from there because the lane's slicers see only the data, which holds no ramp to
read a trip point from. The lane also prints each bank's eye centres (``eye_centreK_mv``).

Level spacing
-------------

``level_spacing_ratio`` is the smaller of the two outer level spacings over the inner one, from
the level means of both banks' samples. It is ctle_r8's ``spacing_ratio`` taken at the lane's
sampling instants instead of on held levels, and no row judges it. The example above has means of
-290, -105, 115 and 290 mV, so the ratio is 175/220 = 0.795.

Slave output above the rail
---------------------------

``slave_peak_mv`` is the highest of the twelve slave outputs (the slicers' output ports, so0p to
so5n) above the die's vdd node, at any point of the lane's 1 ps grid from 2.5 ns, where the
compared window opens and the clock start has settled, to the end of the run (row
``lane_slave_peak``). It reads the slicers through their ports only, so any slicer netlist with
today's ports serves. A slave that stays below vdd reads negative.

The three figures at each corner, from ``signoff sim signoff/jelvar.toml lane --corner CORNER
--at wire=1`` on commits 0928064 (tt), 69c2be6 (ss_hot), 65340a4 (ss_cold) and 363b0fd
(ff_cold), all with the circuits of the sign-off run of commit ec4f020:

==========================  ======  ======  =======  =======
Figure                      tt      ss_hot  ss_cold  ff_cold
==========================  ======  ======  =======  =======
threshold_offcentre_pct     19.8    15.5    25.4     30.3
level_spacing_ratio         0.906   0.872   0.847    0.935
slave_peak_mv               32.9    27.1    31.5     37.2
==========================  ======  ======  =======  =======

The worst trip point is an outer one at every corner, slicer 2 at tt and slicer 0 elsewhere,
while the middle slicers stay within 7.5 %. Both rows miss, and stand open in signoff/pending.

Energy
------

The energy per bit is the mean supply power over the window of the compared
symbols, divided by 32 Gb/s. The power is the supply current into the die
times the supply voltage at the die (behind the package), integrated by
trapezoids over the union of both waves' time points in the window. The
current must be taken flowing into the die. ngspice reports the current of a
voltage source flowing into its positive terminal, which is negative for a
supply, so the bench negates it. A mean power that is not positive is
rejected rather than printed as a small energy. Every rail of the slice,
clock buffers included, is counted, and so is the power into the die's clock
pins, taken from the drop across the bench clock's 50 ohm per side (about
0.024 pJ/bit). The clock source's own dissipation is left out.

Demux timing margin
-------------------

For each capture flop of each demultiplexer, the data (d pin) and clock
waveforms are read at vdd/2. For every rising clock edge in the window of
the compared symbols, setup is the clock edge less the last data crossing
before it, and hold is the next data crossing less the clock edge. A data
crossing at the clock edge itself counts as before it. The setup and hold of
the run are the smallest over all captures of all flops, and
``demux_margin_ps`` is the smaller of the two.

Decoding
--------

Slicer k of a bank compares the input with threshold t_k, where slicer 0 has
the lower threshold (about -133 mV), slicer 1 the middle one (0 mV) and
slicer 2 the upper one (about +133 mV). The three decisions form a
thermometer code, and the symbol is the count of ones:

==============  =================  ======  =====
lower middle    upper              Symbol  Level
==============  =================  ======  =====
0 0             0                  0       -3
1 0             0                  1       -1
1 1             0                  2       +1
1 1             1                  3       +3
==============  =================  ======  =====

Counting ones is also the bubble correction. A code with a bubble such as
lower 0, middle 1, upper 0 decodes as symbol 1 (level -1), and lower 1,
middle 0, upper 1 decodes as symbol 2 (level +1). The count moves the symbol
by one level at most when one slicer is wrong, where a rule that trusts the
highest set bit could move it by two.

Each demultiplexer gives four bits per 2 GHz cycle (q0 to q3, with q_j
captured on phase j), and bank B samples 62.5 ps after bank A. For word
phase w, slot j of a cycle takes q_((w + j) mod 4), and each slot gives the
bank A symbol followed by the bank B symbol. With w = 0 the stream of one
cycle is A0 B0 A1 B1 A2 B2 A3 B3. The bank order B-first swaps each pair.
A word phase w > 0 covers a retiming edge that falls after some of the
first-rank captures of the same cycle.

Comparison
----------

The decoded stream is compared with the sent pattern over all eight
alignments (bank order A-first or B-first, times the four word phases) and
every cyclic latency of the 127-symbol pattern. Decoded symbol i is compared
with pattern symbol (i + latency) mod 127. The alignment with the fewest
errors is reported, and on a tie the first found in the order A-first before
B-first, then increasing word phase and latency. The run prints
``symbol_errors`` and ``symbols_compared``. Fewer than 127 compared symbols
is an error, not a pass.

Sampling phase
--------------

The model bench gives the smallest eye against sampling phase in steps of
1/32 UI, cyclic over one UI, for every boost code. One floor serves all the
codes: half of the largest eye found at any code. For each code the picker
finds the widest region where the eye stays above the floor (wrapping around
the UI boundary), with its edges interpolated between steps, and the code
with the widest region wins. The phase is the centre of that region. An eye
that is closed at every phase and code is an error.

We pick the centre of the widest region rather than the tallest step because
a skewed eye has its tallest point near one edge. The first lane's picker
took the tallest point, which sat about 15 ps early, and a 0.15 mV difference
in height between two boost codes moved it by 13.7 ps.

``phase_early_ui`` and ``phase_late_ui`` are the distances from the chosen
phase back and on to where the model's smallest eye falls below 45 mV, the
specification's smallest eye on transistors.

The lane runs its bench clock at the chosen phase plus ``phase_offset_ui``, a
variable of the configuration's ``[vars]`` that is 0 in sign-off and reaches
the bench on its command line. ``make phase-sweep`` sets it with ``signoff sim
signoff/jelvar.toml lane --corner CORNER --at wire=1 -D phase_offset_ui=0.1``
(and -0.1), and the lane prints it as ``phase_offset_ui``. Apart from the
corner in signoff's ``SIGNOFF_`` variables, the benches read only ``PDK_ROOT``
and ``SPICE_USERINIT_DIR`` from the environment, which locate the kit's models
and ngspice's init file.

Link eye
--------

The linear link model gives the eye at the slicer inputs against sampling
phase from two measurements of the corner:

* the transfer function H(f) from the transmitter source to the
  differential slicer input, from an ngspice AC run of the transmitter
  impedance, channel, termination and CTLE;
* the static transfer from a DC sweep of the same path, used as a
  compression table.

The termination and CTLE are modelled as a static compression followed by
the linear response. The table is normalised to c(x) = (t(x) - t(0)) / t'(0),
with the slope taken by a central difference over the nearest table step,
so that the small-signal gain is counted once (in H) and the table supplies
only the compression. A sent level L drives c(L * volts_per_level), where
volts_per_level is the source amplitude of level 1 in the units of the AC
source.

The pulse is one 62.5 ps symbol with 15 ps linear edges (0 to 100 %),
starting at t = 0. Its spectrum is
62.5 ps * sinc(f * 62.5 ps) * sinc(f * 15 ps) * exp(-j pi f * 77.5 ps).
We evaluate the periodic pulse response over 127 UI directly as a Fourier
series on the harmonics of 1/(127 UI), 32 samples per UI, so no window or
zero padding is involved. H is interpolated at each harmonic in magnitude
and unwrapped phase. Below the first AC point H is held at that point's
magnitude with a DC phase of 0 or pi, and harmonics above the last AC point
are dropped. The AC run must therefore start at or below 126 MHz, reach at
least 32 GHz, and be dense enough that the phase moves by less than 3/4 pi
between points (a linear sweep with a step of 1/(127 UI) is the natural
choice).

The received wave is the periodic sum of pulses shifted by one UI per
symbol. At each phase step, the decision for a symbol is taken at the
latency where the pulse sample is largest, and the eye is measured over the
127 symbols exactly as on the transistor lane. The phase index counts steps
of 1/32 UI from the start of the sent symbol at the transmitter, modulo one
UI. A pure delay of the channel therefore moves the best phase by exactly
that delay modulo the UI.

Time step and solver of the lane
--------------------------------

The lane deck runs on KLU, with a 2 ps maximum time step. KLU factors and solves the lane's matrix in about
half the sparse solver's time. The tt lane deck of the sign-off run of commit
e35b95a, run alone with each solver, took 287 and 236 CPU seconds on the same
shared machine. Only 17 s of that is the solver's own saving (30 s against
13 s), and the rest is the machine's load, since the device evaluations take
85 % of the run and are the same work. Every lane figure stayed within
0.003 mV, 0.00001 UI and 0.00001 pJ/bit of the sparse run at tt, and within
0.0003 mV at ss_cold and ff_cold (``signoff sim signoff/jelvar.toml lane
--corner CORNER --at wire=1`` with the deck of commit 59963f5, against the
sign-off run of commit e35b95a).

Every corner now runs the lane at a 2 ps maximum step, and ff_cold gave up its 1 ps step to save
CPU. The DAC decks keep 1 ps at ff_cold, where they stop with a time step too small at 2 ps.
Should the lane stop that way, the bench runs it again at the DAC decks' step, and the lane prints
the step it used (``lane_max_step_ps``). At ff_cold the coarser step costs the eye about 1.5 mV:

===========  ==========  ==============  =============  ===========
Step         eye_min_mv  eye_agree_pct   demux margin   lane CPU s
===========  ==========  ==============  =============  ===========
1 ps         55.75       10.13           58.52 ps       548
1.5 ps       55.05       9.00            58.50 ps       355
2 ps         54.25       7.66            58.48 ps       326
===========  ==========  ==============  =============  ===========

The 1 ps row is the sign-off run of commit e35b95a. The others ran with
``signoff sim signoff/jelvar.toml lane --corner ff_cold --at wire=1`` on commit 59963f5 with the
lane's step at ff_cold set to 1.5 ps or 2 ps. The model part gave the same codes and clock phase,
so only the step differs. The CPU figures come from runs under different loads of the machine. A
2 ps step with ``trtol=1``, which shortens the step around the edges, gave 55.17 mV in 335 s. The
shift goes with the square of the step, so by extrapolation the eye at 1 ps still reads about
0.5 mV below a converged one. The eye at 2 ps reads low, which is the safe side of the eye rows,
and the smallest eye at ff_cold (54.25 mV) keeps 9 mV above its 45 mV. The same 2 ps run again
on commit 363b0fd gave 54.25 mV, 7.66 % and 58.95 ps.

The compared window runs from 1.5 ns to 10 ns. The die supply stays within 0.8 mV of its settled
value from 1 ns on at tt and within 1.3 mV at ff_cold, and the lane runs of commits 7ae885e (tt)
and 363b0fd (ff_cold), which ran to 11 ns, read over 1.5 ns to 10 ns instead of 2.5 ns to 11 ns
gave the same smallest eye, eye width, symbol count and demultiplexer margin, and energies
within 0.0002 pJ/bit. Only the middle eye at ff_cold moved, by 0.06 mV. Opening the window at
1.25 ns moved the middle eye at tt by 0.08 mV.

The deck prints its transient time points and iterations (``rusage``), which do not depend on
the machine's load as its CPU seconds do.

Cost of the lane and the model bench
------------------------------------

The lane runs the model bench's characterisation and training before its own transient, so the
two benches share most of their decks. In the sign-off run of commit ec4f020 the lane took 13.0
to 20.4 CPU minutes a corner and the model bench 7.8 to 9.5. Of the 722 CPU s of the tt lane of
commit 7ae885e, the lane's transient took 402 s, the DAC decks 239 s (the coarse ramp 65 s, the
fine one 35 s, the probes at codes -1, 0 and 1 58 s and one round of probes at the trained codes
81 s), the clock deck 36 s, the chain 19 s, the noise and latch sweeps 7 s and the rest, most of
it training on the link simulator, 19 s. At ff_cold every DAC deck costs about half as much again
at its 1 ps step.

Four cuts were made, and the first three leave every figure that a row reads as it was:

* Each coarse DAC ramp covers only its probe's side and 40 mV of the other, 16 decisions instead
  of 30, on the same 40 mV grid, because code 72 trips at least 85 mV from zero at every corner.
* The lane's compared window opens at 1.5 ns and the run ends at 10 ns instead of 11 ns (see
  above).
* The model bench's check of its DAC curve ramps over +-5 mV instead of +-8 mV, 20 decisions
  instead of 32 on the same 1 mV grid, because the curve has stayed within 1.1 mV of the check.
* The lane runs at a 2 ps step at ff_cold too, which lowers the smallest eye there by 1.5 mV.

The CPU seconds of one deck on this shared machine moved by up to 1.7 times between runs (the
same fine DAC deck at tt took 34.7 s and 58.6 s), so the runs below show the figures unchanged
but cannot show the saving by their CPU alone. The saving follows from the simulated time: about
30 s of the coarse ramp and 37 s of the lane's transient at tt, about 50 s and 30 s at ff_cold,
where the 2 ps step also takes the transient from about 550 s to about 330 s, and about 20 s of
the model bench's check. That is about 70 s a corner of the lane at tt and the slow corners and
about 300 s at ff_cold, and about 50 s a corner of the model bench, some 15 CPU minutes of a
whole sign-off run.

These runs were made one at a time with ``signoff sim signoff/jelvar.toml BENCH --corner CORNER
--at wire=1`` while other simulations loaded the machine:

=====  =======  =======  =====  ===========  ===========  ============================
Bench  Corner   Commit   CPU s  lane deck s  time points  Row figures against ec4f020
=====  =======  =======  =====  ===========  ===========  ============================
lane   tt       7ae885e  722    402                       the same
lane   tt       0928064  831    476          7205         the same
lane   ss_hot   69c2be6  915    484          7225         the same
lane   ss_cold  65340a4  890    463          7085         the same
lane   ff_cold  363b0fd  1055   580                       eye 1.5 mV lower (2 ps step)
model  tt       bebbbf8  449                              dac_model_error 0.503 mV
                                                          against 0.499 mV
=====  =======  =======  =====  ===========  ===========  ============================

The ff_cold run still compared from 2.5 ns to 11 ns, and the first tt run is the one before the
cuts. The time points are the lane deck's own count over its 10 ns.

Supply ripple
-------------

The ripple bench (``jelvar_bench ripple``) measures how much the smallest eye
at the slicer inputs shrinks under 20 mVpp of ripple on the die rail, at 0.2,
1 and 4 GHz. Its deck carries the lane's pattern from the transmitter through
the channel into the transistor termination, CTLE, DAC, clock buffer and both
banks' slicers, each slicer into its own rx_cml2cmos. Bank B's three slicers
stay in transistors with their own clocks, so the CTLE sees the same input
load and kickback as in the lane. The demultiplexers are left out. Their data
and clock pins are kept as kit transistors used as gate loads on the converter
outputs and on the 2 GHz phases, and clk2g drives the same inverter as in the
lane. The package and the on-die decoupling are those of the lane.

Boost and sampling phase come from the chain and clock-delay runs exactly as
in the model bench. The DAC codes are the model bench's target codes, read off
the DAC curve halfway between the model's level means. They are not trained,
which saves the latch tables and the training run, and they matter here only
through the slicers' bias currents, since the eye is taken at the inputs.

Ripple source
~~~~~~~~~~~~~

The ripple stands for the retimer's other circuits on the same rail. It is a
current drawn between the die rails, with no mean, because a mean current
would only lower the rail by a fixed drop in the package, which the supply
corners already cover. A source at the board would have to swing more than
1 V at 4 GHz to get 20 mV past 1 nH of package.

A plain sinusoidal current rings the package resonance (about 300 MHz with a
Q of about 2). In the first version of this bench at ss_hot, a 0.2 GHz current
ramped in over 1 ns left the rail about 9 % off its steady state at 4.5 ns and
1.4 % off at 5 ns, which made the 0.2 GHz run and its baseline 7.5 ns long. So
we draw the current that holds a replica of the package and on-die decoupling
at the wanted ripple instead. A B source sets the replica's rail to the ramped sinusoid, and a VCCS copies the
replica's current, sensed in a 1 mohm resistor, onto the slice's rail. The
slice's rail then follows the ripple as soon as the ramp ends, apart from
what the slice's own load adds. The ripple is set to 23 mVpp on the replica,
and the slice's rail sees 22.5 to 23.0 mVpp.

The ripple on the slice's rail is measured back in every run as the peak-to-peak
of v(vdd) - v(vss) at the die less the same voltage in the baseline, over the
eye window. Taking the difference keeps the slice's own switching noise out
of the figure. ``settle_pct`` is the largest departure of that difference from
its least-squares fit by an offset and a sinusoid at the ripple frequency, in
percent of the fitted amplitude, so it shows whether the ripple had settled.

Cases and windows
~~~~~~~~~~~~~~~~~

Each case is a run of its own from the operating point, with the ripple
ramped in as a raised cosine from time 0. The phase is that of the die ripple
at bank A's first sampling edge (the bench clock's start plus the measured
clock delay), or at the window's start for 0.2 GHz. Bank A samples every
125 ps, so a 4 GHz ripple meets its edges at only two phases, 180 degrees
apart, and a 12-sample window of 1 GHz meets each phase only once.

=========  ======  ============  =======  =====================================
Ripple     Ramp    Window        Samples  Phases
=========  ======  ============  =======  =====================================
0.2 GHz    0.5 ns  0.75-3.25 ns  20       a trough, and a crest, at the start
1 GHz      0.5 ns  0.75-2.25 ns  12       0 to 270 degrees in steps of 90
4 GHz      0.5 ns  0.75-2.25 ns  12       0 to 315 degrees in steps of 45
=========  ======  ============  =======  =====================================

The window opens once the pattern has filled the channel. The 0.2 GHz window
runs from a trough of the ripple to the next crest, or from a crest to the
next trough, and the 1 GHz window holds one and a half periods. The baseline
runs without ripple up to the end of the 0.2 GHz window.

Eye under ripple
~~~~~~~~~~~~~~~~

The eye is the lane's, taken at bank A's switch-clock edges only. An edge is
the rising crossing of cka through the midpoint of the die rails, that is
v(cka) - v(vss) against half of v(vdd) - v(vss), so the ripple on the rails
does not move the threshold. The sent levels are found on the baseline, by
correlating its samples from the earliest window on with the pattern, at a
stride of two symbols per edge. At least 20 samples are needed, and the best
shift must beat the runner-up by a quarter of its correlation, or the run
fails. Each ripple run's edges are then paired with the baseline's (the
nearest edge, within a quarter of a clock period), so the eyes with and
without ripple are taken over the same symbols.

Ripple from the retimer's other circuits is not locked to the data, so in
operation every symbol meets every phase of it. The eye under ripple at one
frequency therefore takes each pair's bounds over all the runs of that
frequency: the lowest sample of the upper level and the highest of the lower
level, whichever phase gave them. The shrink of a frequency is
100 * (baseline eye - that eye) / baseline eye, and ``eye_shrink_pct`` is the
largest of the three. Each run's own shrink is printed too, and it is negative
when the eye grows.

The windows hold 12 to 20 samples, so their baseline eye (about 72 to 79 mV)
is more open than the lane's over all 127 symbols. The shrink is relative to
the eye over the same symbols. Note also that the solver alone moves single
samples: the same deck run with the sparse solver instead of KLU differed by
up to 0.7 mV, about 1 % of these eyes, so shrinks of a percent or two either
side of zero are not resolved.

==================  ====================================================
Figure              Meaning
==================  ====================================================
eye_shrink_pct      largest shrink of a frequency over all of its phases
worst_freq_ghz      that frequency
eye_mv              baseline eye over that frequency's window
worst_run_*         shrink, frequency and phase of the worst single run
ripple_mvpp         least ripple on the die rail over all the windows
settle_pct          largest departure from a settled sinusoid
cpu_s               CPU of the bench and its ngspice runs
==================  ====================================================

Each frequency prints ``shrink_*_all_pct``, and each run its own
``shrink_*_pct``, ``ripple_*_mvpp``, ``eye_*_mv`` and ``samples_*``.

Ripple runs
~~~~~~~~~~~

The first version took the largest shrink of any single run. On commit
d0634ae it printed 2.38 % at ss_hot (0.2 GHz) and 2.24 % at ss_cold (4 GHz at
180 degrees), with 22.5 mVpp on the die rail, in 451 and 465 CPU s with six
other simulations on the machine. A review then showed that the bounds over the
eight 4 GHz runs give 4.94 % at ss_cold, and that 1 GHz at 90 degrees, which
was not run, gives 3.84 %. The bench now combines the phases as above. At
ss_cold on commit c6df8f3 with the combined phases
(``signoff sim signoff/jelvar.toml ripple --corner ss_cold``, schematic), the
shrinks were 2.12 % at 0.2 GHz, 3.84 % at 1 GHz and 4.94 % at 4 GHz, with
22.5 mVpp on the die rail, in 549 CPU s with four to six other simulations
running. The figures of both corners are in the datasheet, from the sign-off
run.

Every window is short (12 or 20 samples of bank A), so these runs say nothing
about an error rate, and a window can miss the pattern's smallest pair: at
ss_cold the (-3, -1) pair is 82.1 mV in the 12-sample window and 67.9 mV over
all 127 symbols. The eye over all symbols for every case is not built (it
stands in signoff/pending).

Slicer offset after calibration
-------------------------------

The offset bench (``build/bin/offset_bench``, bench ``offset``) gives figure 3 of the
specification at ss_hot and ss_cold. For each of five fixed seeds (1 to 5) it simulates the
DAC, the clock buffer and both banks' six slicers in transistors, each slicer loaded by its
rx_cml2cmos and the clock buffer fed by the bench clock through its 50 ohm per side. The
slicer inputs come from ideal sources through the CTLE's 250 ohm output resistance and 1 fF of
wire, about the CTLE's output common mode. The phase outputs of the clock buffer carry the
demultiplexers' clock load as a capacitance (0.6 fF a flop clock plus the wire), because the
demultiplexers themselves cost about half as much CPU again in every transient.

Mismatch
~~~~~~~~

Every transistor of rx_idac, rx_clkbuf and the six rx_slicer instances gets its own
``delvtrand``, the BSIM-CMG instance parameter, which lowers the magnitude of the threshold by
its value for NMOS and PMOS alike. At the start of every run the bench checks this on a small
deck at the corner (``bench/offset_delvtrand.sp``): 12 mV must move ``@n[vth]`` of an 8-fin
nmos_lvt and of an 8-fin pmos_rvt by 12 mV, within 5 %. The bench writes a copy of each cell for each instance, and of
every subcircuit below it, from the corner's netlist (``rx_slicer_0`` to ``rx_slicer_5``,
``rx_idac_0``, ``rx_clkbuf_0``, then ``rx_slicer_0_xmaster`` and so on), 1163 transistors in
all, with the DAC bits' units apart. Each draw is standard normal from the seed and the
transistor's own instance path in the deck, so a transistor added or taken away elsewhere leaves the other draws
as they were. The draws are scaled so that their sample sigma over those transistors is 12.0 mV,
one part in 1e12 over, so that rounding never leaves it below. The rx_cml2cmos loads have no
mismatch.

``vth_sigma_mv`` is not the parameter. The bench reads the deck that ngspice ran, follows its
includes and every level of subcircuit from the top-level instances, collects the
``delvtrand`` of each transistor that is instantiated and takes the sample sigma; the
smallest over the seeds is printed. The same deck also has ngspice print the ``delvtrand``
of every drawn transistor from the circuit it simulated, and the bench fails when one is
missing or differs from the draw.

Each corner
~~~~~~~~~~~

First, without mismatch, we take the CTLE's output common mode, the input-referred noise and
the latch tables as the model bench does, at boost code 2, the register's reset value, which
holds while the offsets calibrate. Then the six slicers run at codes -40, -1 and 0 (bank A)
and 0, 1 and 40 (bank B). Operating points give each slicer's offset-current difference (the
offset devices' drain currents on masterp less mastern) and rising ramps of decisions give its
trip point. Measured from each bank's own code 0, these points make a curve from offset-current
difference to trip point for each side. Code 0 leaves both offset pins floating, so the first
code moves the trip point by far more than its current alone (3.0 mV either way at ss_cold,
6.3 mV for code -1 and 2.8 mV for code 1 at ss_hot), and code 0 is not the middle of the two
sides, which is why the sides are kept apart. This run also gives the time of each bank's clock edges for the approximations
below.

The runs without mismatch take rx_idac with the units of each DAC bit folded into one
transistor of their summed fins, as the model bench does, which is the same circuit without
mismatch at less CPU. Every run checks that at the start: without mismatch, codes 127 and
-128 on the folded and on the unit netlist must give every bit of every DAC the same current
within 0.1 %, ngspice's relative tolerance, or the bench fails (``units_merge_error_pct``).

Each seed
~~~~~~~~~

1. Operating points with all six DACs at code 0, then at 6, 20, 60, 127 and 128 on either
   side. At 127 and 128 every bit source carries its current into the DAC once, so the eight
   bit currents of each side are read from the sources themselves, each the sum of its
   bit's units. The other codes give each slicer's offset mirror, from the DAC's current to the offset-current difference. A code's
   trip point is then its bits' current, through that slicer's mirror and the curve of the
   mismatch-free run. ``dac_inl_lsb`` is the worst end-point INL of the bit currents, over
   the DACs and sides of the seed.
2. The raw trip point of each slicer at code 0, after a 0, by the approximation below over
   +-160 mV. A slicer that trips nowhere in that range is counted as not measured.
3. The logic's offset calibration on the link simulator, with each slicer's trip point offset
   by its raw trip point and its own DAC curve, the transmitter idle, from reset until
   ``cal_idle`` falls. The codes are taken on the last cycle with ``cal_idle`` high. A slicer
   that was not measured keeps a zero offset on the model, so that the others can finish;
   with its real offset it would saturate its code and end the calibration.
4. Those codes on the transistors: the trip point after a 0 about the model's residual, within
   +-8 mV plus half the model's shift from the raw trip point, then the trip point after a 1
   within 10 mV of that. A slicer outside those ranges is approximated again over +-40 mV.

Without noise in the transient, a slicer remembers its last decision. In the mismatch run
this hysteresis reaches several mV, so a ramp and an approximation give different answers
unless the history is fixed. Every test decision therefore follows a preset decision 20 mV
beyond the range on one side, and we approximate the trip point after a 0 and after a 1
apart. The residual of a slicer is the worse of the two.

The approximation runs in the testbench. After each test decision the slicer's input steps by
half of the step before, down after a 1 and up after a 0, so n test decisions narrow a range
of R to R / 2^n. The step is charge from a behavioural source into a 1 pF integrator, gated
from 35 ps to 55 ps after the slicer's clock edge, when the slave holds the decision and the
master has not yet started to track, and the presets switch in the same windows. The trip
point is midway between the last test decision that read 0 and the last that read 1.

The gates are timed from the nominal run's clock edges. A seed's own clock buffer can run a few
ps off those (5.6 ps on bank B of seed 1 at ss_cold). When any edge is more than 5 ps off its
gate, the run is made again once with each bank's gates moved by the mean shift of its edges,
and the seed's later runs keep the moved gates. The operating point at the start of each
transient is found by source stepping under KLU, then by source stepping with the sparse solver,
then by gmin stepping, because one seed's dividers at ss_cold converged only the second way.

Figures
~~~~~~~

=========================  ==============================================================
Figure                     Meaning
=========================  ==============================================================
offset_max_mv              largest residual over every seed and measured slicer, the
                           worse of after a 0 and after a 1 (offset_cal)
vth_sigma_mv               sample sigma of the delvtrand read back from the simulated deck,
                           smallest over the seeds (offset_sigma)
raw_sigma_mv               sample sigma of the raw trip points of the measured slicers
slicers_measured           seeds times slicers with a raw and a residual trip point
                           (offset_slicers)
slicers_not_measured       slicers that trip nowhere within +-160 mV at code 0, or outside
                           the ranges after calibration
model_residual_diff_mv     largest difference between the model's residual and the
                           transistors' residual after a 0
hysteresis_max_mv          largest difference between the residuals after a 0 and after a 1
dac_inl_lsb                worst end-point INL of the DAC bit currents over the seeds
units_merge_error_pct      largest difference between a bit's current with its units
                           folded and apart, without mismatch
seedN_...                  each seed's figures, with each slicer's raw trip point, code,
                           model residual and both transistor residuals
cpu_s                      CPU of the bench and every ngspice run it made
=========================  ==============================================================

The bench writes the same per-slicer figures to ``offset_results.csv`` in its run folder.
Every figure is from the schematic, and the codes are the model's. A figure from the bench
rests on the decisions of five seeds of six slicers in a noiseless transient and says nothing
about a low error rate.

Results
~~~~~~~

Both corners below are from the clean-clone sign-off run of commit 3deb3af (``.ci/run``), on the
schematic, with each draw taken from the seed and the device's own path. The DAC's bits and
reference, the slave latch's pair and sources and the slicer's bias reference are all in units.
The middle columns are the sign-off run of commit 9e41f98, with the slave's pair and sources
each one transistor, and the last column is ``signoff sim signoff/jelvar.toml offset --corner
ss_cold`` on commit 3925c7b, where each DAC bit was one transistor, on a machine shared with
other simulations:

===========================  ======  =======  =======  =======  ===============
Figure                       ss_hot  ss_cold  ss_hot   ss_cold  ss_cold
                                              9e41f98  9e41f98  3925c7b
===========================  ======  =======  =======  =======  ===============
offset_max_mv                6.71    6.44     6.02     7.75     14.31
vth_sigma_mv                 12      12       12       12       12
raw_sigma_mv                 33.9    29.9     34.4     30.2     29.0
slicers_measured             30      30       29       29       29
model_residual_diff_mv       5.08    4.75     5.08     4.66     4.48
hysteresis_max_mv            5.28    2.87     4.03     3.49     4.76
dac_inl_lsb                  12.4    17.7     12.3     17.6     50.7
units_merge_error_pct        0.067   0.071    0.067    0.071
cpu_s                        702     750      626      669      511
===========================  ======  =======  =======  =======  ===============

On commit 9e41f98 the largest residual at ss_cold was that of seed 1, slicer 1 (raw -35.7 mV),
which calibration left at code 63, next to the carry into bit 6: -7.75 mV after a 1, where the
model put it at -3.03 mV. At ss_hot it was seed 5, slicer 0 (raw -41.9 mV, code 85): -6.02 mV
after a 1 against the model's -0.17 mV. In both the larger part of the error is the model's.
Before the units the worst was the same seed 1, slicer 1, whose calibration on the model ended at
code 31 with 10.2 mV left at ss_cold, because one 12 mV draw moved a whole bit by tens of percent
and left gaps in the slicer's curve wider than the limit (rx_idac, section Offset DACs). The
end-point INL under mismatch is dominated by bit 7, whose eight units leave it about 14 LSB
sigma. On commit 9e41f98 slicer 0 of seed 4 ended outside its ranges after calibration at both
corners, because its slave turned the held decision over (rx_slicer, section Master and slave),
and with the slave in units all 30 slicers are measured. The raw sigma is above the plan's 25 mV
budget at both corners.

The folded and unfolded bit currents differ by up to 0.07 % since the reference was cut into
units, against 0.006 % before, with the operating points solved to a relative tolerance of 1e-6.
That is the device model's own dependence on the fin count (fifty 2-fin transistors against one
of 100 fins), well inside the check's 0.1 %.

We also ran four-fin units for bits 2 to 6 at ss_cold (41 sources a DAC instead of 72, on a
copy of commit 8918971). It took 627 CPU s, but offset_max_mv came to 9.68 mV, with the model's
own calibration of seed 1, slicer 5 ending 8.6 mV from zero at code -31, next to the carry
into bit 5, so the two-fin units were kept.

The units cost CPU in every seed's decks, which simulate 1498 transistors instead of 737. At
ss_cold each seed's operating-point deck takes 12 to 22 s instead of 7 to 8 s, and each
transient about 1.55 times as long. The runs without mismatch are unchanged, because they fold
the units.

The draws used to follow the netlist's order. On those draws (commit 69ac9bb) offset_max_mv was
8.38 mV at ss_hot and 9.81 mV at ss_cold, and slicers 3 and 5 of seed 1 tripped nowhere at
ss_cold because their slaves turned the held decision over (see rx_slicer, section Master and
slave). A keeper on the slave's regeneration node then gave 30 of 30 slicers, but it also added a
transistor to every slave, and with the draws in netlist order that changed every later draw: a
run with the keeper carrying no current gave 11.98 mV at ss_cold. The keeper was taken out again
(see the failure notes), and the draws now depend on the device's path alone.

In the sign-off run of commit 9e41f98 the model's residual missed the transistors' by up to
4.7 mV at ss_cold and 5.1 mV at ss_hot (6.4 mV and 5.0 mV on commit 5eb9668, before the
reference was cut into units, 4.5 mV and 4.2 mV on commit 09e3e31, with one transistor a bit,
and 5.3 mV and 7.9 mV on the draws of commit 69ac9bb). The DAC curve of a slicer rests on its DC offset current, through the mismatch-free run's
curve. In slicer 2 of seed 1 at ss_cold, code 14 moved the trip point from -23.1 mV to -5.2 mV
where the model put it at -0.9 mV, so this slicer's trip point moves about a fifth less per uA
of offset current than a matched one. We have not found the cause. One candidate is that the
offset pins take a kick at every clock edge and settle at a rate set by their own mirror's
current, which the operating points cannot see. With one transistor a bit, the DAC bit currents
were far from binary under this mismatch (bit 7 of that slicer's DAC gave 13.8 uA for 64), so a
code step could be several mV and a calibrated residual up to half of it.

One shared source
~~~~~~~~~~~~~~~~~

In the lane the six slicers share the CTLE's output, about 370 ohm times rspread per side, so
a slicer's kick at its clock edge reaches the others' inputs. We tried this on the offset decks
of commit f12e71d: one source at the common mode behind 370 ohm times rspread and 1 fF per side,
and each slicer's input as a source in series from that node to its pins. Read at the pins, the
inputs jumped by about 2 mV whenever another slicer of the bank flipped at the same edge, and
the mismatch-free search did not close in six passes at either corner. With each input read at
its own source (not committed), ss_cold gave 29 of 30 slicers, offset_max_mv 19.1 mV and
hysteresis_max_mv 9.1 mV, and ss_hot 23 of 30 slicers with 20.3 mV, at 699 and 607 CPU s. We
have not found why the hysteresis grows, so the decks keep a source per slicer, and the case
stands open in signoff/pending (``offset_source``).

Checks of the mismatch itself
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bench always draws every transistor on its own, and its last step checks that the draws
reached the pairs. The raw trip points of the measured slicers must spread by at least the 12 mV
drawn for each device, because the two devices of an input pair alone spread them by sqrt(2)
times that. A smaller spread makes the bench exit with an error once it has printed its figures,
so every row of the bench fails. The sign-off runs above give 29.9 to 34.4 mV, and the bench
with the check gave 33.85 mV at ss_hot, with offset_max_mv 5.96 mV over all 30 slicers as in the
sign-off run of commit ec4f020 (``signoff sim signoff/jelvar.toml offset --corner ss_hot`` on
commit 83ce5ff, 1857 CPU s on a loaded machine).

The two ways in which draws can miss the pairs are unit tests of the draw and the check
(``RawSpread`` in ``model/test/mismatch_test.cpp``), so no test needs ngspice. Thirty copies of
a small latch cell stand in for five seeds of six slicers, and each copy's raw offset is the
difference of its input pair's draws. With a draw per device they spread by 15.4 mV (the test
accepts 13 to 22 mV) and pass.
With every draw at zero, and with the two halves of each pair sharing one draw (two elements of
one subcircuit whose names differ only in a final p and n, with the same model or cell), they
spread by 0 and the check throws.

Both modes once ran through the whole bench as a setting of it, at ss_cold on commit 3d65797
(``signoff sim signoff/jelvar.toml offset --corner ss_cold``), before the check existed:

=============  ============  ============  ==============  ===========  ======
Setting        vth_sigma_mv  raw_sigma_mv  offset_max_mv   measured     cpu_s
=============  ============  ============  ==============  ===========  ======
off            0             0.0002        2.36            30           499
shared_pairs   12            0.069         3.54            27           509
=============  ============  ============  ==============  ===========  ======

With the mismatch off the row ``offset_sigma`` failed, and every raw trip point was the matched
slicer's own (0.63 mV after a 0). With shared draws ``offset_cal``, ``offset_sigma`` and
``offset_slicers`` all passed at a raw sigma of 0.069 mV, against 26.4 mV in the full run at
ss_cold of that time, so what spreads the trip points is the difference within the pairs. The
check above fails both runs. In the shared run three residuals fell outside the +-4 mV ranges of
that commit and were counted as not measured; the ranges are wider now. Note that even without
mismatch the residual reaches 2.4 mV, because the first code moves a slicer by about 3 mV at
ss_cold and calibration ends on code 0 or -1.
