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

Top-code peaking short with slow devices and fast passives
   At ss_hot with rspread 0.85 and cspread 0.90 the largest peaking was 8.62 dB against 9 dB,
   because gm times the degeneration resistor is about 0.85 of its ss_hot value. Boost capacitors
   and switches 1.25 times larger gave 8.88 dB, and 1.5 times larger 9.05 dB, but ctle_r8's level
   spacing at ss_hot fell from 0.930 to 0.901. 720 ohm of degeneration with 27 fF and a 3.4 kohm
   cross resistor, with the DC gain held within 0.03 dB, gave 9.14 dB but took 4.2 mV of
   ctle_r8's headroom at both slow corners. The CTLE of commit c07bdc7 gives 8.92 dB. Not fixed
   (open).

Output common mode high with slow devices and fast passives
   At ss_cold with rspread 0.85 and cspread 0.90 the output common mode was 0.503 V against
   0.50 V. The supply-tracking share of the bias, (vdd - V_GS)/3.4 kohm, grows by less than
   1/rspread because its diode's V_GS rises with the current, so the load drop shrinks and the
   output sits 25 mV above ss_cold's. A 3-fin diode with 3.8 kohm gave 0.482 V, a 4-fin diode with
   4.2 kohm 0.470 V and an slvt diode with 4.5 kohm 0.497 V, but they took ss_hot to 0.444 V,
   0.432 V and 0.463 V, and the slvt diode cost ctle_r8 3.4 to 3.7 mV of headroom at both slow
   corners. Every fix lowers the common mode at the slow corners too, where the headroom is already
   short. The CTLE of commit c07bdc7 gives 0.502 V. Not fixed (open).

Level spacing judged on held levels
   ctle_r8 read 0.93 to 0.94 on outer levels held for 0.55 ns, while the lane's samples at the
   symbol rate gave 0.864 to 0.880. The 2.6 kohm cross resistor made the input pair carry 1.4
   times the signal current for the same load drop, and the outer levels compressed at speed.
   We moved the spacing onto a 16 GBd pattern through the channel, sampled at the eye centre,
   with clocked slicers as the load (ctle_r8, commit c07bdc7). Without the cross resistor, with
   980 ohm of degeneration and the boost capacitors cut to two thirds, code 7 peaked at 11.3 dB
   and gave 0.874 with 13.5 mV of tail margin at ss_hot. With 1040 ohm and smaller capacitors it
   gave 0.949 at code 7 on an early clock position, but 12.5 mV of tail margin. An 800-fin input
   pair brought the tails back to 28 mV, and that CTLE went in. With the clock edges at the eye
   centre it reads 0.874 at ss_hot and 0.841 at ss_cold at code 7 (0.840 for the CTLE before it
   on the same bench). Cutting the largest boost capacitor to 90 fF (10.1 dB, fast-passive
   peaking 8.28 dB) and 1150 ohm of degeneration (0.891, DC gain -1.56 dB) were not adopted.
   Not fixed (open).

Spacing followed the slicers' clock
   With the slicers' clock edges 11 ps ahead of the sampling instant their kick landed on the
   sample, and code 7 read 0.923 instead of 0.874. Fix: ctle_r8 places the edges at the eye
   centre.

Headroom at the 0.50 V window
   The input devices leave saturation in the first symbol after a -1 to +3 step at code 7, straight
   from the transmitter, where the output overshoots by about 165 mV. Lowering vcm from 0.53 to
   0.47 of vdd gave -103 to -87 mV and took the tails to -31 mV at ss_cold. A supply-fed bias
   share with 650 ohm gave -77 mV, and the diode in rx_term's divider -72 mV at ss_hot and -66 mV
   at ss_cold, with static slicer loads. The CTLE of commit c07bdc7 gives -84.7 and -76.3 mV. The
   device needs about 115 mV more drain voltage, and the output's 0.50 V ceiling leaves only 34 mV
   above ss_hot's 0.466 V. Not fixed (open).

rx_slicer
---------

Decision memory through the slave
   After a +200 mV sample, a -3 mV sample read 1 at tt. The Miller charge of the slave's 32-fin
   track pair kicked the master towards its last decision as ckr rose. Fix: a slave cell of its
   own, with an 8-fin track pair and half-size cross-coupled dummies.

Offset step too large
   slvt mirror outputs against lvt diodes gave four times the gain at small codes, so one step
   was 5.2 mV. Fix: lvt mirror outputs.

Trip point in operation inside the DC one
   The undegenerated offset device stops conducting at the clock edge before the degenerated
   track pair does, so the trip point in operation was 20 % to 40 % below the DC balance. Fix:
   larger mirror outputs (68 fins then, 62 now), and every calibration (block bench and model bench) reads the trip
   point from decisions, never from the DC balance.

Loop gain short at ss_hot
   A 32-fin regeneration pair gave a loop gain of 1.74 at ss_hot. Fix: 64 fins.

Track pair not linear enough for the offset range
   A plain pair steered 92 % of its current at 300 mV. Fix: 32 slvt fins with 500 ohm of
   degeneration per side.

Shared clock driver in the bench
   One clock driver for six slicers slowed the edges and made the offset current look much
   weaker. Fix: one driver per slicer, as the lane's buffer gives.

Hold current set by a switch at vdd
   The regeneration current was set only by a 12-fin switch with its gate at vdd, and the loads
   by R times rspread, so nothing held I times R. With slow transistors and fast passives the
   loop gain fell to 1.90. Fix: the hold currents and the slave's track current come from
   current sources mirrored from a per-slicer reference of 50 uA over rspread.

Slave output above vdd
   When ckt fell, the slave's regeneration node floated up and pushed the high output 20 mV to
   61 mV above vdd through the on device's gate capacitance. Fix: 6 fF on that node, which held
   the peak within 10 mV of vdd except at ss_cold (16.6 mV, on the ckr edge). The slvt
   regeneration switch that the slave got for its hand-over (below) brought ss_cold down to
   9.5 mV as well.

Offset switch in the drain
   With the offset device's switch moved into its drain, the offset current faded before the
   track pair at the clock edge, and full scale in decisions fell to 100 mV to 140 mV. A switch
   under the offset device with a replica switch under the diode gave 200 mV to 250 mV. Fix: the
   change was dropped, and the range is judged from decisions only.

Larger track pair widened the aperture
   A 40-fin track pair with 350 ohm of degeneration widened the aperture to 16.9 ps with slow
   passives. Fix: the 32-fin, 500 ohm pair was kept.

Full scale within reach of the whole track current
   With the new hold currents, 68-fin offset outputs put the full-scale trip point at 420 mV to
   510 mV, where the track pair's whole current barely outweighs the offset. Decisions there
   depended on the ones before, and at ss_hot a slicer at code -255 still read 1 at -600 mV, so
   the model bench's DAC characterisation failed. 56 fins gave 278 mV of full scale at ss_cold in
   the model bench, and 46 fins 0.74 to 0.80 of the track current with full scale below 250 mV.
   Fix: 62-fin outputs, at the cost of a 2.20 mV mean step between probe codes 144 and 255 at
   ss_hot in the model bench. The full scale stays above 0.7 of the track current (open).

Fast-corner transients stopped at a 2 ps step
   The DAC and lane transients with six slicers stopped with a time step too small at ff_cold,
   always about 110 ps into a clock period, only at a 2 ps maximum step. Fix: a 1 ps maximum step
   with fast devices.

Offset full scale fell with the wire loads doubled
   With every wire load doubled, the full-scale trip point in decisions fell from 311 mV to
   271 mV at ss_cold, from 351 mV to 301 mV at ss_hot and from 400 mV to 341 mV at tt. The offset
   device's source rides on the master's tail, so its current fades at the clock edge before the
   track pair's, and slower switch-clock edges and more charge on the offset pins leave less of it
   in the decision. On copies of the bench, putting only the clock wires back at their old load
   gave back 20 mV (291 mV), and only the offset pins' wires 10 mV (281 mV). The slicer's own local
   wires and the input wires moved nothing. The model bench's full scale at ss_cold fell from
   310.3 mV to 290.5 mV as well (292.5 mV on commit 49d00d7). Open: more offset fins or a larger
   DAC step would miss the step and ratio rows by more, so the doubled-wire full scale stands in
   the open items.

Slave output peak with slow devices and fast passives
   At ss_cold with rspread 0.85 and cspread 0.90 the slave output reached 18.5 mV above vdd, more
   than at ss_cold alone. It is the edge described under "Slave output above vdd". Fix: the
   slave's slvt regeneration switch (below) brought it to 9.6 mV.

Slave turned the held decision over
   At ss_cold the offset bench found two slicers of seed 1 that tripped nowhere within +-160 mV
   at code 0. Their slaves decided by their own offset at every hand-over. Near the clock
   crossing both slave switches are off, the regeneration node has floated up in track and must
   be pulled down before the pair conducts, and the loads meanwhile shrink the held difference to
   a few tens of mV. One slave's regeneration pair was 31.7 mV apart, and the other only 18.6 mV.
   A 12-fin keeper on the bias line held the regeneration node through track and
   gave 30 of 30 slicers on other draws, but it carries 7.7 % of the pair's on-phase current while
   the slave tracks, against the 5 % of R1, and it was never run on the two failing slicers'
   own draws, so it was taken out again. A 20-fin keeper stopped the transient of the model
   bench's latch sweeps at ss_cold, where every slave sits with both switches off.
   On the draws by device path, slicer 0 of seed 4 tripped nowhere at ss_cold and ss_hot. Its
   slave's regeneration pair is 36.3 mV apart, and its bias reference and slave sources, all in
   weak inversion, leave the slave about 0.4 of its nominal current. It tracked the master with
   165 mV of difference, the lvt switches were both nearly off where the clocks cross, and the
   difference was down to about 60 mV when the regeneration pair took over. Fix, in part: an
   slvt regeneration switch in the slave, which conducts from the crossing on. In a cut-down
   deck of that slicer the largest regeneration-pair difference that still holds at ss_cold rose
   from 25 mV to 35 mV, and the offset bench found 30 of 30 slicers at ss_cold and 29 of 30 at
   ss_hot, where the same slicer turned one decision over after calibration (open). 9 times the
   reference in the slave's track branch as well held 45 mV and gave 30 of 30 at both corners,
   but it cost the DAC 10 mV of full scale in decisions at ss_cold, so it was left out.

Offset injection that stops before the pair
   The offset sink's source rides on the master's tail, and at full scale it sinks more than the
   whole track pair carries, so held in track the master has no balance and the range in
   decisions rests on the sink's current fading at the clock edge first. We tried three paths with
   their gain off the tail, sized in scratch DC decks and judged in a transient of one slicer_dac
   cell (commit 7ae885e with each change in the working copy). A sink on one output and a PMOS
   source into the other, steered in their drains, was linear at DC (1.6 to 2.05 mV for code 1)
   with the pin under 0.39 V, but its pass devices turned off early in the clock edge, and it gave
   101 to 126 mV of full scale in decisions at ss_cold and ss_hot. With each half switched at its
   supply end it gave 189 to 214 mV, and a degenerated sink on the tail 164 to 176 mV with a dead
   zone at small codes and 0.65 V on its pin. Held in track, a sink with a PMOS source that keeps
   the output level put reached DC margins of -61 to +3 mV at the CTLE's common mode, but it lost
   the range in decisions as well. The tail sink stays (313 to 363 mV in decisions). At 0.665 V a
   neutral injection holding the track pair saturated at 0.7 of its current needs a track gain near
   0.33, where the PMOS half has no room. Not fixed (open). The range must be judged on decisions,
   never on a DC balance alone.

Slave drawn whole lost its hand-over
   With the slave's units folded into whole devices and one draw on its regeneration pair, the old
   slave held between 70 and 100 mV with nominal bias, and with 6 fF on its regeneration node its
   output rose 24.6 mV above vdd at ss_cold on kit-inverter clock drivers. Its track branch was
   starved (the 120-fin source in triode), so it tracked only 0.22 V, and its regeneration node
   floated up during track and kicked the high output through the on device's gate charge when
   the switch opened. A 24-fin lvt pair with a 40-fin switch and a 180-fin source, with no
   capacitor, gave 14.7 mV at ss_cold and 15.7 mV at ff_cold on those drivers. With 3 kohm gate
   resistors it gave 7.6 mV there but 24.7 mV in the group clocked by rx_clkbuf's stages, and it
   widened the aperture at ff_cold with slow passives to 15.6 ps. In that group 6 kohm gave
   19.2 mV, an slvt track switch 19.3 mV, and 6 kohm or 10 kohm with 8 fF on the regeneration
   node 14.6 mV and 14.5 mV. Fix: a 16-fin lvt pair, 30-fin switch, 150-fin source and 6 kohm
   gates, which held 86 to 192 mV in slicer_char's hand-over group. On that slave 8 fF and 4 fF
   on the regeneration node cut the peak from 19.2 mV to 13.5 mV and 14.0 mV, but they keep the
   regeneration pair conducting into track and miss slicer_offphase at ss_hot (8.8 % and 6.7 %,
   and 5.5 % with 2 fF, against 5 %). The old 8-fin slvt pair with 6 kohm gates and 8 fF gave
   9.35 mV but turned decisions over with 70 mV on the slave's pair at ss_hot. The peak (15.7 to
   25.6 mV, where the slave before gave 27.2 mV at ss_cold in the same group) was not fixed.

Whole-device slave against the decision searches
   With 0.2 fF of neutralisation on the 16-fin lvt pair, each decision near the trip point pushed
   the next one the other way by a few mV, so in the offset bench's mismatch-free ramps at ss_cold
   and ss_hot the decisions alternated over 2 to 3 mV and the search stopped. slicer_r1's memory
   cases, a +3 mV sample after -200 mV, cannot see a memory of that sign. 0.05 fF closed the
   search at ss_cold and passed slicer_r1, but the offset bench's latch sweep at ss_hot and the
   model bench's full-scale ramp at ss_cold (slicer 5 at code 255) then failed, and 0.4 fF and the
   gate resistors shorted failed like 0.2 fF (signoff sim on commits d9b4003 and fa2b9ff). Not
   fixed: the slave of units stays, and the rule of one draw per matched group is open.

rx_idac
-------

Floating drains of switched-off bits
   Switching the bits at the source gates left the off bits' drains floating, and the operating
   point went to NaN at ss_cold with three or more DACs at code 0. Fix: sources always on, bits
   switched at the cascode gate, sign by a switch pair after the common node.

Cascodes conducting backwards
   Keepers that held the off bits' drains at vcas let the cascodes conduct backwards from the
   pin (0.3 uA at ss_hot). Fix: the same redesign, so no drain is held.

Operating points too slow for a full code sweep
   Every operating point starts with gmin stepping, so 256 codes took 284 CPU s. Fix: only the
   codes either side of each major carry.

INL above the offset diode's compliance
   The slicer's 8-fin offset diode reaches 0.467 V at full scale, above the DAC's 0.45 V
   compliance, and idac_dc gave 4.94 LSB of INL at ss_hot against 2 LSB. A 12-fin diode gave
   1.7 LSB, but with 102-fin outputs only 281 mV of full scale at ss_cold. A 20-fin slvt diode
   gave 0.5 LSB but lost the range with the drain-switched mirror it came with, and a stacked
   slvt diode of two 24-fin devices kept the pin at most 0.389 V over the corners and crossings,
   but its path lost the range in decisions (rx_slicer, Offset injection that stops before the
   pair). Not fixed (open).

Full scale compressed with slow devices and fast passives
   With rspread 0.85 the reference is 59 uA, so the full-scale current into the slicer-like
   diode is 35 % higher than at the slow corners. At ss_hot the diode sat at 0.506 V, which left
   0.16 V for the bit source and cascode at 0.665 V. The MSB cascode had 43 mV across it and full
   scale came to 132 uA of 150 uA (step error 12.5 %, INL 14.5 LSB; ss_cold 8.3 % and 6.8 LSB).
   At ff_cold, 105 °C and 0.665 V the INL was 2.40 LSB. The cause is the diode's compliance, as
   for the INL at ss_hot. At ss_hot 128-fin sign switches gave 10.9 % (12.4 LSB), cascodes at half
   density 11.5 % (13.1 LSB) and both together 10.1 % (11.2 LSB), at ss_cold at best 6.8 % and
   5.1 LSB, and at ff_cold with 105 °C 2.03, 2.12 and 1.74 LSB. Each added capacitance at the pin,
   and the model bench's full scale in decisions at ss_cold fell from 310.3 mV to 302.2, 306.2
   and 300.1 mV, so none was kept. Not fixed (open).

Large trip-point steps about code 0
   Single steps about code 0 reached 4.1 mV at ss_hot and 2.8 mV at ss_cold, against 2 mV. The
   first LSB into an offset mirror with no current moves the trip point by 3.4 mV, the next by
   0.7 mV. The common node loads only the selected pin as well, so the pins take different clock
   kicks and the trip point jumps with the sign. Open: a small standing current into both pins
   with a replica of the common node on the unselected pin brought the steps to 1.1 mV and
   1.5 mV, but cost 10 mV of full scale at ss_cold (300.1 mV) and 36 mV at ss_hot, where the model
   bench stopped in its first probe round (slicer 2 at code 122 outside its 16 mV ramp). The
   selected switch's gate at vcas instead of vss took the common node off the pin and the steps to
   0.30 mV and 0.12 mV, but the clock kick then pumps both pins below conduction, the trip point
   hardly moves over the first few codes, and the probes of the model bench did not converge at
   ss_hot. A gate level of about 100 mV at ss_hot and 50 mV at ss_cold keeps the curve smooth. A
   bias made as the difference of an slvt diode and an lvt follower gives it and brought the steps
   to 1.26 mV to 1.36 mV, but the pin's kick then swings the switch gates at full scale and the
   model bench stopped at ss_hot, and the gate capacitors that hold them (6 fF and 20 fF) cut the
   full scale at ss_cold to 298.0 mV and 293.9 mV. Not fixed (open).

Bits of one transistor under mismatch
   Each bit was one PMOS of 2^j fins. A threshold draw is taken once per instance, and at 0.5 uA a
   fin the sources run at a gm/ID of about 26/V, so a 12 mV draw moved a whole bit by about 31 %
   (bit 6 by some 20 LSB). In the offset bench the DAC's INL reached 51 LSB at ss_cold, a
   slicer's code-to-trip curve had gaps wider than 20 mV near the code it needed, and the
   residual after calibration was 14.3 mV at ss_cold and 15.9 mV at ss_hot against 10 mV. Fix:
   bits 2 to 6 built from separate two-fin units, bit 7 from eight 16-fin units and the
   cascodes of bits 5 to 7 split into parallel pieces, which brought the INL under mismatch to
   16.5 LSB and the residual to 8.15 mV at ss_cold and 6.06 mV at ss_hot. The mismatch-free
   benches fold the units back into one instance per bit, so only the offset bench and idac_dc
   pay for them.

Bias outputs in weak inversion
   A -36 mV draw on one 100-fin bias output halved its current at ss_hot. Since every device draws
   12 mV whatever its size, only a lower gm/I helps, and at 0.665 V with 0.45 V of compliance
   about 0.2 V is left for the source, its degeneration and the cascode. 20 to 24 fins over 1.5 to
   2 kohm moved 4 to 9 % for -36 mV but lost 8 to 10 % at 0.45 V, and 30 fins over 0.75 kohm moved
   23 to 27 %. Fix: 24 slvt fins over 1 kohm on a gate line of their own (about 17 %), with
   idac_bias at 4.86 % at ss_hot.

rx_clkbuf
---------

Self-biased chain at its midpoint
   The operating point failed with NaN because the symmetric self-biased chain rested at its
   metastable midpoint and fed the dividers a half-rail clock. Fix: two 10 Mohm resistors pull
   the two bias points about 2 mV apart (about 0.1 ps of duty).

Floating nodes of TSPC flops
   The TSPC flops float when the clock rests, and the operating point failed. Fix: static
   master-slave flops, reset through the master gate and the slave keeper.

Bank B's phase off by 2 ps
   phb0 - pha0 came out at 60.5 ps because the synchroniser flops loaded bank A's ring clock more
   than bank B's. Fix: the synchroniser has its own clock drivers.

Phases off their spacing
   The phases were up to 10.8 ps off their 125 ps spacing, because ph0 carries five times the
   demultiplexer load. Fix: four equal phase drivers, with MOS-gate dummy loads on ph1 to ph3
   (capacitor dummies left a 2.5 ps spread between ss_cold and ff_cold).

Reset and set flops unequal
   The reset flop and the set flop differed by about 2 ps of clock-to-q, because a nand and a nor
   drive the slave with different strength. Fix: the nand's pull-down pair and the nor's pull-up
   pair are 4 fins.

Slow edges on the real slicer load
   With the real slicers as load (72 switch fins on ckt and 42 on ckr per slicer) the duty error
   reached 3.9 ps and the edges 18.4 ps. Fix: separate drivers for ckt and ckr, and a p-heavy third
   stage.

rx_cml2cmos and rx_demux
------------------------

Converter output near the trip point
   A five-transistor amplifier front end left its low output at the tail node, near an inverter's
   trip point. Fix: both branches mirrored onto a push-pull node.

Converter slow at the slow corners
   The output inverter was slow on the push-pull node's partial swing and added 2 ps to 3 ps at
   ss. Fix: an slvt inverter. A trial with 1:2 mirrors and a 100 uA tail gave 58 ps of delay and
   45 ps of duty error at ss_hot and was reverted.

TSPC setup
   A falling d must pull the first stage up through two PMOS in series. Fix: slvt, 4 fins, which
   took the worst setup with doubled wire loads from 21 ps to 18 ps at ss_hot.

Net name clash in the bench
   q nets named s0 to s3 collided with the clock source's nodes and gave 8 function errors. Fix:
   renamed.

Converter duty error with slow devices and fast passives
   ibias scales with 1/rspread, so with rspread 0.85 the 1:3 tail ran the pair at about 176 uA at ss.
   The rising output then lagged the falling one, and the duty-cycle error was 6.9 ps at ss_hot
   and 5.9 ps at ss_cold with these passives (7.9 ps and 6.4 ps with doubled wire). Fix: a 1:2
   tail (100 uA), with the mirrors still 1:1, which gives at most 2.0 ps over the four corners
   and the four crossed cases.

Retiming flop's hold
   The retiming flop r0 took its data straight from the capture flop c0 and had 17.0 and 8.3 ps
   of hold at ss_cold and ff_cold, with no row on it. Two lvt inverters in its data path gave
   15.9 ps at ff_cold, two rvt inverters 17.4 ps. Fix: four 1-fin lvt inverters, 22.97 ps at
   ff_cold and at least 29.7 ps at the other corners (demux_timing, row demux_retime_hold).

Retiming hold unseen with doubled wires
   demux_timing's reference run ended at 1.2 ns, before r0's falling input with doubled wires at
   the slow corners, and a missed crossing kept an old value. Fix: the run goes to 1.3 ns, and a
   missed crossing leaves the figure unprinted.

Latch model
-----------

Model regenerated early
   The model regenerated 3 ps to 5 ps before the transistors, because DC sweeps can't see the
   regeneration pair's source node, which sits at 0.48 V in track and must be pulled down first.
   Fix: a clock-edge transient in the characterisation deck and a fitted first-order lag per
   switch; the misfit fell from 0.93 to 0.34.

Master capacitance low
   The offset mirror outputs (0.7 fF a node) sit in rx_slicer, outside the latch sub-cell, so
   the fitted node capacitance was 15 % low. Fix: the deck copies them from the netlist.

Tails too high
   Tail probabilities at 4 to 5 sigma were up to 50 % high, from numerical diffusion. Fix: the
   table stops at 5 sigma and extends the tails along the quantile line.

Jitter average wrong for wide jitter
   A 7-point Gauss-Hermite average over jitter failed when the jitter spread far exceeds the
   noise. Fix: an analytic convolution along the quantile line.

Absorbed mass went negative
   The mirrored ghost cell at an absorbing level let the limited slope push the face value below
   zero, and outward drift then returned probability, so absorbed totals reached -4.5e-31. Fix:
   the face value at each absorbing level is clamped at zero.

Swapped-clock test could never fail
   The test's sweep was named "swapped", so every error message contained the word it looked for.
   Fix: a neutral name, and the test checks the fit's exact message.

Courant number up to 1 accepted
   Positivity of the forward Euler step needs a Courant number of at most 0.5, but up to 1 was
   accepted. Fix: the solver refuses more than 0.5.

Unresolved floor beyond the table
   Beyond the table's input axis the unresolved probability was held at its end value, which left
   about 2e-9 coin-flip decisions at any input in the link simulator. Fix: beyond the axis it falls
   geometrically by the ratio of the last two points.

Channel and benches
-------------------

PWL from a file
   ngspice 45 rejects ``PWL file=``, so the first lane deck did not parse. Fix: the transmitter
   writer emits whole PWL sources that the deck includes.

Lane operating point did not converge
   The first model bench ran the chain characterisation on the whole lane; its operating point
   failed after 13 minutes of gmin and source stepping. Fix: the characterisation decks hold only
   the blocks they need, and every deck adds 1 Gohm from each node to ground.

Operating point failed at ss_cold with the dividers in reset
   Held in reset, the dividers' dynamic nodes float, and the operating point of every deck with
   rx_clkbuf failed at ss_cold. Fix: the benches start with rst_n high, assert it 50 ps into the
   transient and release it later, so reset is still exercised from a solved operating point.

Threshold codes from the DC balance
   The first model bench set the threshold codes from the DC balance of the master. At ss_hot the
   thresholds landed near 60 mV instead of about 120 mV and the lane made 48 symbol errors in 136.
   Fix: the DAC characterisation reads the trip points from the slicers' decisions on a slow
   ramp of the input, at six probe codes, and the codes are interpolated between them.

Start from rest instead of an operating point
   Starting the lane from rest (``uic``) avoided the operating point but left the clock buffer's
   AC-coupled, self-biased input chain several nanoseconds from its bias point, so cka stayed at
   vdd for the whole characterisation run. Fix: the benches keep the operating point, with rst_n
   high at the start, as above.

Transient stalled at ff_cold
   With trapezoidal integration the transient of every deck with rx_idac and rx_clkbuf stopped
   22.5 ps into the run at ff_cold, with a time step too small at the reference node. Fix: Gear
   integration in the model and lane decks.

Operating point of the clock decks
   gmin stepping fails on the dividers, and each clock deck spent 35 s of CPU on it before source
   stepping found the point. Fix: ``gminsteps=0 noopiter``, so the operating point goes straight to
   source stepping, 1 s to 4 s at every corner.

Symmetric switch clocks moved the DAC trip points
   Switch clocks with symmetric ideal edges in the DAC characterisation moved the full-scale trip
   points by 20 mV, because the trip depends on the clock buffer's edge shape (rise 9.6 ps, fall
   7.0 ps at tt). Replaying the measured waveforms as a 1 ps PWL made the run four times slower,
   because every PWL point is a breakpoint. Fix: a pulse source per switch clock fitted to the
   clock run's own edges at the slicer pins, within 8 mV of the clock buffer at full scale and 3 mV
   elsewhere (tt).

Longer time step aborts
   A 5 ps maximum time step aborted both the lane and the DAC deck with a time step too small.
   Fix: the decks keep a 2 ps maximum step.

Coarser steps in the block benches
   Going from a 1 ps to a 2 ps maximum step to save CPU, clkbuf_r5 stopped with a time step too
   small at 3 ps at ff_cold, clkbuf_levels' slowest edge moved by 0.24 ps, demux_timing's setup
   moved by a whole bisection step (0.78 ps) and slicer_dac's trip error by 0.46 mV. Fix:
   clkbuf_r5, c2c_char and demux_function run at 2 ps, clkbuf_levels at 1.5 ps, and
   demux_timing and slicer_dac stay at 1 ps.

Package rang after the ripple's ramp
   A plain 0.2 GHz ripple current ramped in over 1 ns rang the package resonance (about 300 MHz,
   Q about 2), and the die rail was still 9 % off its steady sinusoid at 4.5 ns, so each ripple
   run had to last 7.5 ns. Fix: the aggressor is the current that holds a replica of the package
   and on-die decoupling at the wanted ripple, so every case starts its window at 0.75 ns.

KLU stopped on the ripple's current copy
   An F source reading the replica's sense source stopped KLU with a time step too small at
   0.96 ns, where the sparse solver passed. Fix: a 1 mohm sense resistor and a VCCS.

Ripple bench's clock run lacked a cell
   The clock-delay run of the ripple bench failed with an unknown rx_demux until the bench listed
   that cell.

Unit count printed no failures
   With brief output, GoogleTest prints no count of failed tests, so ``make unit`` printed
   "0 failed" beside a failing test (its exit status was right). Fix: the failures are the tests
   that ran less those that passed.

Trained codes missed the model's trip points
   With the logic's codes applied to the transistors, the trip points at ss_hot lay up to 4.9 mV
   from the model's DAC curve, because the curve joins six probe codes by straight lines and the
   transfer bends between them. Near code 0 a middle slicer moved by 4.5 mV over three codes,
   where the line through codes 0 and -72 gave 2.7 mV. Fix: each slicer's trip point at its
   trained code becomes a probe of its own curve and the logic trains again, until no code moves
   (at most twice). A falling ramp then showed that a decision leans towards the last one by
   about a mV, so every probe is the mean of a rising and a falling ramp.

Model's DAC curve straight across the sign change
   With the slave's slvt switch and the reference in units, the middle slicers trained at code
   -1 at tt and ss_hot, and the check two codes up, at code 1, read 4.75 mV at ss_hot where the
   model's curve said -0.77 mV (dac_model_error 5.5 mV, and 2.5 mV at tt, in the clean-clone
   run of commit 9916ed1). Codes -1 and 0 send the offset current to different pins, so the trip
   point jumps there, and the model's curve ran straight from the trained code's probe to the
   next probe at 72. Fix: each bank is probed at codes -1, 0 and 1 before training, and every
   slicer of the bank takes those probes. With every wire load doubled the same jump had taken
   dac_model_error at ss_hot from 1.52 mV to 3.51 mV, and with the fix that bench gives 0.51 mV at
   ss_hot and 1.43 mV at ss_cold (signoff sim with --at wire=2 on commit 49d00d7). The jump itself
   stays open with dac_step.

Trip point read outside the wave
   The first check with falling ramps read the input at the run's stop time to tell the ramp's
   direction, and the linearised wave ended a rounding before it, so the model bench stopped.
   Fix: the direction is read at the ends of the wave that lie inside the window.

Clock run ended inside the measured edge
   The model's clock run stopped at 0.8 ns, and at ss_cold the last cka edge, the one it measures,
   reached 90 % only 5 ps before that. With the wire loads doubled the edge ended after the run,
   so the lane bench stopped with no 90 % crossing. Fix: the run goes on to 0.85 ns, which measures
   the same edge and still ends before the next one.

De Bruijn pattern biased the level means
   A lexicographic de Bruijn sequence of the four levels put up to 1.875 levels of bias on the
   level means at lags 3 to 10, which moved ctle_r8's spacing. Fix: the pattern is an Eulerian
   path found by a seeded random search (seed 7), with at most 0.5 levels of bias.

One corner ran twice
   ``signoff sim ... --corner C`` also runs every row's own ``at`` case at that corner, so a lane
   run at tt made the doubled-wire lane as well, and slicer_dac ran its crossed cases. Fix: give
   every parameter with ``--at`` (for example ``--at wire=1``) to run one case.

CPU seconds under load
   The same fine DAC deck took 34.7 and 58.6 CPU s in two runs at tt on the loaded machine, so a
   cut could not be shown in CPU seconds. Fix: the lane deck prints its time points and
   iterations, and savings are stated from those.

Ripple deck at a 3 ps step
   A 3 ps maximum step in the ripple deck stopped with "time step too small" at 0.836 ns
   (ss_cold, 4 GHz). Not adopted; the ripple deck keeps 2 ps.

Clock buffer loads copied by controlled sources
   Six slicers and six demultiplexers make about 900 of clkbuf_r5's 1150 transistors. One of each
   a bank with F sources copying their pin currents took the deck from 649 to 355 CPU s with the
   same figures, but a controlled source then stands in for four blocks on the clock lines, so it
   was taken out again and only KLU kept (649 to 507 CPU s). A subcircuit's ``m=3`` in ngspice 45
   does not scale OSDI devices (supply current 2.31 times), so it is no way to fold them either.

Clock-delay deck at ff_cold behind the CTLE
   Once the model bench's clock-delay deck fed its slicers from rx_term and rx_ctle, it stopped
   at ff_cold with a time step too small at 0.611 ns, at the 2 ps maximum step it had always used,
   so the model bench and the lane gave no figure there (clean-clone .ci/run of commit 34825d8).
   The same deck had completed at ff_cold with the whole-device slave. Fix: the deck takes the
   slicers' own maximum step, 1 ps at the fast corner (``signoff sim`` of the lane at ff_cold on
   commit b28affd).

DC balance search that found nothing
   slicer_dac searched for the master's DC balance at full scale to read the track pair's margin.
   At full scale there is no balance, so its measure found nothing, and the sign-off run then left
   every other figure of the bench unjudged at every corner, because a failed measure can leave a
   stale value behind (clean-clone .ci/run of commit 34825d8). Fix: the search was taken out, and
   the margin stands open until an offset path balances.

Offset bench
------------

Demultiplexers as the clock buffer's load
   With the six demultiplexers on the phase outputs, 1.2 ns of the six slicers took 21.1 s of CPU
   at ss_cold, and 11.6 s without them, and the mismatch run makes a dozen such runs a corner.
   Fix: the phase outputs carry the flop clocks as capacitance.

Windows from a guessed DAC step
   The mismatch-free windows assumed 0.8 mV to 2.4 mV a code, and ss_cold gives 0.6 mV at small
   codes, so every ramp missed. Fix: windows from each master's DC balance, 0.3 to 1.1 of it.

Raw trip points far from the DC balance
   Windows of +-40 mV about each master's DC balance missed by up to 51 mV, because the DC balance
   sees the track pair's mismatch and not the regeneration pair's. Fix: the raw trip points are
   approximated over +-160 mV with no guess.

Values lost in the log
   ngspice writes its gmin-stepping notes into the same log as printed values, and one operating
   point came back with 29 of its 30 values. Fix: the values go to a file of their own.

Operating points too slow
   Each operating point of the DAC deck needs gmin stepping, and 19 of them cost 18 s a seed.
   Fix: KLU, and the bit currents read from the bit sources at codes 127 and 128, where every
   bit is on once, so 11 points do.

Ramp searches too slow
   Coarse and fine ramps needed two passes a seed, and four when a slicer never tripped, at about
   20 s each. Fix: successive approximation in the testbench, one run each for the raw and the
   residual trip points.

Decision memory
   A ramp started above the trip point after a high start-up decision stayed high all the way,
   and a rising ramp and a plain approximation of one slicer disagreed by 3.6 mV (seed 1, slicer
   2, ss_cold). That slicer trips at -5.2 mV after a 0 and at -9.8 mV after a 1 (commit
   69ac9bb). Fix: ramps rise from 10 mV below their start, and each test decision of an
   approximation follows a preset decision, so the trip points after a 0 and after a 1 are
   measured apart.

One curve for both sides of code 0
   The first curve from offset current to trip point was odd about code 0. At ss_hot the
   mismatch-free slicers moved by 6.3 mV for code -1 and by 4.3 mV for code 4, so the curve
   folded back and the bench stopped. Code 0 leaves both offset pins floating, and only the
   ioffp side stays joined to the DAC. Fix: a curve for each side through its own first code.

Operating point at ss_hot
   Source stepping with the sparse solver failed on seed 1's deck at ss_hot (singular matrix in
   the mismatched dividers). Fix: source stepping under KLU, 5 s against 15.5 s for gmin
   stepping on the same deck, with gmin stepping as the retry.

A slave turned its decision over under mismatch
   After the slave's slvt regeneration switch, slicer 0 of seed 4 still ended outside its ranges
   after calibration at ss_cold and ss_hot (29 of 30 slicers). Its bias reference and slave
   sources had drawn +15 mV and -13 mV, which left its slave at about 0.4 of its current, and its
   regeneration pair was 36.3 mV apart against the 35 mV that the slave holds. Each of those was
   one transistor, so one draw moved all of it. Fix: the shared bias reference and the slave's
   pair and sources are cut into units, which leaves the circuit as it was without mismatch and
   gave 30 of 30 at both corners.

Operating point at ss_cold
   With the reference in units, seed 5's residual deck at ss_cold failed both source stepping
   under KLU and gmin stepping (timestep too small at the divider's first node). Source stepping
   with the sparse solver found it. Fix: the three ways are tried in turn.

Gates off a seed's own clock
   With the reference in units, seed 1's bank B clock edges ran 3.0 ps to 6.0 ps later than the
   nominal run's at ss_cold, and the bench stopped because its gates are timed from the nominal
   edges with 5 ps allowed. A seed's clock buffer and its bias draw their own offsets, so its
   delay is its own. Fix: such a run is made again once with each bank's gates moved by the mean
   shift of its edges, and the seed's later runs keep the moved gates.

Offset bench over its CPU aim
   The offset bench took 12.5 and 11.7 CPU minutes at ss_cold and ss_hot in the clean-clone
   sign-off run of commit 3deb3af, against 4 aimed at and 6 at most. The units put 1498
   transistors in every seed's decks against 737, and each transient ran about 1.55 times as
   long. Four-fin units for bits 2 to 6 (41 sources a DAC instead of 72) took 627 s at ss_cold on
   a copy of commit 8918971, but left 9.68 mV of offset_max_mv against 10 mV, so the two-fin units
   were kept. Not fixed (open).

One shared source for the six slicers
   The lane's six slicers share the CTLE's output, about 370 ohm times rspread per side, while
   the offset decks give each slicer a source of its own. On the offset decks of commit f12e71d
   one source fed them all through that resistance and 1 fF. Read at the pins, the inputs jumped
   by about 2 mV when another slicer flipped and the mismatch-free search did not close. Read at
   their own sources, 29 of 30 slicers ended within their ranges at ss_cold with offset_max_mv
   19.1 mV and hysteresis_max_mv 9.1 mV (5.4 mV with a source per slicer), and 23 of 30 at ss_hot
   with 20.3 mV. We have not found why the hysteresis grows, so the decks keep a source per
   slicer (commit ae77724). Not fixed (open).

Model's residual off the transistors'
   After calibration the model's residual missed the transistors' by up to 4.75 mV at ss_cold and
   5.12 mV at ss_hot (clean-clone sign-off run of commit c553216), against the 1 mV of review
   finding R3. It was 4.5 and 4.2 mV with one transistor a bit (commit 09e3e31), and 6.4 and
   5.0 mV before the reference was cut into units (commits 8918971 and 5eb9668). In one slicer the
   trip point moved a fifth less per uA than the mismatch-free curve says, and we have not found
   why. Not fixed (open).

Logic
-----

Symbol check counted stale words
   The first whole-logic run failed its symbol check (status 5) with every trip point right. At
   the end of level tracking the last threshold jumps from the +3 level to the midpoint, and words
   decided with the old code were still in the decoder. Fix: the check waits 16 clk1g cycles after
   the last code moves before it counts.

Reset never reached the clk1g side in Icarus
   clk1g is stopped while rst_n is low, and Icarus only acts on an asynchronous reset at its edge,
   so a testbench whose rst_n started at 0 left the clk1g flops unknown. This is a simulation
   effect only. Fix: the testbenches drive a falling edge of rst_n after time zero.

Loops too deep for 1 GHz
   A trial of the kit's stock flow on the logic of commit 9d5273e left 401 setup endpoints
   failing, -4706 ps at the slow corner with the 5 % derate. Level tracking ran its slicer
   select, a 16-term vote added one term after another, the tally, the step, the target, the
   +-255 compare and the code write in one 1 ns cycle, and the error counters and the sequencer's
   error sum were chains as long. Fix: votes counted as trees and registered, the step decision
   and target registered, the code written a cycle later, symbol misses registered before split
   counters with registered carries.

Generated clock late after the tree
   clk1g came from a divider flop and clocked about 700 flops, so after the tree it reached them
   about one clk2g period after clk2g, and the decoder's hand-over to clk1g failed setup and hold
   by hundreds of picoseconds. Fix: every register on clk2g, the 1 GHz registers on an enable from
   the divider, with two-cycle multicycle constraints.

rx_valid high on a failed training
   rx_valid followed the checker's lock alone, so with slicer 2 out of reach (status 12) it stayed
   high while a quarter of the symbols were wrong. Fix: rx_valid also needs status 1.

Enable buried in the two-cycle logic
   Synthesis folded each register's hold condition into its enable and abc then mixed the enable
   into the register's logic, so a path from the 1 GHz enable, which has 500 ps, ran through logic
   timed for 1000 ps (-500 ps in the pre-placement check). Fix: each register's next value is
   computed on a kept net, so the enable stays the last gate before the register.

Register names lost in synthesis
   Yosys re-encoded the sequencer's and the searches' state machines, and the new flops had
   generated names that the multicycle patterns could not select, and it merged the bank-order
   copy with a decoder flop of equal value. Fix: fsm_encoding "none" on those state registers, and
   the copy stored inverted.

PRBS prediction as a chain
   Predicting 32 bits ahead by stepping the recurrence 32 times made a 30-level XOR chain. Fix:
   each predicted bit is one XOR tree over the state, with its mask computed at elaboration.

Testbench read outputs at the enable's edge
   On one clock the outputs change at the same instant as clk1g rises, so the whole-logic
   testbench read rx_valid before it had moved. This is a testbench race only. Fix: the testbench
   reads 1 ps after the edge.

Logic flow
----------

Multicycle patterns missed the decoder's word registers
   The stock synthesis names rx_decode's word registers after the outputs they drive
   (``u_decode.low_word``, ``mid_word``, ``up_word``, ``align``), so the ``u_decode.word_*``
   pattern selected only one of its 52 flops. On the first one-clock logic it selected none and
   the constraint file's own check stopped the flow; on the next it left 51 registers at one
   cycle, and setup missed by -252.7 ps at the slow corner. Fix: both names are listed, and the
   decoder's group must come to exactly 52 flops.

Symbol check's word count ran through a subtraction
   With the patterns mended the slow corner still missed by -201.8 ps on a two-cycle path from
   the check-words register through a chain of 13 half adders (check_words - 1) into the
   sequencer's status and timer. Two more paths missed by -53.8 ps (the slicer select of level
   tracking ahead of the midpoint's adder) and -5.6 ps (the register read's chain of address
   compares). Fix: the last word's count is registered, the active slicer's code is registered,
   and the code registers are read through a select on the low address bits.

Floorplan repair on the unbuffered netlist
   The stock floorplan step repaired setup on the netlist as synthesis left it, with the reset
   and enable nets still driving hundreds of loads, and spent 228 CPU s to no effect because
   placement buffers those nets again. Fix: REMOVE_ABC_BUFFERS = 1, so the floorplan step takes
   14 s.

Output budgets counted from the clock port
   With the outputs' delays counted from the clk2g port, the clock tree's 190 ps at the slow
   corner failed every output by 100 to 330 ps, although the die's logic that reads them hangs on
   the same tree. Fix: the budgets of the register bus and the outputs count from the mean clock
   arrival at the registers, with two cycles for those of the 1 GHz registers.

Derate in one command
   ``set_timing_derate -early 0.95 -late 1.05`` in one command stops OpenSTA (STA-0110). Fix: one
   command for each edge, and the flow bench reads both back.

Detailed routing too slow
   The detailed router takes about 3000 of the flow's 4200 CPU s. Its first pass cost about
   1000 CPU s at 30 % and at 45 % utilisation alike (1452 and 1779 violations after it), so the
   floorplan does not set the time. Fewer routing layers, the pin access and the thread count
   were tried later (next entry).

Router repeating the pin access
   The detailed router ran its own pin access after the global router's (257 CPU s). Fix:
   ``-no_pin_access`` in DETAILED_ROUTE_ARGS, which gives exactly the same 1781 first-pass
   violations, and one thread. Routing held to M2 to M5 was slower, and two threads against one
   made no difference in the router. The router's first two passes, about 1750 CPU s, remain, and
   the stock flow has no setting for their effort (open, with the CPU budget).

Planted faults
--------------

CTLE degeneration capacitor typed in pF
   The first slip tried for the model's fault was rx_ctle's fixed degeneration capacitor at 30p
   for 30f. The flat gain, about 4.5 times, pushed the outer thresholds past the DAC's full
   scale, training ran to its 60 us cap, and at ss_hot the model bench stopped in its DAC check
   (slicer 0 at code -253), which the faults check counts as a crash and not a catch. A cross
   resistor of 260 ohm for 2600 closed the eye to 17 mV and would stop the same way. Fix: the
   fault is the source nodes' wire loads in pF (0.15p for 0.15f), which narrows the eye against
   phase while training still converges, so phase_late fails at ss_cold (0.041 UI) and the bench
   finishes at every corner.

Layout fault that did not congest
   A floorplan packed to 90 % at a placement density of 0.95 stopped global placement (GPL-0301,
   101.3 % utilisation), a crash. At 70 % and 80 % the global router found no overflow, and
   neither did routing on M2 and M3 alone at 30 %, since the logic is sparse in the router's view.
   At 80 % on M2 and M3 the overflow was 10, too near zero to rely on. Fix: the fault packs the
   core to 84 % at a density of 0.97 and holds the routing to M2 and M3, which leaves an
   overflow of 97 (85 on M2, 12 on M3).

Faults check run on its own
   ``signoff run --only faults`` has no spec results of its own run to compare with, so it runs
   the whole spec group on a clean copy first, every bench at every corner. Fix: the faults are
   judged only in the whole sign-off run, whose spec check gives the clean side.
