rx_cml2cmos
===========

Design
------

rx_cml2cmos turns one slicer's CML output into a rail-to-rail bit for its
rx_demux. The output is high when inp is above inn, and each bank's slicer
output changes at most once every 125 ps.

We use an NMOS pair with PMOS diode loads and mirror both branch currents onto
one push-pull node, mid. The inn branch pulls mid up through a single PMOS
mirror. The inp branch pulls it down through a PMOS mirror and then an NMOS
mirror. One inverter then drives out. A plain five-transistor amplifier does
not work here, because its low level sits at the tail node. With the slicer's
high level at vdd the tail node is close to where an inverter trips. The
push-pull node swings well past the inverter's threshold both ways, though not
to the rails.

The pair is slvt so that the tail device stays saturated with a 0.55 V high
level. That case is an input centred on 0.45 V, the low end of the
common-mode range that we designed for. The tail mirrors the 50 uA from ibias
by three, so the block draws 150 uA in the pair and up to 150 uA more in the
mirror branch.

The extra mirror in the pull-down path delays the falling edge of mid. We
balance it in the output inverter, whose PMOS is 8 fins against 5. The
inverter is slvt because mid never reaches the rails, so a higher threshold
would cost several picoseconds at the slow corners.

Ports
-----

========  =========  ================================================
Port      Direction  Description
========  =========  ================================================
inp, inn  in         slicer CML output, at least 0.4 Vppd
out       out        rail-to-rail bit to the rx_demux d input
ibias     in         50 uA (times 1/rspread) sourced in by rx_idac
vdd, vss  supply
========  =========  ================================================

Testbench
---------

The c2c_char testbench drives two converters from 50 ohm sources with 15 ps
edges. Case a swings 0.4 Vppd down from vdd (common mode vdd minus 0.1 V) and
case b swings 0.4 Vppd about 0.45 V. Each converter drives its own rx_demux,
clocked by four 2 GHz phases from kit inverters, and 1 fF of wire. The bit
pattern is eight alternating bits, a run of seven zeros, a run of seven ones,
then single bits. Delay is taken from the differential input crossing to out at
vdd/2. The duty-cycle error is the largest difference between a rising and a
falling delay at the same place in the pattern (alternating bits, the edges
that end each long run, and the single bits after them). The input capacitance
comes from a third converter biased at the case a common mode. Its inp ramps by
20 mV in 50 ps, and the ramp current less the gate leakage before it gives the
capacitance.

The transient is run at the corner's wire load and again with the wire scale
doubled by alterparam. It starts with uic because ngspice finds no operating
point at every corner with the demultiplexer's dynamic flip-flops in the load.
No edge is timed in the first 100 ps, by which time the outputs have settled.
The testbench takes about 40 CPU seconds a corner, although cpu_s shows only
the second transient because ngspice restarts its analysis time at every reset.

Results
-------

Schematic, ``signoff sim signoff/jelvar.toml c2c_char`` at each corner.
Delay is the slowest edge of both cases, current is the larger of the two, and
the output levels are the worse of the two at the ends of the long runs.
"2x wire" is the second pass with the wire scale doubled.

=======  =====  ==========  ==============  ===================  =======  =========  =======  ========
Corner   Delay  Duty error  Delay, 2x wire  Duty error, 2x wire  Current  Input cap  Out low  Out high
=======  =====  ==========  ==============  ===================  =======  =========  =======  ========
tt       19.9   1.3         23.4            1.3                  250      0.45       1        700
ss_hot   25.3   3.0         30.8            3.3                  202      0.38       6        662
ss_cold  22.7   3.1         27.5            3.2                  198      0.40       0        665
ff_cold  17.0   0.2         19.3            0.4                  310      0.53       0        735
=======  =====  ==========  ==============  ===================  =======  =========  =======  ========

Times are in ps, current in uA, capacitance in fF and levels in mV. The
limits are 5 ps of duty-cycle error, 400 uA and 1.5 fF per input.
