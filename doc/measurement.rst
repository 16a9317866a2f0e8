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
