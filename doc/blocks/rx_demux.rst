rx_demux
========

Design
------

rx_demux brings one slicer's bit stream (8 Gb/s per bank) down to four bits at
2 GHz. Four capture flip-flops take d on the rising edges of ph0 to ph3, which
are 125 ps apart. A second rank of four flip-flops, all clocked by ph0, retimes
them into one word. At each ph0 edge q0 to q3 take the bits that were captured
at ph0, ph1, ph2 and ph3 of the previous 500 ps, and hold them for 500 ps.

For example, if d carries 1 1 0 1 in the window that starts at one ph0 edge,
then q0 q1 q2 q3 read 1 1 0 1 from the clock-to-output delay after the next ph0
edge until the same delay after the one after.

Every flip-flop is the sub-cell rx_demux_dff, a positive-edge TSPC flip-flop
with an output inverter. The first stage is transparent while the clock is low
and drives x. The second stage precharges y while the clock is low and
evaluates on its rising edge. The third stage holds qb while the clock is low.

The setup time is set by a falling d, which has to pull x up through two PMOS
devices in series before the clock rises. We made that stack slvt and 4 fins,
and the evaluating NMOS on x slvt, which took the worst setup time with doubled
wire loads from 21 ps to 18 ps (schematic, demux_timing at ss_hot, with the
data driver of that time). The slvt
leakage is small even at 105 C. From the kit's off current (about 20 nA a fin
at ss and 105 C) we expect a floating x to move by about 0.05 V over a 250 ps
phase, and the function check at ss_hot passes.

Note that the retiming flip-flop of q0 (r0) samples c0 on the same ph0 edge
that changes c0, as in any shift register. It works only while c0's change
reaches r0 later than r0's hold time. c0's clock-to-output alone left 8.3 ps of
margin at ff_cold, so c0 reaches r0 through four 1-fin lvt inverters, which add
about 15 ps there (26.0 ps from the ph0 edge to r0's input against 11.4 ps
before). The other three retiming flip-flops take bits that changed 125 ps or
more before the edge, and r0's setup has the rest of the 500 ps period.

Ports
-----

==================  =========  ==========================================
Port                Direction  Description
==================  =========  ==========================================
d                   in         rail-to-rail bit from rx_cml2cmos
ph0, ph1, ph2, ph3  in         2 GHz phases, 50 % duty, rising 125 ps apart
q0, q1, q2, q3      out        bits captured at ph0..ph3, retimed to ph0
vdd, vss            supply
==================  =========  ==========================================

Timing budget
-------------

A bank's data changes at its slicer clock edge plus the slicer delay plus the
rx_cml2cmos delay. The phase edge comes 62.5 ps after that slicer edge, plus
the delay of the clock path in rx_clkbuf. The setup margin is therefore
62.5 ps plus the clock-path delay, less the slicer delay, the converter delay
(17 to 25 ps, or 19 to 31 ps with doubled wire) and the setup time below. The
hold margin is the other 62.5 ps of the bit plus the same data delays, less the
clock-path delay and the hold time.

We hold the capture flip-flop to at most 20 ps of setup and 20 ps of hold. At
ss_hot with doubled wire the converter takes 31 ps and the flip-flop needs
18 ps, so a 20 ps setup margin needs the clock path to be at least 6.5 ps
slower than the slicer. Setup is the tight side. With the clock path as slow as
the slicer the hold margin is about 80 ps, so a phase edge about 30 ps later
(in rx_clkbuf) would centre the window. The lane measures the real margin
(demux_margin_ps).

Testbenches
-----------

Both testbenches run every transient with the corner's wire load and then
again with the wire scale doubled by alterparam. The phases come from 50 ohm
sources with 15 ps edges through two kit inverters, and data through a second
pair whose last stage is the same as the rx_cml2cmos output inverter. Every net
between blocks carries 1 fF of wire. All transients start with uic, because
ngspice finds no operating point with the dynamic flip-flops and the kit's
flip-flop in the circuit.

demux_timing searches the capture flip-flops. One demultiplexer gets data whose
four edges in one 500 ps period come tsu before each phase edge, and a second
gets edges thd after each phase edge. The flip-flops toggle in that period. A
run passes when all four outputs of a device have crossed vdd/2 on the right
side by the reference clock-to-output plus 10 %. Six bisection steps between
-10 ps and 40 ps at the sources follow a reference run with the edges mid-bit.
The figure is the largest data-to-clock offset among the four flip-flops in
the last passing run, measured at the pins at vdd/2. The clock pins of the
lane's third demultiplexer are an estimated capacitance (1.8 fF on ph0, 0.36 fF
on the others).

demux_timing also gives r0's hold margin (retime_hold_ps). In the reference
run it takes the earliest arrival of c0's change at r0's input after a ph0
edge, rising in both devices after the second edge and falling in the setup
device after the third, and subtracts the worst capture flip-flop's hold time
from the search. r0 is the same flip-flop on the same ph0 node, so its hold
time is the capture flop's. The row asks for at least 20 ps at every corner.

demux_function sends four words (1101 0010 1000 1011) with mid-bit edges and
checks all 16 bits 250 ps after each ph0 edge. Each q drives a kit
DFFHQNx1_ASAP7_75t_R clocked by ph2, plus its wire. Every q toggles at the
second word, which gives the q delay. The clock pins of the other two
demultiplexers are estimated as in demux_timing.

Results
-------

Schematic, ``signoff sim signoff/jelvar.toml demux_timing`` and
``demux_function`` at each corner, commit c07bdc7 (demux_timing at ss_hot and
ss_cold on commit 3678b62, whose reference run is longer). Setup and hold are
requirements of the worst capture flip-flop, and r0 hold is r0's margin.
"2x wire" is the second pass with the wire scale doubled.

=======  =====  ====  ==============  =============  =======  ================  =======  ======  ================  ======
Corner   Setup  Hold  Setup, 2x wire  Hold, 2x wire  r0 hold  r0 hold, 2x wire  q delay  q skew  q delay, 2x wire  Errors
=======  =====  ====  ==============  =============  =======  ================  =======  ======  ================  ======
tt       10.7   4.4   13.1            6.1            29.7     40.6              22.0     2.8     31.8              0
ss_hot   14.9   5.6   18.2            8.8            41.6     58.3              31.4     4.2     46.8              0
ss_cold  13.9   5.4   17.2            8.0            38.6     54.5              29.0     3.5     43.0              0
ff_cold  8.4    3.1   10.0            4.8            23.0     29.5              16.4     2.1     22.8              0
=======  =====  ====  ==============  =============  =======  ================  =======  ======  ================  ======

All times are in ps. Errors counts both wire settings. q is valid from the q
delay after a ph0 edge until the earliest q delay after the next one, which is
500 ps less the q skew. The block draws 11 to 14 uW from its own supply at
2 GHz (16 to 20 uW with doubled wire), well inside the 0.15 mW budget. The
phase drivers pay for the clock pins, about 1.6 fF on ph0 and 0.33 fF on the
others per demultiplexer.

ngspice restarts its analysis time at every reset, so cpu_s shows the last
transient only. The whole of demux_timing takes about 130 CPU seconds a corner
and demux_function about 60, with the other cores busy.

demux_function runs at a 2 ps maximum time step and demux_timing at 1 ps. At
ss_hot, 2 ps left the errors at 0 and moved the q delay from 31.37 ps to
31.41 ps and the q skew from 4.16 ps to 4.20 ps, and demux_function's cpu_s fell
from 31 s to 15 s (``signoff sim signoff/jelvar.toml demux_function --corner
ss_hot``, decks of commits 3925c7b and a5f9a70). In demux_timing the same step
flipped one bisection step and moved the setup time by 0.78 ps, so that bench
keeps 1 ps.
