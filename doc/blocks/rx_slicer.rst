rx_slicer
=========

Each slicer is a master-slave pair of CML latches. A latch has a track pair and a regeneration pair, both NMOS with 1 kohm loads to vdd, and each pair's common source goes to vss through its own NMOS switch, so the stack is two high. The switches take the rail-to-rail clocks from rx_clkbuf. The master tracks while ckt is high and decides as ckr rises. The slave then passes the decision while ckr is high and holds it while ckt is high, so outp and outn change shortly after ckr rises and stay valid for the rest of the 125 ps period. outp above outn means that inp - inn was above the slicer's threshold.

The threshold is moved by an offset current. Current into ioffp raises the trip point and current into ioffn lowers it. Each pin has an NMOS diode, mirrored onto a device that sinks current from one master output and returns it through the master's track switch, so the offset current flows only while the master tracks and never fights a held decision.

From the published latch to 0.7 V
---------------------------------

The starting point is the 180 nm, 10 Gb/s CML latch of "A noise aware CML latch modelling for large system simulation", section V: a 3.9 mA tail steered by a clock pair between a data pair and a regeneration pair, 200 ohm loads, 90 fF per node, gm/ID of 4 in the clock pair and 3 in both other pairs. Its single-ended swing is 0.78 V and its regeneration loop gain gm·R at the balance point is about 1.2. Four things had to change.

The stack. A tail source, a clock pair, a data pair and a load need well over 0.7 V, so the clock pair is replaced by one switch per pair, driven rail to rail. A CML-level clock never turns such a switch off, which is why the switch clocks are rail to rail.

The current. One slicer may draw 1.3 mA on average, for both latches. Each latch draws either its track or its regeneration current at any moment, so the mean is about the sum of the two. We run about 0.44 mA in the track pair and 0.39 mA in hold at tt, and the loads go from 200 ohm to 1 kohm. That gives 0.39 V of single-ended swing, half the published value but above the 0.3 V that a CML latch needs on this kit.

The regeneration pair. With 0.39 V of swing a loop gain of 2 needs gm/ID of at least 10 at the balance point, so the regeneration pair runs in moderate inversion (64 lvt fins, gm/ID near 18 at tt) rather than at the published 3. Its switch is small (12 fins) and sets the hold current.

The data pair. The offset current must move the trip point by 300 mV, and the pair may not switch more than about 0.7 of its current at that input, so it must stay linear far beyond what a plain pair does at 0.7 V. We keep an effective gm/ID near 4.5, not far from the published 3, with 500 ohm of degeneration under 32 slvt fins. The track gain from input to master nodes is then only about 0.9 to 1.

The master node capacitance is about 7 fF instead of 90 fF, so the regeneration time constant is 2 to 5 ps although the loop gain is only 2.5 to 3.9.

Master and slave
----------------

The two latches differ in their track pairs. The slave's input is the master's full swing, so 8 plain fins switch it. A slave with the master's 32-fin pair read a +3 mV sample after a +200 mV one as 1 at tt. When ckr rises the slave starts tracking, its outputs swing back from the last decision, and the Miller charge of its track pair pushes the master towards that last decision while the master is still within a few mV of balance. The smaller pair alone brought the kick to about 1 mV. Half-size dummies, drain and source on the opposite output and gate on the same input, cancel the rest, so the +3 mV decisions after +200 mV and after -200 mV regenerate at the same rate.

Offset current
--------------

The mirrors have 8-fin diodes and 68-fin outputs, all lvt. The outputs' sources sit on the master's tail, 40 to 70 mV above ground, so the mirror gain grows with the code, from about 1 for the first codes to about 2.5 at full scale. When ckt falls, the tail rises and the offset device, which has no degeneration, turns off before the degenerated track pair does. The trip point in operation is therefore 20 to 40 % smaller than the DC balance of the tracking master predicts, most at small codes. An earlier version with slvt outputs made up for the tail voltage at DC, but its gain at small codes was 4 times too high (5.2 mV a step at tt). A 38-fin version met full scale at DC and fell to 256 mV in operation.

The calibration must therefore work on the decisions, as the logic does. The testbench slicer_dac does the same: it finds the code for +133 mV from a slow code ramp, then ramps the input through 133 mV at that code and the codes either side, and keeps the code whose trip lies nearest. With pin currents in place of rx_idac, a code stands for code × 0.5 uA/rspread.

Full scale is 127.5 uA/rspread into the pin, which the mirror turns into 0.92 to 1.01 times the master's track current. The architecture asks for at most 0.7. Meeting the 300 mV range in operation at both slow corners needs this much current, because the pair switches 60 to 66 % of its current at 300 mV and the offset current is only 70 to 80 % effective at the clock edge. The master still holds more than 0.29 V in both states with full scale flowing in track (slicer_dac, hold_min_v), which is what the 0.7 was meant to protect.

Ports
-----

=======  =========  ==============================================================
Port     Direction  Use
=======  =========  ==============================================================
inp      in         slicer input from the CTLE, common mode 0.40 V to 0.50 V
inn      in         slicer input from the CTLE
ckt      in         track clock, rail to rail (cka_b for bank A, ckb_b for bank B)
ckr      in         regeneration clock, rail to rail (cka for bank A, ckb for bank B)
ioffp    in         offset current from rx_idac, raises the trip point
ioffn    in         offset current from rx_idac, lowers the trip point
outp     out        to rx_cml2cmos inp
outn     out        to rx_cml2cmos inn
vdd      supply
vss      supply
=======  =========  ==============================================================

The latch model is fitted to the master sub-cell, ``rx_slicer_latch inp inn ckt ckr outp outn tail vdd vss``, where tail is the track pair's common source. The slave is ``rx_slicer_slave`` with the same ports.

Sizes
-----

=====================  ================  ==============================================================
Device                 Size              Reason
=====================  ================  ==============================================================
loads                  1 kohm            0.39 V of hold swing at tt
master track pair      slvt, 32 fins     7 uA a fin, on at a 0.40 V input common mode
master degeneration    500 ohm           linear to 300 mV for the offset range
master track switch    lvt, 60 fins      40 mV at tt, little gate drive lost by the offset mirror
regeneration pairs     lvt, 64 fins      gm/ID near 18 at balance, loop gain 2.5 at ss_hot
regeneration switches  lvt, 12 fins      sets the hold current
slave track pair       slvt, 8 fins      full-swing input, light load on the master
slave dummies          slvt, 4 fins      cancel the slave track pair's Miller charge
slave track switch     lvt, 30 fins      no linear range needed
offset diodes          lvt, 8 fins       0.45 V on the pin at full scale, headroom for rx_idac
offset outputs         lvt, 68 fins      300 mV of range in operation at both slow corners
=====================  ================  ==============================================================

Results
-------

Schematic, with rx_cml2cmos on both outputs, 1 fF of wire on every port and a clock driver of kit inverters behind 50 ohm for each slicer. rx_cml2cmos takes its 50 uA/rspread bias from a current source with a 1 Meg shunt. Figures from ``signoff sim signoff/jelvar.toml BENCH --corner CORNER``.

Latch, ``slicer_char`` at every corner and ``slicer_r1`` at the three it covers:

========================  =======  =======  =======  =======  ========
Figure                    tt       ss_hot   ss_cold  ff_cold  Budget
========================  =======  =======  =======  =======  ========
swing_vppd (V)            0.773    0.631    0.688    0.863    >= 0.4
loop_gain                 3.30     2.48     3.15     3.86     >= 2
tau_ps                    2.86     4.55     3.23     2.18     <= 8
aperture_ps               12.2     14.2     13.2     10.5     <= 15
aperture_raw_ps           15.8     17.4     16.6     14.5
current_ma                0.762    0.569    0.581    1.001    <= 1.3
delay_ps                  12.2     15.1     13.3     10.6
out_cm_v                  0.525    0.520    0.514    0.536
clock_rise_ps             10.3     14.1     11.9     8.4      <= 15
offphase_pct              not run  0.017    0.0002   0.0004   <= 5
memory_errors             not run  0        0        0        0
========================  =======  =======  =======  =======  ========

clock_rise_ps is the testbench's own clock at the slicer pin, 10 to 90 %. slicer_r1 runs at the three corners where the off switches leak most, not at tt.

Offset current, ``slicer_dac`` at every corner:

========================  =======  =======  =======  =======  ========
Figure                    tt       ss_hot   ss_cold  ff_cold  Limit
========================  =======  =======  =======  =======  ========
mv_per_ua (small codes)   1.19     1.09     0.95     1.44
step_mv                   1.50     1.25     1.25     1.50     <= 2
code_133                  112      117      128      104
trip_error_mv             0.19     0.21     0.73     0.65     <= 2
fullscale_mv              385      333      311      415      >= 300
fullscale_ratio           0.98     0.92     1.01     0.98     <= 0.7
hold_min_v                0.372    0.299    0.326    0.426    >= 0.15
========================  =======  =======  =======  =======  ========

Near ±133 mV one step moves the trip point by 1.25 to 1.5 mV, about 2.5 to 3 mV per uA into the pin, because the mirror gain grows with the code.

How the figures are measured:

- swing_vppd: outp - outn 100 ps after the ckr edge, for a 1 and the 0 after it, with inputs of ±20 mV.
- loop_gain: 1 - Z0/Z, where Z is the differential impedance of a latch held at its balance point with the regeneration switch on, and Z0 the same with both switches off. The lower of master and slave is printed.
- tau_ps: the master's delay to 100 mV for a +1 mV and a +10 mV input, differenced and divided by ln 10.
- aperture_ps: a ±10 mV input step slides 2.5 ps a period through the ckr edge. The 90 % and 10 % points are the step times at which the master, when a held +8 mV input reaches 100 mV, stands at +100 mV and at -100 mV. The 10 ps 10-90 % edge of the input is taken out in quadrature (aperture_raw_ps keeps it).
- current_ma: mean supply current over twelve periods with the decision toggling every period.
- delay_ps: ckr at vdd/2 to the output crossing, the worse of a rising and a falling output.
- offphase_pct and memory_errors (slicer_r1): switch currents late in each phase, and eight decisions in the sequence +200, -200, +3, +200, -3, -200, +3, +200, -3 mV.
- mv_per_ua, step_mv, fullscale_mv, trip_error_mv, hold_min_v (slicer_dac): trip points from decisions, with the slicer clocked, as described under Offset current. mv_per_ua is the trip at four codes over their current. step_mv is the larger of that step and the step near ±133 mV. fullscale_mv is the last input read as 0 in a ramp of 8 mV a period, so it errs low. fullscale_ratio is a DC figure, the offset current at full scale over the track switch current at code 0, with the master held in track and +300 mV at its input.

Open items
----------

- fullscale_ratio is above the 0.7 of the architecture at every corner (0.92 at ss_hot to 1.01 at ss_cold). Three versions were tried: slvt mirror outputs (ratio 0.63, but 5.2 mV a step at tt), 38 lvt fins (ratio 0.70 at DC, but 256 mV of range in operation at tt) and 68 lvt fins (the range is met). A matched fix would put the diodes' sources on the tail as well and degenerate both sides of the mirror, so that the offset current fades with the track pair at the clock edge.
- rx_idac is not yet in slicer_dac. The pin currents come from PMOS mirrors in the testbench. At full scale the pin sits near 0.45 V, which rx_idac's cascoded outputs must allow.
- No committed testbench measures the input-referred offset before calibration. A one-off sensitivity run at tt (schematic, 12 mV of threshold shift on one master device at a time, trip point from a clocked input ramp in 1.25 mV steps) moved the trip point by 11.3 mV for a track device and 13.8 mV for a regeneration device. Over the four devices that gives about 25 mV sigma.
- The operating point shows a singular-matrix warning at the slave's dummies, whose drain and source share a net. gmin stepping resolves it and the runs complete.
