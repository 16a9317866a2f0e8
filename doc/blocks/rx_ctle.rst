rx_ctle
=======

The CTLE is one NMOS pair (slvt, 500 fins a side) with a tail of its own on each source (lvt, 800 fins) and 515 ohm loads to vdd. A 650 ohm resistor between the sources sets the DC gain, and capacitance between the sources brings the gain back up at high frequency. The boost code switches only capacitance, so the DC gain stays between -1.2 dB and -0.1 dB from the taps at every code and corner, and the outer levels reach the slicers at about ±180 mV. A 2.6k resistor across the outputs trims the differential gain without moving the common mode. Both devices run in weak inversion (gm/ID about 27 in the pair and 30 in the tails at tt) to keep V_DSAT near the floor of the kit's model, about 75 mV at 25 C and 85 mV at 105 C.

Bias
----

The tails mirror a 356-fin diode 1:2.25, so each side carries about 0.42 mA at tt. The diode takes ibias (50 uA/rspread) and, through a PMOS mirror, three times the current of a 2-fin lvt diode fed from vdd through 3.4k. That diode runs near 25 uA/fin, close to its zero-TC point. The supply-fed share makes the load drop grow with vdd and with fast process, so the output common mode stays within 0.468 V to 0.487 V over the corners. With ibias alone the load drop was the same at every corner and the common mode followed vdd, from 0.419 V at ss_hot to 0.490 V at ff_cold. That cost 50 mV of headroom at the slow corners.

Boost
-----

boost2..boost0 is a binary code (boost0 the LSB, static 0 or vdd). Each bit closes an slvt switch that floats between two series capacitors from the source nodes. The switch nodes follow the source nodes through 200k, so an off switch keeps its gate about 0.2 V below its channel and does not leak when the sources swing. An earlier version held these nodes at vss. The leakage of its off switches skewed the inner levels, and the spacing ratio fell to 0.87 at code 0.

Switching the degeneration resistor with boost2 was tried and dropped. It raised the DC gain of the low codes by 2 dB, the outer level then pushed the input devices into triode, and the spacing ratio fell to 0.82 at ss_hot.

====  ==============================  ==========================
Code  Source-to-source capacitance    Peaking at 8 GHz, tt (dB)
====  ==============================  ==========================
0     30 fF                           2.5
1     70 fF                           6.1
2     110 fF                          8.1
3     150 fF                          9.3
4     190 fF                          10.0
5     230 fF                          10.5
6     270 fF                          10.8
7     310 fF                          11.0
====  ==============================  ==========================

Peaking is \|H(8 GHz)\| over \|H(10 MHz)\| from the pads to the CTLE outputs. For a channel with 6 dB of loss at 8 GHz we expect code 1 to be the best start (5.0 dB to 7.1 dB over the corners, DC gain -0.5 dB at tt). The model bench makes the final choice.

Ports
-----

======  =========  ================================================
Port    Direction  Use
======  =========  ================================================
inp     in         from tapp
inn     in         from tapn
outp    out        to every slicer inp, in phase with inp
outn    out        to every slicer inn
boost0  in         boost code LSB, static
boost1  in         boost code
boost2  in         boost code MSB
ibias   in         50 uA/rspread sourced into the pin by rx_idac
vdd     supply
vss     supply
======  =========  ================================================

Results
-------

The testbenches drive the pads through 50 ohm per side, AC-coupled through 10 nF, with rx_term in front. Six real rx_slicer inputs load each output, with their clocks held in track because that is the heavier input load, and 1 fF of wire sits on each net between blocks. ibias comes from a 50 uA/rspread current source with a 1 Meg shunt until rx_idac is in the bench.

Schematic, ``signoff sim signoff/jelvar.toml ctle_ac`` at each corner:

=========  ============  ===========  ===========  ===========  =============  ===========
Corner     DC gain (dB)  Code 0 (dB)  Code 1 (dB)  Code 7 (dB)  Output CM (V)  Supply (mA)
=========  ============  ===========  ===========  ===========  =============  ===========
tt         -0.5          2.5          6.1          11.0         0.481          1.24
ss_hot     -1.2          3.2          6.5          9.7          0.468          0.95
ss_cold    -0.7          3.4          7.1          11.1         0.478          0.92
ff_cold    -0.1          1.7          5.0          11.3         0.487          1.65
=========  ============  ===========  ===========  ===========  =============  ===========

The code columns give the peaking at 8 GHz.

Headroom
--------

The large-signal testbench holds +3, +1, -1 and -3 at the pads for 0.6 ns to 0.8 ns each, then sends three-symbol outer runs with full steps between -3 and +3. It runs codes 7, 4, 3 and 0. V_DSAT is the vdssat operating-point variable of the kit's BSIM-CMG model, saved through the transient. The margin is V_DS less vdssat for both input devices and both tails. Held figures are taken over the last 250 ps of each hold. The spacing ratio is the outer level spacing over the inner one at the output, from the held levels.

Schematic, ``signoff sim signoff/jelvar.toml ctle_r8``:

=========  ==================  ================  ============  =============
Corner     Whole run, inputs   Whole run, tails  Held levels   Spacing ratio
=========  ==================  ================  ============  =============
ss_hot     -72 mV              23 mV             25 mV         0.930
ss_cold    -66 mV              31 mV             34 mV         0.936
=========  ==================  ================  ============  =============

The spacing ratio meets its 0.9. The headroom row (30 mV over the whole run) is unmet at both slow corners. The held levels come within 5 mV of it at ss_hot. The worst point is on an input device in the first symbol after a -1 to +3 step at code 7. At ss_hot the output then overshoots the settled outer level by about 150 mV differential. The drain of the input device falls to 0.25 V while its source rises to 0.20 V, and vdssat grows to 0.12 V with the step current. The testbench drives the pads with no channel in front, so at code 7 the whole peaking appears as overshoot. Keeping 30 mV there would need about 100 mV more output common mode, which the 0.50 V limit does not allow.

Three changes were tried against this row, each measured with ``signoff sim`` at ss_hot:

1. On the first version, vcm lowered from 0.53 vdd to 0.47 vdd to favour the input devices. The inputs improved from -103 mV to -87 mV, but the tails fell to -31 mV at ss_cold.
2. The supply-fed bias share and a 650 ohm degeneration resistor (570 ohm before), which raised the slow-corner common mode by about 50 mV. The row figure went from -103 mV to -77 mV, with 15 mV on the held levels.
3. The diode in the rx_term divider, so that vcm follows the input V_GS over temperature. The row figure went to -72 mV, with 25 mV on the held levels (ss_cold -66 mV and 34 mV).
