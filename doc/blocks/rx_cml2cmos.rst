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
by two, so the block draws 100 uA in the pair and up to 100 uA more in the
mirror branch.

The tail used to mirror by three. ibias scales with 1/rspread, so slow devices
with fast passives (rspread 0.85) ran the pair at 176 uA, and the rising output
then lagged the falling one by 6.9 ps at 105 °C and 5.9 ps at -5 °C. At 100 uA
the duty-cycle error stays within 2 ps at every corner and crossed case. The
slow corners gained 0.6 ps to 0.7 ps of delay and ff_cold lost 1.5 ps.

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
The transient runs at a 2 ps maximum time step. At ff_cold, against the 1 ps
step of the sign-off run of commit e35b95a, the duty error went from 1.153 ps
to 1.172 ps (1.379 ps to 1.400 ps with doubled wire), the delay by 0.01 ps and
the input capacitance by 0.0001 fF, while cpu_s fell from 28 s to 15 s on the
same shared machine (``signoff sim signoff/jelvar.toml c2c_char --corner
ff_cold``, decks of commits 3925c7b and a5f9a70).

Results
-------

Schematic, ``signoff sim signoff/jelvar.toml c2c_char`` at each corner on
commit 2a070a2.
Delay is the slowest edge of both cases, current is the larger of the two, and
the output levels are the worse of the two at the ends of the long runs.
"2x wire" is the second pass with the wire scale doubled.

=======  =====  ==========  ==============  ===================  =======  =========  =======  ========
Corner   Delay  Duty error  Delay, 2x wire  Duty error, 2x wire  Current  Input cap  Out low  Out high
=======  =====  ==========  ==============  ===================  =======  =========  =======  ========
tt       20.5   0.7         24.1            0.9                  173      0.42       0        700
ss_hot   24.6   0.6         30.0            0.8                  145      0.36       3        664
ss_cold  22.1   0.6         26.7            0.4                  140      0.38       0        665
ff_cold  18.5   1.2         21.0            1.4                  210      0.50       0        735
=======  =====  ==========  ==============  ===================  =======  =========  =======  ========

Times are in ps, current in uA, capacitance in fF and levels in mV. The
limits are 5 ps of duty-cycle error, 400 uA and 1.5 fF per input. With the
tail at 150 uA (commit 1ebcda9) the same bench gave 1.3, 3.0, 3.1 and 0.2 ps of
duty-cycle error (3.3 ps with doubled wire at ss_hot) and up to 310 uA.

The crossed cases come from the same commit, with ``--corner`` and ``--at``
setting each case (for example ``--corner ss_hot --at rspread=0.85 --at
cspread=0.90``). The two slow ones are rows of their own, because they failed
with the 150 uA tail.

===================================================  =====  ==========  ===================  =======
Case                                                 Delay  Duty error  Duty error, 2x wire  Current
===================================================  =====  ==========  ===================  =======
ff_cold at 105 °C and 0.665 V                        19.7   1.3         1.5                  205
ss_hot with rspread 0.85 and cspread 0.90            23.5   1.2         1.3                  179
ss_cold with rspread 0.85 and cspread 0.90           21.4   1.9         1.9                  176
ff_cold with rspread 1.15 and cspread 1.10           20.5   1.7         2.0                  158
===================================================  =====  ==========  ===================  =======
