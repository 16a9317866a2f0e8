rx_term
=======

The termination is a 100 ohm differential load. Each 50 ohm leg is split in two 25 ohm halves: pad, 25 ohm, tap, 25 ohm, centre. The CTLE takes the mid-taps, so it sees half the pad swing (6 dB down). With the outer level held at the pads (±400 mV differential) each CTLE input moves only ±100 mV, which is what keeps the CTLE input pair and tails near saturation at the low supply. Each pad carries 150 fF for the pad and its ESD.

The centre is the vcm port. It is fed from vdd through 6.8k, with an lvt diode (250 fins) and 3.5k below it to vss. The divider draws about 48 uA. 2 pF of decoupling keeps the centre at about 10 ohm at 8 GHz, so a common-mode step at the pads moves the taps by little. We put the diode in the divider so that vcm falls with temperature at about 0.3 mV/K, as the V_GS of the CTLE input pair does. The CTLE source nodes then sit at about the same voltage at -5 C and at 105 C. With a plain resistive divider at 0.53 vdd the held margins of an earlier CTLE were 15 mV on the inputs at ss_hot and 14 mV on the tails at ss_cold, and moving vcm could only trade one for the other. The present margins are in the rx_ctle notes. The transmitter is AC-coupled, so vcm also sets the pad common mode.

Ports
-----

=====  =========  ==========================================
Port   Direction  Use
=====  =========  ==========================================
padp   in         positive pad
padn   in         negative pad
tapp   out        positive mid-tap, to the CTLE input inp
tapn   out        negative mid-tap, to the CTLE input inn
vcm    out        centre tap and CTLE input common mode
vdd    supply
vss    supply
=====  =========  ==========================================

Results
-------

Return loss is taken from a 50 ohm per side port, AC-coupled through 10 nF, with the real rx_ctle on the taps and six rx_slicer inputs, held in track, on each CTLE output. It is computed from the differential input impedance and reported as the worst value from 10 MHz to 8 GHz. The pad capacitance dominates, so the worst value always falls at 8 GHz. The specification asks for 10 dB.

Schematic, ``signoff sim signoff/jelvar.toml term_rl`` at each corner on the working copy of commit c07bdc7 (its circuits are those of that commit):

=========  ===================  ========
Corner     Return loss (dB)     vcm (V)
=========  ===================  ========
tt         14.3                 0.374
ss_hot     12.6                 0.342
ss_cold    12.6                 0.376
ff_cold    14.9                 0.391
=========  ===================  ========
