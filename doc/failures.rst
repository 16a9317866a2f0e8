Design failures
===============

Each entry is a failure met while the slice was designed, with its cause and the fix that went in.
They are grouped by block, in the order the failures were met.

rx_ctle
-------

Boost switches leaked on swinging sources
   The off boost switches had their switched nodes held at vss, so they conducted whenever the
   source nodes swung, which skewed the inner levels (outer-to-inner spacing ratio 0.87 at code 0).
   Fix: the switched nodes are biased from the source nodes through 200 kohm.

DC gain moved with the boost code
   Switching part of the degeneration resistor with boost2 raised the DC gain of codes 0 to 3 by
   2 dB, and a held outer level then drove the input pair into triode (ratio 0.82). Fix: a fixed
   degeneration resistor, with boost by capacitance only.

Output common mode followed the supply
   With ibias as the only bias, the output common mode ran from 0.419 V at ss_hot to 0.490 V at
   ff_cold, leaving no headroom at the slow corners. Fix: a share of the bias fed from vdd through a
   PMOS mirror, which holds 0.468 V to 0.487 V.

Input and tail margins traded over temperature
   With a plain resistive divider for vcm, the drift of the input V_GS with temperature meant the
   input-pair and tail margins could only be traded against each other. Fix: a diode in the vcm
   divider, so vcm follows V_GS.

Large-signal bench too slow
   ctle_r8 with all eight codes and six slicers took 120 s of CPU. Fix: codes 7, 4, 3 and 0 with
   shorter holds.
