rx_ctle
=======

The CTLE is one NMOS pair (slvt, 800 fins a side) with a tail of its own on each source (lvt, 800 fins) and 515 ohm loads to vdd. A 1040 ohm resistor between the sources sets the DC gain, and capacitance between the sources brings the gain back up at high frequency. The boost code switches only capacitance, so the DC gain stays between -1.0 dB and 0 dB from the taps at every code and corner, and the outer levels reach the slicers at about ±190 mV. Both devices run in weak inversion (gm/ID near 30 in the tails at tt) to keep V_DSAT near the floor of the kit's model, about 75 mV at 25 C and 85 mV at 105 C.

There is no resistor across the outputs. An earlier version had 2.6 kohm there to trim the differential gain without moving the common mode, with 650 ohm of degeneration. The pair's signal current is the output swing over the load, so the cross resistor made the pair carry 1.4 times the current for the same output, and with the load drop fixed by the output common mode that is 1.4 times as large a share of the tail current. The outer levels compressed accordingly, most at speed, where the boost capacitance shunts the degeneration and the input devices' own 1/gm is most of what is left. Without it, the same DC gain takes 1040 ohm of degeneration, the boost capacitors are smaller for the same zero, and the outer-to-inner spacing at code 7 at ss_hot went from 0.840 to 0.874 on the testbench below. The larger degeneration lets the sources follow the taps more closely, which costs the tails margin, so the input pair went from 500 to 800 fins. Its lower V_GS lifts the sources by about 15 mV (tail margin 28 mV at ss_hot against 13 mV with 500 fins), and it stays in weak inversion through the current of a full step. On an earlier setting of that testbench (clock edges 11 ps before the sampling instant) the smallest eye at code 3 at ss_hot grew from 59 mV to 86 mV. The same change took the worst headroom at ss_hot from -72 mV to -85 mV, on an input device at code 7, whose DC gain and peaking are both somewhat higher now.

Bias
----

The tails mirror a 356-fin diode 1:2.25, so each side carries about 0.42 mA at tt. The diode takes ibias (50 uA/rspread) and, through a PMOS mirror, three times the current of a 2-fin lvt diode fed from vdd through 3.4k. That diode runs near 25 uA/fin, close to its zero-TC point. The supply-fed share makes the load drop grow with vdd and with fast process, so the output common mode stays within 0.466 V to 0.484 V over the corners. With ibias alone the load drop was the same at every corner and the common mode followed vdd, from 0.419 V at ss_hot to 0.490 V at ff_cold. That cost 50 mV of headroom at the slow corners.

Boost
-----

boost2..boost0 is a binary code (boost0 the LSB, static 0 or vdd). Each bit closes an slvt switch that floats between two series capacitors from the source nodes. The switch nodes follow the source nodes through 200k, so an off switch keeps its gate about 0.2 V below its channel and does not leak when the sources swing. The switch fins scale with the capacitance (56, 112 and 224 fins).

====  ==============================  ==========================
Code  Source-to-source capacitance    Peaking at 8 GHz, tt (dB)
====  ==============================  ==========================
0     14 fF                           1.1
1     29 fF                           3.7
2     43 fF                           5.7
3     58 fF                           7.3
4     72.5 fF                         8.6
5     87.5 fF                         9.6
6     101.5 fF                        10.3
7     116.5 fF                        11.0
====  ==============================  ==========================

Peaking is \|H(8 GHz)\| over \|H(10 MHz)\| from the pads to the CTLE outputs, with slicer bank A tracking and bank B holding. The model bench picks the code for the lane's 6 dB channel.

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

Testbenches
-----------

Both testbenches drive the pads through 50 ohm per side, AC-coupled through 10 nF, with rx_term in front, and load each output with the lane's six rx_slicers. The slicers are clocked as in the lane: pulse sources with rx_clkbuf's edges (14 ps ramps, 11 ps from 10 % to 90 %), each behind 10 ohm, give bank A (three slicers) cka and cka_b and bank B ckb and ckb_b. 1 fF of wire sits on each net between blocks. ibias comes from a 50 uA/rspread current source with a 1 Meg shunt until rx_idac is in the bench.

ctle_ac takes the output common mode and the supply current as means over eight clock periods with the line idle, and prints how far the common mode moves from its mean (the slicers' kick, 9 mV down and 7 mV up at tt). The peaking comes from AC runs at the operating point, where bank A tracks and bank B holds, as at every instant in the lane.

ctle_r8 runs each of codes 7, 4, 3 and 0 twice. The first run sends +3, +1, -1 and -3 held for 0.6 ns to 0.8 ns each straight into the pads, then three-symbol outer runs with full steps between -3 and +3. The second run sends a symbol-rate pattern through the lane's channel: four lead-in symbols and a 64-symbol de Bruijn sequence of order 3, in which every level follows every pair of levels once. Of the order-3 sequences tried, the one used has the least bias in the levels three to ten symbols back (at most 0.5 of a level step), so the mean of each level at a sampling instant is nearly free of linear ISI. The headroom is V_DS less the vdssat operating-point variable of the kit's BSIM-CMG model, for both input devices and both tails, over both runs.

The spacing is taken from the second run. Each symbol's window opens 270 ps after its edge at the source (the channel's 250 ps and 20 ps) and spans 1.5 UI on a 0.5 ps grid. The sampling instant is the phase with the largest smallest eye of the three, as the model picks it, and the spacing ratio is the smaller outer level spacing over the inner one, from the means of the 16 samples of each level there. The clocks cross vdd/2 within about 4 ps of those instants at every code (cka 78 ps after alternate symbol edges at the source), which matters: with the clock edges 11 ps before the sampling instant the slicers' kick landed on it and the ratio at code 7 read 0.92 instead of 0.87.

Results
-------

Schematic, ``signoff sim signoff/jelvar.toml ctle_ac`` at each corner, commit c07bdc7:

=========  ============  ===========  ===========  ===========  ===========  =============  ===========  =========
Corner     DC gain (dB)  Code 0 (dB)  Code 1 (dB)  Code 3 (dB)  Code 7 (dB)  Output CM (V)  Supply (mA)  Kick (mV)
=========  ============  ===========  ===========  ===========  ===========  =============  ===========  =========
tt         -0.4          1.1          3.7          7.3          11.0         0.478          1.25         -9.4
ss_hot     -1.0          1.6          4.6          8.0          10.7         0.466          0.96         -7.8
ss_cold    -0.6          1.7          4.9          8.6          11.8         0.476          0.92         +12.3
ff_cold    -0.1          0.5          2.5          5.9          10.0         0.484          1.67         -15.2
=========  ============  ===========  ===========  ===========  ===========  =============  ===========  =========

The code columns give the peaking at 8 GHz, and the kick is the common mode's largest excursion from its mean. The crossed cases give 8.92 dB at code 7 at ss_hot with rspread 0.85 and cspread 0.90 (against 9 dB, open), 9.71 dB at ss_cold with the same passives, 9.20 dB at ff_cold at 105 C and 0.665 V, and an output common mode of 0.494 V at ss_hot and 0.502 V at ss_cold with fast passives (against 0.50 V, open). With every wire load doubled code 7 gives 10.60 dB at ss_hot and code 0 1.67 dB at ss_cold.

Schematic, ``signoff sim signoff/jelvar.toml ctle_r8`` at ss_hot and ss_cold, commit c07bdc7:

=========  ==================  ================  ============  ===========================  =========
Corner     Whole run, inputs   Whole run, tails  Held levels   Spacing, codes 7, 4, 3, 0    CPU (s)
=========  ==================  ================  ============  ===========================  =========
ss_hot     -84.7 mV            28.0 mV           -2.3 mV       0.874, 0.911, 0.919, 1.053   630
ss_cold    -76.3 mV            32.2 mV           25.8 mV       0.841, 0.891, 0.906, 1.062   659
=========  ==================  ================  ============  ===========================  =========

The smallest eye at the CTLE output at the chosen sampling instant is 30.5, 69.1, 85.8 and 36.7 mV for codes 7, 4, 3 and 0 at ss_hot, and 1.4, 63.4, 85.3 and 33.9 mV at ss_cold. The CPU times were taken with the other seven cores busy.

The spacing row misses at code 7 at both slow corners and at code 4 at ss_cold, and the headroom row misses at both slow corners. Both stand in signoff/pending. The worst headroom is on an input device in the first symbol after a -1 to +3 step at code 7 straight from the transmitter, where the output overshoots its settled level by about 165 mV differential and its common mode dips by about 55 mV, while vdssat grows to 0.11 V with the step current. Through the channel the same code keeps -19 mV at ss_hot, and codes 4, 3 and 0 keep 5 mV to 15 mV there. The spacing is worst where the codes over-equalize the channel: code 7 peaks 4.7 dB (ss_hot) to 5.8 dB (ss_cold) above the channel's 6 dB, and its eye at the slicers is 30 mV and 1.4 mV against 86 mV at code 3.
