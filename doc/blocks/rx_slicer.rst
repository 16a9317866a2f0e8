rx_slicer
=========

Each slicer is a master-slave pair of CML latches. A latch has a track pair and a regeneration pair, both NMOS with 1 kohm loads to vdd, and each pair's common source goes to vss through its own NMOS switch. The switches take the rail-to-rail clocks from rx_clkbuf. The master tracks while ckt is high and decides as ckr rises. The slave then passes the decision while ckr is high and holds it while ckt is high, so outp and outn change shortly after ckr rises and stay valid for the rest of the 125 ps period. outp above outn means that inp - inn was above the slicer's threshold.

The hold current of both latches and the slave's track current come from the slicer's own bias reference, a copy of rx_idac's 50 uA. The master's track current is set by its degeneration and the input common mode. The threshold is moved by an offset current. Current into ioffp raises the trip point and current into ioffn lowers it.

Bias reference
--------------

rx_idac sources 50 uA/rspread into ibias. The pin is the gate line of a 20-fin lvt diode (``rx_slicer_bias``), and every current source in the slicer is an lvt device on that line at the same 2.5 uA a fin, with its source on vss. A switch sits above each source, so the clock still turns the branch fully off and the source never leaves the mirror.

The reference's drain hangs 3 kohm*rspread below its gate. That puts its V_DS at 0.13 V to 0.17 V instead of a full V_GS (0.28 V to 0.32 V). The sources run at 0.12 V to 0.25 V, and the kit's lvt fin carries 0.83, 0.93 and 1.04 times its current at 0.08 V, 0.12 V and 0.24 V against 0.18 V, so without the shift every source would sit 5 % to 15 % low. Since the reference current goes as 1/rspread and the loads as rspread, the hold swing I*R is the same at every corner and passive spread (0.36 V nominal). A 100 fF capacitor holds the line against the steps that the switching drains couple through the sources' C_GD.

The reference is one diode fed by a current, so it has a single operating point and no start-up circuit. The line settles in about 0.1 ns once ibias flows. Without ibias the regeneration and slave track branches carry no current.

======================  =========  ===================  ====================
Branch                  Switch     Source               Current at rspread 1
======================  =========  ===================  ====================
master regeneration     24 lvt     144 lvt (7.2x)       0.36 mA
slave regeneration      24 slvt    144 lvt (7.2x)       0.36 mA
slave track             20 lvt     120 lvt (6x)         0.30 mA
======================  =========  ===================  ====================

The regeneration pairs are slvt so that their common source sits about 70 mV higher than with lvt, which pays for the source. At ss and the balance point the regeneration node is near 0.23 V to 0.25 V, the switch drops about 0.1 V and the source keeps 0.14 V to 0.16 V.

Master track current
--------------------

A source under the degenerated track pair does not fit at 0.665 V. At a 0.45 V input common mode the pair's sources sit at 0.13 V to 0.15 V, and the degeneration needs 0.11 V of that. A split tail (one source per side, the degeneration between the sources) fits at balance, but at full-scale offset the low input is near 0.30 V and its tail collapses. So the track pair keeps its switch to vss and its current is I_T = 2 (V_CM - V_GS - V_SW) / R_s. R_s scales with the loads, so I_T*R_L holds over passive spread and moves with V_GS only: 0.443, 0.424, 0.407 and 0.461 mA*rspread at tt, ss_hot, ss_cold and ff_cold with a 0.45 V input (schematic, master held in track). It does follow the input common mode, by about 20 % for 50 mV, and the CTLE holds that at 0.468 V to 0.487 V.

From the published latch to 0.7 V
---------------------------------

The starting point is the 180 nm, 10 Gb/s CML latch of "A noise aware CML latch modelling for large system simulation", section V: a 3.9 mA tail steered by a clock pair between a data pair and a regeneration pair, 200 ohm loads, 90 fF per node, gm/ID of 4 in the clock pair and 3 in both other pairs. Its single-ended swing is 0.78 V and its regeneration loop gain gm·R at the balance point is about 1.2. Four things had to change.

The stack. A tail source, a clock pair, a data pair and a load need well over 0.7 V, so the clock pair is replaced by one switch per pair, driven rail to rail. A CML-level clock never turns such a switch off, which is why the switch clocks are rail to rail. The hold branches get their source back under the switch, because the regeneration pair needs no degeneration.

The current. One slicer may draw 1.3 mA on average, for both latches. Each latch draws either its track or its regeneration current at any moment, so the mean is about the sum of the two. We run about 0.44 mA in the track pair and 0.36 mA in hold at tt, and the loads go from 200 ohm to 1 kohm. That gives 0.36 V of single-ended swing, half the published value but above the 0.3 V that a CML latch needs on this kit.

The regeneration pair. With 0.36 V of swing a loop gain of 2 needs gm/ID of at least 11 at the balance point, so the regeneration pair runs in weak to moderate inversion (64 slvt fins) rather than at the published 3. The loop gain measures 8 to 10 times I_H*R over the corners.

The data pair. The offset current must move the trip point by 300 mV, and the pair may not switch more than about 0.7 of its current at that input, so it must stay linear far beyond what a plain pair does at 0.7 V. We keep an effective gm/ID near 4.5, not far from the published 3, with 500 ohm of degeneration under 32 slvt fins. The track gain from input to master nodes is then only about 0.9 to 1.

The master node capacitance is about 7 fF instead of 90 fF, so the regeneration time constant is 2 to 5 ps although the loop gain is only 2.2 to 4.2.

Master and slave
----------------

The two latches differ in their track pairs. The slave's input is the master's full swing, so 8 plain fins switch it. A slave with the master's 32-fin pair read a +3 mV sample after a +200 mV one as 1 at tt. When ckr rises the slave starts tracking, its outputs swing back from the last decision, and the Miller charge of its track pair pushes the master towards that last decision while the master is still within a few mV of balance. The smaller pair alone brought the kick to about 1 mV. Two cross capacitors of 0.09 fF, each from a slave output to the master node on the same side, cancel the rest, so the +3 mV decisions after +200 mV and after -200 mV regenerate at the same rate. They stand for the overlap charge of half-size dummy transistors. Real dummies with drain and source on one net stalled the transient at ff_cold.

The hand-over from track to hold is where a slave with mismatch loses its decision. The slave's track switch takes ckr and its regeneration switch ckt, and the two clocks cross low, near 0.28 V at ss_cold. With lvt devices both switches were nearly off there for about 5 ps. Both outputs then drifted up towards vdd through their loads, the low one much more than the high one, which is already near vdd, so the held difference shrank by a third before the regeneration pair took over. The master's common-mode step as it starts to track adds to the loss. A slave whose regeneration pair is far enough apart then settles by its own offset. So the slave's regeneration switch is slvt, which conducts from the crossing on. A track branch of 9 times the reference instead of 6, so that the slave enters hold with more of the master's decision, raised the margin below by another 10 mV, but it loaded the master at full-scale offset and the DAC's full scale in decisions fell from 310.7 mV to 300.8 mV at ss_cold (slicer_dac), so it was left out.

To find the margin we take the worst slicer that the offset bench has met, slicer 0 of seed 4, in a cut-down deck: that slicer with every one of its own draws, its neighbours, rx_idac and rx_clkbuf as in the offset bench, and its input stepped between +-150 mV, +-50 mV and +-20 mV. Its bias reference and slave sources are drawn so that its slave carries about 0.4 of the nominal current (155 uA in hold at ss_cold, where the other slicers carry about 400 uA), because every source runs in weak inversion. We then set the slave's regeneration pair to +-d/2 and look for the largest d at which every decision is still right, in 5 mV steps. The committed slave holds up to 35 mV at ss_cold and at ss_hot with the pair favouring a 1 (40 mV at ss_cold the other way), where the lvt switch held up to 25 mV at both. With the 9-times track branch it held 45 mV at both corners, while 9 times the reference in the regeneration branch (a 180-fin source and a 30-fin switch) left it at 35 mV at ss_hot, so the difference the slave enters hold with sets the margin, not its hold current. That slicer's pair was 36.3 mV apart, so the slave held its own draws at code 0 with little to spare, and after calibration it still turned one decision over at both slow corners.

Under the specification's mismatch every transistor draws its own threshold offset, whatever its size, so a pair or a source made of several units is off by the average of their draws. The slave's regeneration pair is therefore eight 8-fin units a side, its two sources twelve units each, and the bias reference that the master and the slave share ten 2-fin units, as rx_idac's bits are. Without mismatch this is the same circuit: slicer_char at ss_cold and slicer_r1 at ss_hot gave the committed figures to within 0.01 mV and 0.001 % (``signoff sim`` on the change before it was committed). With those units the offset bench found a trip point for all 30 slicers at ss_cold and ss_hot, with offset_max_mv 6.44 mV and 6.71 mV (same command on a copy of commit 49d00d7 with the change). The master's pairs and sources stay whole, because the calibration takes up their offset. At ss_hot the deck keeps ss_cold's input common mode (0.479 V, where the CTLE gives 0.467 V at ss_hot). These are schematic figures from decks outside the committed testbenches.

When ckt falls the slave's regeneration switch opens, its regeneration node floats up, and the step reaches the high output through the on device's gate capacitance. That lifted the output 20 mV to 43 mV above vdd on every cycle. 6 fF on the slave's regeneration node slows the step. The other edge did the same at ss_cold: as ckr fell, the master's high node was pushed about 0.1 V above vdd and the slave, which was just closing, followed it, to 16.7 mV. The slvt regeneration switch brought that edge down to 9.5 mV, and the output now stays within 10 mV of vdd at every corner and crossed case (9.6 mV at ss_cold with fast passives).

Offset current
--------------

Each pin has an NMOS diode, mirrored onto a device that sinks current from one master output and returns it through the master's track switch, so the offset current flows only while the master tracks and never fights a held decision. The mirrors have 8-fin diodes and 62-fin outputs, all lvt. The outputs' sources sit on the master's tail, 40 to 70 mV above ground, so the mirror gain grows with the code, from about 1 for the first codes to about 2.5 at full scale. When ckt falls, the tail rises and the offset device, which has no degeneration, turns off before the degenerated track pair does. The trip point in operation is therefore smaller than the DC balance of the tracking master predicts, most at small codes.

The calibration must therefore work on the decisions, as the logic does. The testbench slicer_dac does the same: it finds the code for +133 mV from a slow code ramp, then ramps the input through 133 mV at that code and the codes either side, and keeps the code whose trip lies nearest. With pin currents in place of rx_idac, a code stands for code × 0.5 uA/rspread. A slicer that never flips in a ramp leaves the figures of that ramp unprinted, so their rows fail rather than read a trip at 0.

Full scale is 127.5 uA/rspread into the pin, which the mirror turns into 0.92 to 1.01 times the master's track current, against the 0.7 of the architecture. Meeting the 300 mV range in operation needs this much current. A mirror in which both devices sit on vss with the switch in the drain keeps its gain at the fin ratio, but the offset current then fades before the track pair at the clock edge, and the trip points in operation came out at 100 mV to 140 mV (see open items). The master still holds more than 0.31 V in both states with full scale flowing in track (slicer_dac, hold_min_v), which is what the 0.7 was meant to protect.

At full scale the track pair is out of saturation at its DC trip point, and beyond about code 210 at ss_hot (222 at ss_cold, review finding M1) it has no DC trip point at all, since no input up to 0.6 V balances the master held in track. slicer_dac reads this as track_vds_mv, the smaller V_DS - V_DSAT of the two track devices at the DC balance with full scale on either pin, at 0.45 V and at 0.50 V of input common mode. With no balance the figure is not printed and its rows fail.

Limits of the offset injection
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

We looked for an injection that keeps the track pair saturated at full scale, stays linear in code and holds 300 mV of range in decisions. Each candidate was sized in scratch DC decks of the whole slicer held in track, with ideal code currents, and then run in a scratch transient of one slicer_dac cell at ss_cold and ss_hot. Three limits stand in the way at 0.665 V.

First, at a full-scale trip point the higher input sits at the common mode plus 0.17 V, 0.61 V to 0.67 V. No device can source current into it, so a level shift in front of the track gates has to draw its current from the CTLE's shared output. In the scratch deck a 2.7 kohm shift with its return source at the input drew 86 uA to 108 uA from the CTLE at full scale, 37 mV to 46 mV across the CTLE's output resistance. Injection into the pair's own source nodes keeps the pair balanced, but the lower gate then sits at 0.27 V to 0.33 V and its source near 0.03 V, with no room for the switch and degeneration. The latch's sub-cell ports, which the model's latch sweep fixes, do not reach those nodes either.

Second, with injection at the master's outputs the heavy track device's gate stands 0.17 V above the common mode while its drain stays at the output level, so its drain must sit above cm + 0.17 V - V_th. With a sink into one output and a PMOS source into the other, the output level does not move with the code. At the present gain, with the injection set to 0.7 of each corner's own track current, the DC trip points came out at 303 mV to 371 mV and the margins at -36 mV to +24 mV over the corners and the crossed cases. The margin is worst at ff_cold with 105 C and 0.665 V. A track gain of about 0.33 (64 slvt fins on 2.4 kohm) gives 40 mV to 171 mV of margin at a 0.45 V input. But its outputs then sit 0.58 V to 0.62 V, which leaves the PMOS source no room, and the load noise at the input about triples.

Third, a trip point balanced at DC does not carry over into decisions unless the offset current fades through the clock edge exactly as the degenerated pair's does. These are the full-scale trip points in decisions, with the DC trip at 0.45 V in brackets:

=============================================================  ================  ================
Offset path                                                    ss_cold (mV)      ss_hot (mV)
=============================================================  ================  ================
committed, 62-fin sink with its source on the tail             313 to 326        351 to 363
sink and PMOS source, both steered in their drains             101 to 114 (305)  114 to 126 (326)
the same, each half switched at its supply end                 189 to 201 (337)  201 to 214 (365)
degenerated sink on the tail (1 kohm, diode on 2.5 kohm)       164 to 176 (232)  164 to 176 (253)
=============================================================  ================  ================

The steered versions were linear at DC (1.6 mV to 1.9 mV for the first code and 1.35 mV to 1.6 mV a code beyond), and their pins stayed below 0.39 V. But their current stops before the pair's does at the clock edge, because a drain switch opens as soon as ckt falls below the output level plus a threshold. In what is left of the edge the pair alone drives the master nodes (about 7 ps), so the decision follows the input. The degenerated sink on the tail fades more like the pair but has a dead zone at small codes (0.25 mV to 0.37 mV for code 1) and takes its pin to 0.65 V. Only the committed path reaches 300 mV in decisions, because its undegenerated device starts from far more current than the pair can balance. We keep it, with the misses listed under Open items. These figures come from scratch decks of commit 7ae885e with each change in the working copy, and none of them is a committed testbench.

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
ibias    in         50 uA/rspread from rx_idac, the slicer's bias reference
outp     out        to rx_cml2cmos inp
outn     out        to rx_cml2cmos inn
vdd      supply
vss      supply
=======  =========  ==============================================================

The latch model is fitted to the master sub-cell, ``rx_slicer_latch inp inn ckt ckr outp outn tail bias vdd vss``, where tail is the track pair's common source and bias the gate line of the hold source. The slave is ``rx_slicer_slave`` with the same ports, and ``rx_slicer_bias bias vss`` is the reference that drives the line.

Sizes
-----

=====================  ==================  ==============================================================
Device                 Size                Reason
=====================  ==================  ==============================================================
loads                  1 kohm              0.36 V of hold swing from 7.2 times the reference
master track pair      slvt, 32 fins       7 uA a fin, on at a 0.40 V input common mode
master degeneration    500 ohm             linear to 300 mV for the offset range
master track switch    lvt, 60 fins        40 mV at tt, little gate drive lost by the offset mirror
regeneration pairs     slvt, 64 fins       weak inversion at balance, room for the source below
master regen. switch   lvt, 24 fins        0.1 V at ss, leaves 0.14 V for the source
slave regen. switch    slvt, 24 fins       conducts where the clocks cross, before the track switch opens
regeneration sources   lvt, 144 fins       7.2 times the reference, 0.36 mA at rspread 1
slave track pair       slvt, 8 fins        full-swing input, light load on the master
slave neutralisation   0.09 fF             overlap charge of a 4-fin device, cancels the pair's kick
slave track switch     lvt, 20 fins        0.1 V at ss
slave track source     lvt, 120 fins       6 times the reference
slave hand-over        6 fF                slows the regeneration node's step when ckt falls
bias reference         lvt, 20 fins        2.5 uA a fin, the density of every source
bias level shift       3 kohm              reference V_DS near the sources' V_DS
bias decoupling        100 fF              holds the line against drain steps
offset diodes          lvt, 8 fins         0.45 V on the pin at full scale
offset outputs         lvt, 62 fins        300 mV of range in operation at every corner
=====================  ==================  ==============================================================

Results
-------

Schematic, from ``signoff sim -j 1 signoff/jelvar.toml BENCH --corner CORNER`` on commit d1146a7, with rx_cml2cmos on both outputs, 1 fF of wire on every port and a clock driver of kit inverters behind 50 ohm for each slicer. rx_cml2cmos and the slicer take their 50 uA/rspread biases from current sources with a 1 Meg shunt. The figures below come from the committed testbenches run on this netlist with each corner's models, temperature, supply and passive spread, one ngspice run per corner and case.

Latch, ``slicer_char`` at every corner and at the crossed cases, and ``slicer_r1``:

========================  =======  =======  =======  =======  ===========  ===========  ===========  ========
Figure                    tt       ss_hot   ss_cold  ff_cold  ss_hot,      ff_cold,     ff_cold,     Budget
                                                              R 0.85       R 1.15       105 C,
                                                              C 0.90       C 1.10       0.665 V
========================  =======  =======  =======  =======  ===========  ===========  ===========  ========
swing_vppd (V)            0.701    0.648    0.667    0.728    0.618        0.732        0.693        >= 0.4
loop_gain                 3.26     2.61     3.28     3.60     2.16         4.17         2.76         >= 2
tau_ps                    2.74     4.22     3.10     2.13     4.10         2.33         2.96         <= 8
aperture_ps               12.0     13.6     13.0     10.5     10.8         14.1         11.0         <= 15
aperture_raw_ps           15.6     16.9     16.4     14.5     14.7         17.3         14.9
current_ma                0.710    0.572    0.566    0.885    0.668        0.712        0.844        <= 1.3
slave_peak_mv             0        0        9.48     0        2.52         0            0            <= 10
delay_ps                  15.1     19.3     16.3     12.8     16.7         15.0         15.8
out_cm_v                  0.548    0.527    0.525    0.572    0.545        0.561        0.516
clock_rise_ps             9.6      13.3     11.2     7.9      12.7         8.2          9.7
offphase_pct              2.16     4.04     3.10     1.53     not run      not run      not run      <= 5
memory_errors             0        0        0        0        not run      not run      not run      0
========================  =======  =======  =======  =======  ===========  ===========  ===========  ========

R and C in the headings are rspread and cspread. clock_rise_ps is the testbench's own clock at the slicer pin, 10 to 90 %. At ss_cold with rspread 0.85 and cspread 0.90, slave_peak_mv is 9.58 mV. slicer_r1 is locked at the three corners where the off switches leak most, and was run at tt as well. Its worst branch is now the slave's regeneration pair while the slave tracks, which carries the charge of its floating regeneration node: with the lvt regeneration switch the same testbench gives 1.66, 3.16, 2.37 and 1.74 % at tt, ss_hot, ss_cold and ff_cold, and the switches alone stay below 0.02 %.

Offset current, ``slicer_dac`` at every corner. The figures are from ``signoff sim -j 1 signoff/jelvar.toml slicer_dac`` with each corner and crossed case on commit e26cffe, whose slicer is that of commit d1146a7. They repeat the older figures to the digits shown.

========================  =======  =======  =======  =======  ============
Figure                    tt       ss_hot   ss_cold  ff_cold  Limit
========================  =======  =======  =======  =======  ============
mv_per_ua (small codes)   1.07     1.09     0.80     1.12
step_mv                   1.25     1.50     1.25     1.25     <= 2
code_133                  111      113      125      106
trip_error_mv             0.20     0.22     0.26     0.17     <= 2
fullscale_mv              400      361      311      430      >= 300
fullscale_ratio           0.93     0.88     0.96     0.93     <= 0.7
track_vds_mv              none     none     none     none     >= 0
hold_min_v                0.348    0.315    0.329    0.367    >= 0.15
CPU (s)                   368      319      313      361
========================  =======  =======  =======  =======  ============

The crossed cases, run on the same commit:

========================  ===========  ===========  ========  ===========  ===========  ===========
Figure                    ss_hot,      ss_cold,     ss_cold,  ff_cold,     ff_cold,     ff_cold,
                          R 0.85       R 0.85       wire 2    105 C,       105 C        R 1.15
                          C 0.90       C 0.90                 0.665 V                   C 1.10
========================  ===========  ===========  ========  ===========  ===========  ===========
fullscale_mv              321          311          271       470          no flip      450
fullscale_ratio           0.94         1.02         0.96      0.81         0.89         0.85
track_vds_mv              none         none         none      none         none         none
step_mv                   1.50         1.50         1.25      1.50         1.75         1.25
trip_error_mv             0.72         0.27         0.22      0.60         0.88         0.15
hold_min_v                0.288        0.309        0.324     0.329        0.365        0.368
CPU (s)                   362          355          288       337          433          435
========================  ===========  ===========  ========  ===========  ===========  ===========

"none" means that the master held in track did not balance within 0.6 V with full scale on either pin, at either common mode, so the figure was not printed and its row failed. "no flip" means that the slicer at full scale read 0 over the whole ramp to 570 mV, so fullscale_mv was not printed either. That is the fast, hot case in which the model bench also stops (slicer 0 at code -255 never flips in its coarse ramp, ``signoff sim signoff/jelvar.toml model --corner ff_cold --at temp=105`` with and without ``--at vdd=0.665`` on commit e26cffe).

How the figures are measured:

- swing_vppd: outp - outn 100 ps after the ckr edge, for a 1 and the 0 after it, with inputs of ±20 mV.
- loop_gain: 1 - Z0/Z, where Z is the differential impedance of a latch held at its balance point with the regeneration switch on, and Z0 the same with both switches off. The lower of master and slave is printed. The held latches share one bias reference fed with 50 uA/rspread.
- tau_ps: the master's delay to 100 mV for a +1 mV and a +10 mV input, differenced and divided by ln 10.
- aperture_ps: a ±10 mV input step slides 2.5 ps a period through the ckr edge. The 90 % and 10 % points are the step times at which the master, when a held +8 mV input reaches 100 mV, stands at +100 mV and at -100 mV. The 10 ps 10-90 % edge of the input is taken out in quadrature (aperture_raw_ps keeps it).
- current_ma: mean supply current over twelve periods with the decision toggling every period. The 50 uA of bias comes from its own source and is not included.
- slave_peak_mv: the highest of outp and outn above vdd over the same twelve periods, 0 when both stay below vdd.
- delay_ps: ckr at vdd/2 to the output crossing, the worse of a rising and a falling output.
- offphase_pct and memory_errors (slicer_r1): the currents of the four switches and of the slave's two pairs late in each off phase, over the same in the on phase, and eight decisions in the sequence +200, -200, +3, +200, -3, -200, +3, +200, -3 mV.
- mv_per_ua, step_mv, fullscale_mv, trip_error_mv, hold_min_v (slicer_dac): trip points from decisions, with the slicer clocked, as described under Offset current. mv_per_ua is the trip at four codes over their current. step_mv is the larger of that step and the step near ±133 mV. fullscale_mv is the last input read as 0 in a ramp from 250 mV to 570 mV in 10 mV steps, so it errs low. fullscale_ratio is a DC figure, the offset current at full scale over the track switch current at code 0, with the master held in track and +300 mV at its input. track_vds_mv is a DC figure too, read from the operating point at the master's balance with full scale on ioffp and then on ioffn, at 0.45 V and at 0.50 V of input common mode, and the smallest of the four is printed.

Open items
----------

- fullscale_ratio is above the 0.7 of the architecture at every corner (0.88 at ss_hot to 0.96 at ss_cold). Recorded attempts, each judged from decisions:

  1. Mirror outputs with their sources on vss and the switch in the drain (gain 2.8, 0.6 of the track current), with a 40-fin pair, 350 ohm and an 80-fin track switch: full scale in operation 100 mV to 140 mV, because the offset switch loses its gate drive before the track switch at the clock edge.
  2. The same with the switch under the offset device and a replica switch under the diode: 200 mV to 250 mV.
  3. The committed mirror on the tail with 46-fin outputs and this latch: ratio 0.74 (ss_hot) and 0.80 (ss_cold), with full scale below the 250 mV where the ramp starts.

  With 68-fin outputs on this latch the full-scale trip point reached 420 mV to 510 mV and came within reach of the track pair's whole current, so the decisions at full scale depended on the ones before (30 mV to 40 mV apart on rising ramps of different steps) and, at ss_hot, a slicer at code -255 still read 1 at -600 mV. 56 fins gave 278 mV of full scale at ss_cold in the model bench. 62 fins gives 311 mV there, at the cost of a 2.2 mV mean step between codes 144 and 255 at ss_hot.

  Earlier versions gave 0.63 with slvt outputs (5.2 mV a step at tt) and 0.70 with 38 lvt fins (256 mV of range). A ratio at or below 0.7 with 300 mV of range needs the offset to act through the hand-over as the input does, for example a current that fades with the track pair's own degenerated path. Three more attempts with the gain off the tail (steered sink and source, the same switched at the supply ends, a degenerated sink on the tail) are under Limits of the offset injection. They gave 101 mV to 214 mV in decisions.
- track_vds_mv is not printed at any corner, because the master held in track has no DC balance with full scale on either pin (slicer_dac). Under Limits of the offset injection, a saturated track pair at full scale needs either a lower track gain, which leaves the source half of a neutral injection no room, or an offset that fades with the pair, which we have not found.
- The slave of slicer 0 of seed 4 in the offset bench still turns a decision over at ss_hot, after a 1 and with 0.89 mV at its input, so that slicer is not measured after calibration there. Its margin at code 0 is 35 mV against its own 36.3 mV. The 9-times track branch held 45 mV but cost 10 mV of DAC full scale at ss_cold.
- The master's track current follows the input common mode (about 20 % for 50 mV). The testbenches hold 0.45 V; the CTLE delivers 0.468 V to 0.487 V.
- No committed testbench measures the input-referred offset before calibration. A one-off sensitivity run at tt on the earlier latch (schematic, 12 mV of threshold shift on one master device at a time, trip point from a clocked input ramp in 1.25 mV steps) moved the trip point by 11.3 mV for a track device and 13.8 mV for a regeneration device. Over the four devices that gives about 25 mV sigma.
