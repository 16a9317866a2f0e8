Jelvar datasheet
================

Jelvar is a 16 GBd PAM4 receiver slice (32 Gb/s) on the ASAP7 predictive FinFET models. It runs
from a 0.70 V supply (0.665 V to 0.735 V) at a die temperature of -5 °C to 105 °C, and takes the
host-facing electrical input from the pads down to 16-symbol words at 1 GHz. The analog slice is
a schematic with estimated wire loads, and no analog block is drawn, so no analog figure comes
from an extracted layout. The logic is simulated in Verilator and Icarus and routed by the kit's
stock OpenROAD flow, so its timing comes from its routed layout.

Operation
---------

The transmitter's signal reaches the pads through the module's trace, connector and package. The
termination splits each 50 ohm leg into two halves and hands the CTLE the mid-taps, 6 dB below the
pads, so the CTLE keeps its headroom on long outer runs. The CTLE runs near 0 dB at DC and peaks
by a boost code of 0 to 7 to open the eye after the channel's loss. Its outputs drive six slicers
in two half-rate banks. Bank A decides on the rising edge of the 8 GHz clock and bank B on the
falling edge, so each bank sees every other symbol. In each bank the three slicers compare the
input with the lower, middle and upper thresholds, which rx_idac sets as offset currents, and their
decisions form a thermometer code.

Each slicer is a master-slave pair of CML latches. The switches of both pairs take rail-to-rail
clocks from rx_clkbuf, and the offset current flows only while the master tracks, so it never
fights a held decision. The slicer outputs go through CML-to-CMOS converters to 1:4
demultiplexers, whose four phases run on the edge opposite to the slicers, so they sample
mid-bit. clk2g, a buffered copy of bank A's third phase, clocks the logic.

The hold currents of both latches and the slave's track current come from current sources
mirrored from a bias reference in each slicer, which rx_idac feeds with 50 uA over rspread, so
the swing and the loop gain hold over process, supply, temperature and passive spread. The
master's track current is set by its degeneration and the input common mode. Each offset DAC is
a signed 8-bit binary current DAC whose bits are built from separate unit transistors, so that
one transistor's threshold offset moves only its own unit and not a whole bit.

After reset the logic trains the slice by itself. It calibrates every slicer's offset with the
line idle, synchronises its PRBS13Q checker on the middle slicers' decisions, tracks the outer
levels with the pattern known, sets each threshold halfway between them, and then checks 512
words of whole symbols. The steps and their time-outs are in the logic's own document (Receiver
logic, section Training).

For example, at tt the model bench picks boost code 1 and a bench clock delay of 52.1 ps, the
centre of the region where the model's smallest eye keeps half of its best height. The logic then
trains bank A's codes to -118, 0 and 115, which put its trip points at -113.3, 0.7 and 110.2 mV on
the model's DAC curve, and training ends with status 1 after 4.72 us (the clean-clone sign-off run
of commit ec4f020).

Interfaces
----------

.. list-table::
   :header-rows: 1
   :widths: 24 10 66

   * - Signal
     - Direction
     - Level and timing
   * - padp, padn
     - in
     - 800 mVppd PAM4 into a matched 100 ohm load, AC-coupled, 16 GBd
   * - ckp, ckn
     - in
     - 8 GHz CML, 0.45 V common mode, 300 mV per side, from a 50 ohm per side source
   * - rst_n
     - in
     - chip reset, asynchronous, active low, resets the dividers and the logic
   * - iref
     - in
     - 50 uA sunk by the slice, from a bandgap over an on-die resistor
   * - boost2..boost0
     - in
     - CTLE boost code, static
   * - code{k}b7..b0, code{k}s
     - in
     - offset DAC of slicer k, magnitude and sign, static (a positive code raises the trip point)
   * - da[11:0], db[11:0]
     - out
     - rail to rail, da[4k+j] is slicer k of bank A captured on phase j, db likewise for bank
       B, retimed on pha0 and phb0
   * - clk2g
     - out
     - 2 GHz, rail to rail, a buffered copy of pha2
   * - rx_word[31:0], rx_valid
     - out (logic)
     - 16 symbols at 1 GHz, symbol i in bits 2i+1 and 2i, oldest first, each 0 to 3
   * - clk1g
     - out (logic)
     - clk2g divided by two
   * - train_done, train_status[3:0]
     - out (logic)
     - training ended, and how (status table below)
   * - reg_sel, reg_write, reg_addr[5:0], reg_wdata[15:0], reg_rdata[15:0]
     - in, out (logic)
     - register access in the 1 GHz enable's cycle of clk2g, one access a cycle, read data
       valid the cycle after the read

Slicer k of a bank is 0 for the lower threshold, 1 for the middle and 2 for the upper one. DAC
channel k serves bank A's slicer k for k = 0 to 2 and bank B's slicer k - 3 for k = 3 to 5. The
logic drives the boost and the six codes, which are static between trainings.

Registers
---------

Registers are 16 bits wide and are accessed at 1 GHz. Unlisted addresses read 0 and ignore
writes. Codes use the format of the DAC's pins, a sign bit (1 negative) above an 8-bit magnitude.

.. list-table::
   :header-rows: 1
   :widths: 12 16 8 64

   * - Address
     - Name
     - Access
     - Contents
   * - 0x00
     - control
     - W
     - bit 0 restarts training (self-clearing), bit 1 selects loopback, bit 2 clears the error
       counter (self-clearing), bit 1 reads back
   * - 0x01
     - status
     - R
     - [3:0] train_status, [4] train_done, [5] checker locked, [6] rx_valid, [9:7] alignment,
       [12:10] step (1 to 4, the step that ended training once done)
   * - 0x02
     - boost
     - RW
     - [2:0] CTLE boost code, reset 2
   * - 0x03
     - override
     - RW
     - [5:0] one bit a slicer, 1 drives its code from its code set register
   * - 0x04, 0x05
     - errors low, high
     - R
     - symbol error counter [15:0] and [31:16], saturating
   * - 0x06
     - cycles
     - R
     - 1 GHz cycles from reset release or restart to train_done, saturating at 65535
   * - 0x08 to 0x0D
     - code set s
     - RW
     - [8:0] override code of slicer s
   * - 0x10 to 0x15
     - code s
     - R
     - [8:0] code driven to slicer s, overrides included
   * - 0x18 to 0x1D
     - offset s
     - R
     - [8:0] offset code found by calibration for slicer s
   * - 0x20
     - cal time-out
     - RW
     - cycles, reset 4096
   * - 0x21
     - sync time-out
     - RW
     - cycles, reset 2048
   * - 0x22
     - track time-out
     - RW
     - cycles, reset 16384
   * - 0x23
     - check words
     - RW
     - words in the symbol check, reset 512, at least 1
   * - 0x24
     - check limit
     - RW
     - largest passing count of symbol errors, reset 0

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Status
     - Meaning
   * - 0
     - training running
   * - 1
     - passed
   * - 2
     - offset calibration timed out
   * - 3
     - checker did not lock in any alignment before its time-out
   * - 4
     - level tracking timed out
   * - 5
     - symbol check found more errors than the limit
   * - 10 to 15
     - code saturated on slicer 0 to 5 (the step field says in which step)

With the reset values every failure ends training within about 23 us. An override acts on the
slicer's code from the cycle after the write while training keeps running underneath, and the
error counter is kept in parts whose carries arrive a cycle apart (Receiver logic, section
Registers).

Results
-------

.. include:: datasheet_run.inc

Specification
~~~~~~~~~~~~~

The table gives the specification's rows at the four locked corners. The PRBS rows give the
symbol errors with the symbols compared in parentheses, the offset row the slicers measured and the ripple row
the least ripple on the die rail. The width of the smallest eye and the vertical margin at 1e-12
are stretch figures, which gate nothing. The vertical margin misses at ff_cold, where the model
puts its smallest eye (50.1 mV) and the estimate assumes 1.77 mV rms of noise.

.. include:: datasheet_spec.inc

The logic's rows have no corner of the slice. The logic bench runs on a closed-form latch of
1 mV rms noise, because the logic's sequences do not depend on process, and the flow times the
routed layout at its own slow and fast corners.

.. include:: datasheet_logic.inc

Lane and model
~~~~~~~~~~~~~~

The model bench finds the boost code and the sampling phase from the eye's height and width
together, and the logic then trains the six DAC codes on the link simulator. Each slicer's trip
point at its trained code is measured on the schematic, rising and falling, and becomes a probe
of that slicer's DAC curve, and the logic trains again until every trained code has a probe. Each
bank is also probed at codes -1, 0 and 1 before training, because the trip point jumps where the
DAC's sign side changes. The lane then runs the transistors with exactly those codes.

.. include:: datasheet_lane.inc

Energy
~~~~~~

The energy counts every rail of the slice and the power into the die's clock pins, and it leaves
out the clock source's own dissipation. Each block's share is read from a 0 V source in its supply
pin in the lane run at tt. What flows in no block's pin is the bench's logic input loads and the
charge of the decoupling over the window.

.. include:: datasheet_energy.inc

Slicer offset after calibration
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The offset bench draws a threshold offset for each transistor of rx_idac, rx_clkbuf and the six
slicers, scaled to exactly 12.0 mV over each seed. It measures the raw trip points and the DAC's
bit currents on transistors, lets the logic calibrate on the link model with those, and measures
the residual trip points on transistors with the codes that the logic found (method in the
measurement notes). The worst residuals are now mostly the model's error rather than the DAC's
gaps (see Unmet).

.. include:: datasheet_offset.inc

Supply ripple
~~~~~~~~~~~~~

The ripple bench carries the lane's pattern into the termination, CTLE, DAC, clock buffer and
both banks' slicers in transistors, and takes the eye at bank A's switch-clock edges with and
without 20 mVpp on the die rail. Each frequency's eye takes each pair's bounds over all of its
phase runs, and the windows hold 12 (1 and 4 GHz) and 20 (0.2 GHz) of bank A's symbols.

.. include:: datasheet_ripple.inc

Logic
~~~~~

The logic bench trains the Verilator model of rx_logic on the link simulator in 17 cases, and
the Icarus reset test counts the outputs that are unknown after reset. Each case whose training
fails also checks that rx_valid stays low.

.. include:: datasheet_cases.inc

The lint, synthesis and module testbenches of the logic run in ``make test`` before the sign-off.
In the same ``.ci/run`` of commit ec4f020, Verilator with -Wall, Icarus with -g2012 and Yosys with
read_slang accepted every module, and the five module testbenches passed their 92 checks.

The logic goes through the kit's stock OpenROAD flow for asap7 by one script (Logic flow
document), which then times the routed layout with its extracted parasitics at the slow and fast
corners with a 5 % derate early and late. clk2g is 500 ps, the 1 GHz paths have two cycles, and
da and db arrive in the windows that the lane measures at clk2g (setup 154.2 ps and hold 265.1 ps
at worst in the run above). No DRC deck or LVS was run on the layout.

.. include:: datasheet_flow.inc

Blocks
~~~~~~

The project's own rows at the locked corners follow, by block. doc/signoff_rows.rst lists every
row of the configuration again with its figure at every corner and case, and the notes of each
block in doc/blocks give its design and the figures of its own benches.

.. include:: datasheet_own.inc

Plots
~~~~~

Every plot below was drawn from the clean-clone sign-off run of commit ec4f020 by the scripts in
scripts/, except the channel's loss, whose source is named under it.

.. figure:: plots/training_ss_cold.png

   Training of the logic on the model at ss_cold, the six DAC codes against time from reset
   release (model). After calibration each slicer in turn follows its nearer level, then its
   farther one, and is then set halfway between them.

.. figure:: plots/bathtub_ss_cold.png

   The model's symbol error estimate against sampling phase at ss_cold, the chance that a slicer
   reads the wrong side for the pattern at the eye's edge, with 1.86 mV rms of input noise and
   300 fs rms of clock jitter (model estimate).

.. figure:: plots/eye_tt.png

   Differential slicer input in the transistor lane at tt, folded at every switch-clock edge of
   both banks. The same eye at the other corners is in doc/plots/eye_ss_hot.png,
   eye_ss_cold.png and eye_ff_cold.png.

.. figure:: plots/eye_ff_cold.png

   The same at ff_cold, the corner with the smallest eye (55.8 mV).

.. figure:: plots/channel_loss.png

   Insertion and return loss of the channel model, 6 dB at 8 GHz (model, ``channel_gen`` on
   commit 0870209). The channel has not changed since that commit.

.. figure:: plots/layout.png

   The routed rx_logic, drawn by ``scripts/plot_layout.py`` from the flow of the clean-clone
   sign-off run of commit ec4f020.

Crossed corners
---------------

The locked corners tie the passive spread and the supply to the process: slow devices come with
high resistors and the low supply, fast devices with low resistors and the high supply. The
specification's ranges also allow crossings, and the configuration holds a row for each crossed
case that missed once or came within about 10 % of its limit:

1. fast devices at 105 °C and 0.665 V (ff_cold with ``--at temp=105 --at vdd=0.665``);
2. slow devices hot with fast passives (ss_hot with ``--at rspread=0.85 --at cspread=0.90``);
3. slow devices cold with fast passives (ss_cold with the same two settings);
4. fast devices with slow passives (ff_cold with ``--at rspread=1.15 --at cspread=1.10``).

.. include:: datasheet_crossed.inc

Each block's shortest bench was first run once at all four crossings, outside CI, by ``signoff
sim signoff/jelvar.toml BENCH --corner CORNER --at NAME=VALUE ...`` on commit 2a070a2 (the slicer
rows from the sign-off run of commit 9e41f98). Those runs chose the rows above, and their figures
are kept here because the sign-off run makes only the rows. rx_demux has no resistor, so its
decks never read rspread, and its benches ran cases 2 to 4 with cspread alone. The circuits have
changed since in rx_cml2cmos (tail mirror) and rx_slicer (slave switch), as described below the
table.

.. list-table::
   :header-rows: 1

   * - Figure (commit 2a070a2)
     - Limit
     - 1: ff, 105 °C, 0.665 V
     - 2: ss_hot, fast passives
     - 3: ss_cold, fast passives
     - 4: ff_cold, slow passives
   * - Return loss at the pads to 8 GHz
     - at least 10 dB
     - 15.0 dB
     - 15.0 dB
     - 15.0 dB
     - 12.6 dB
   * - CTLE peaking, smallest code
     - at most 4 dB
     - 1.64 dB
     - 1.65 dB
     - 1.77 dB
     - 3.36 dB
   * - CTLE peaking, largest code
     - at least 9 dB
     - 9.68 dB
     - 8.62 dB, missed
     - 9.78 dB
     - 12.81 dB
   * - CTLE output common mode
     - 0.40 V to 0.50 V
     - 0.445 V
     - 0.496 V
     - 0.503 V, missed
     - 0.449 V
   * - CTLE supply current
     - at most 3 mA
     - 1.44 mA
     - 1.10 mA
     - 1.07 mA
     - 1.41 mA
   * - DAC step error
     - at most 5 %
     - 1.2 %
     - 12.5 %, missed
     - 8.3 %, missed
     - 0.9 %
   * - DAC INL at the major carries
     - at most 2 LSB
     - 2.40 LSB, missed
     - 14.55 LSB, missed
     - 6.83 LSB, missed
     - 0.63 LSB
   * - DAC DNL at the major carries
     - at most 0.5 LSB
     - 0.04 LSB
     - 0.09 LSB
     - 0.03 LSB
     - 0.04 LSB
   * - DAC side match
     - at most 1 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 0.0 %
   * - DAC leakage into the unselected pin
     - at most 0.25 uA
     - 0.004 uA
     - 0.021 uA
     - 0.00006 uA
     - 0.000002 uA
   * - DAC monotonic
     - 1
     - 1
     - 1
     - 1
     - 1
   * - Bias output error
     - at most 5 %
     - 1.3 %
     - 3.4 %
     - 3.7 %
     - 1.7 %
   * - DAC supply current
     - at most 2 mA
     - 1.80 mA
     - 1.68 mA
     - 1.70 mA
     - 1.35 mA
   * - Converter duty error (wire doubled)
     - at most 5 ps
     - 1.3 (1.5) ps
     - 1.2 (1.3) ps
     - 1.9 (1.9) ps
     - 1.7 (2.0) ps
   * - Converter current
     - at most 400 uA
     - 205 uA
     - 179 uA
     - 176 uA
     - 158 uA
   * - Converter input capacitance
     - at most 1.5 fF
     - 0.46 fF
     - 0.38 fF
     - 0.39 fF
     - 0.47 fF
   * - Demultiplexer setup (wire doubled)
     - at most 20 ps
     - 9.4 (11.0) ps
     - 13.4 (16.7) ps
     - 12.5 (15.7) ps
     - 8.7 (11.1) ps
   * - Demultiplexer hold (wire doubled)
     - at most 20 ps
     - 3.8 (5.4) ps
     - 5.0 (7.4) ps
     - 4.8 (7.2) ps
     - 3.8 (4.8) ps
   * - Demultiplexer wrong bits (wire doubled)
     - 0
     - 0 (0)
     - 0 (0)
     - 0 (0)
     - 0 (0)
   * - Switch clock low level
     - at most 100 mV
     - 0.7 mV
     - 2.0 mV
     - 1.3 mV
     - 0.7 mV
   * - Switch clock high-level drop
     - at most 100 mV
     - 4.6 mV
     - 8.8 mV
     - 4.5 mV
     - 1.9 mV
   * - Switch clock edge
     - at most 15 ps
     - 10.2 ps
     - 13.1 ps
     - 10.9 ps
     - 8.1 ps
   * - Switch clock duty error
     - at most 1.5 ps
     - 0.48 ps
     - 0.57 ps
     - 0.73 ps
     - 0.52 ps
   * - Clock buffer current
     - at most 4 mA
     - 0.99 mA
     - 0.81 mA
     - 0.78 mA
     - 1.00 mA
   * - Slicer swing
     - at least 0.4 Vppd
     - 0.69 Vppd
     - 0.62 Vppd
     - 0.66 Vppd
     - 0.73 Vppd
   * - Slicer loop gain
     - at least 2
     - 2.76
     - 2.16
     - 2.72
     - 4.17
   * - Slicer time constant
     - at most 8 ps
     - 3.0 ps
     - 4.1 ps
     - 2.9 ps
     - 2.3 ps
   * - Slicer aperture
     - at most 15 ps
     - 11.0 ps
     - 10.8 ps
     - 10.0 ps
     - 14.1 ps
   * - Slicer current
     - at most 1.3 mA
     - 0.84 mA
     - 0.67 mA
     - 0.68 mA
     - 0.71 mA
   * - Slave output peak above vdd
     - at most 10 mV
     - 0.0 mV
     - 2.5 mV
     - 9.6 mV
     - 0.0 mV

Four blocks missed at these cases, and two of them were mended.

- rx_cml2cmos had 6.9 ps of duty-cycle error in case 2 and 5.9 ps in case 3 while its tail
  mirrored ibias by three (commit 1ebcda9). ibias grows with 1/rspread, so the tail now mirrors
  by two, and the table shows the figures after that change.
- rx_slicer's slave output peaked 18.5 mV above vdd in case 3. The slave's slvt regeneration
  switch brought it to 9.6 mV, and the slicer rows of the table are from that circuit.
- rx_ctle misses its top-code peaking in case 2, because gm times the degeneration resistor
  falls to about 0.85 of its ss_hot value, and its output common mode in case 3, because the
  supply-tracking share of its bias grows by less than 1/rspread.
- rx_idac misses its step error and INL in cases 2 and 3 and its INL in case 1. The higher
  reference puts the slicer-like diode at about 0.51 V at full scale, above what the cascoded
  bits can follow at 0.665 V.

Wire loads doubled
------------------

Nothing of the slice is drawn, so doubled wire loads stand in for the layout. Every capacitor that
stands for a wire is C times wire times cspread, and the corners set wire to 1. The configuration
holds rows at wire 2 for the lane at ss_cold and for five block figures that were thin or failed
at wire 2 in the runs named below the table, and the demultiplexer and converter decks run a
second pass with doubled wire loads themselves. The table gives each of them beside the same
figure at wire 1 from the same run.

.. include:: datasheet_wire.inc

doc/wire_doubling.rst gives every margin of the block benches, the model and the lane at tt,
ss_hot and ss_cold with the wire loads as locked and doubled, from ``make wire-doubling`` on
commit 7278f91. Three rows that hold at wire 1 failed at wire 2 there: the model's DAC full scale
at ss_cold (290.5 mV), slicer_dac's full scale at ss_cold (271 mV) and the model's DAC curve at
ss_hot (3.5 mV, across the jump at the sign change). Since each bank is probed at codes -1, 0 and
1, the model bench with doubled wire loads gave 0.51 mV at ss_hot and 1.43 mV at ss_cold for the
DAC curve, but still 292.5 mV of full scale at ss_cold (``signoff sim`` with ``--at wire=2`` on
commit 49d00d7).

Sampling phase
--------------

``make -j8 phase-sweep`` runs the transistor lane at every corner with the bench clock moved
0.1 UI (6.25 ps) either side of the model's phase. It was not run on commit ec4f020. The table
below is from commit 834f019 with the ss_cold line from commit e35b95a (``make -j2 phase-sweep
PHASE_CORNERS=ss_cold``), both before the converter's new tail, the DAC probes at the trained
codes, the DAC in units and the slave's slvt switch. The figures were read from each run's bench
output.

.. list-table::
   :header-rows: 1

   * - Offset from the model's phase
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - -0.1 UI: symbol errors (compared), smallest eye
     - 0 (128), 73.8 mV
     - 0 (128), 82.1 mV
     - 0 (128), 74.4 mV
     - 0 (128), 56.1 mV
   * - +0.1 UI: symbol errors (compared), smallest eye
     - 0 (128), 76.4 mV
     - 0 (128), 73.6 mV
     - 0 (128), 68.6 mV
     - 0 (128), 60.5 mV

The phase is the centre of the region where the model's smallest eye keeps half of its best
height, not the tallest point. On the first lane the tallest point sat about 15 ps early, and
0.1 UI early gave 26 symbol errors in 136 at tt (commit 8f6a4a4).

Unmet
-----

Every row that the sign-off run missed stands in signoff/pending with its analysis and the
attempts made, and no release is cut while one does.

.. include:: datasheet_unmet.inc

The causes, and the best figures that the recorded attempts reached, are these (each attempt
with its run in signoff/pending).

- dac_step: the first LSB into an offset mirror with no current moves the trip point by about
  3.4 mV and the next by 0.7 mV, and the pins take different clock kicks, so the trip point
  jumps at the sign change. A switch gate bias with 6 fF on each gate met every row at ss_hot
  (1.89 mV) but took the DAC's full scale at ss_cold to 298.0 mV, below its 300 mV (model bench
  on commit c27a6ee with the change in the working copy).
- ctle_headroom: an input device leaves saturation in the first symbol after a -1 to +3 step.
  With the levels held the margin is 25 mV at ss_hot, and meeting the row needs about 100 mV more
  output common mode than the slicer inputs allow.
- slicer_dac_ratio: 46-fin offset outputs gave 0.74 to 0.80 of the track current but less than
  250 mV of full scale, so the 62-fin outputs stay.
- slicer_dac_fullscale_wire2: the offset device's current fades at the clock edge before the
  track pair's, and slower edges and more charge on the offset pins leave less of it in the
  decision. Its mend belongs with the offset mirror that slicer_dac_ratio waits for.
- idac_inl and the crossed DAC rows: the slicer's offset diode climbs above the DAC's 0.45 V
  compliance at full scale. A 12-fin diode gave 1.7 LSB at ss_hot but only 281 mV of full scale at
  ss_cold, and 128-fin sign switches with half-density cascodes gave 1.74 LSB in case 1 at the
  cost of the full scale's margin (300.1 mV).
- ctle_peaking_high_ss_fast_passives: boost capacitors and switches 1.5 times larger gave 9.05 dB,
  but the level spacing fell from 0.930 to 0.901 at ss_hot.
- ctle_output_cm_ss_cold_fast_passives: every fix lowers the common mode at the slow corners,
  where ctle_headroom already needs it higher (best 0.482 V with ss_hot at 0.444 V).
- margin_1e12, a stretch row, misses at ff_cold only.

The model's DAC full scale at ss_cold with doubled wire loads (292.5 mV against 300 mV, commit
49d00d7, see Wire loads doubled) is open too (wire_doubling_rows). The other open items are parts
not built and the CPU budget:

- the ripple eye over all 127 symbols of the pattern instead of windows of 12 and 20 symbols;
- DAC decks clocked by rx_clkbuf in place of pulse sources fitted to its edges;
- offset decks driven from one shared source at the CTLE's output impedance;
- the model's residual after calibration, which misses the transistors' by up to 5.12 mV at
  ss_hot and 4.75 mV at ss_cold against the 1 mV aimed at;
- the offset bench's CPU time and its load of flops in place of the demultiplexers;
- bit 7 of each DAC under mismatch, which no seed reaches;
- the bias outputs' shared gate line and the slicers' own bias devices under mismatch, and any
  bench of the thresholds under mismatch;
- the slave and the slicer's bias reference as whole devices under the one-draw rule;
- the CPU budget of CI.

Changes since that run
~~~~~~~~~~~~~~~~~~~~~~

The tables of this datasheet are still those of the run of commit ec4f020. The design has moved
since, and its own figures are in the block notes (doc/blocks) and in signoff/pending until the
next sign-off run moves the tables:

- rx_ctle has no cross resistor, 1040 ohm of degeneration and an 800-fin input pair. ctle_r8 now
  judges the level spacing on a 16 GBd pattern through the channel with six clocked slicers as
  load, where code 7 gives 0.874 at ss_hot and 0.841 at ss_cold against 0.9, and the headroom is
  -84.7 and -76.3 mV against 30 mV (both open).
- rx_demux delays its retiming flop's data by four inverters, and demux_timing's retiming hold is
  at least 22.97 ps (ff_cold) against 20 ps.
- rx_idac's reference, its stacks and its cascodes are one device each, and its bias outputs are
  degenerated on a gate line of their own, so a -36 mV draw moves an output by about 17 %.
- The lane prints each slicer's trip point against its eye's centre and the slave's peak above
  vdd, each with a row (both open), and margin_1e12 is taken at the trained trip points. No
  environment variable changes a sign-off figure: the lane's phase offset is the configuration
  variable phase_offset_ui, 0 in sign-off.
- The track pair's margin at its DC trip point at full scale is not printed, because the master
  held in track has no balance at full scale (open, with the three attempts on the offset path in
  the rx_slicer notes). slicer_dac's full scale and ratio now also have rows at six crossed cases.

In the clean-clone ``.ci/run`` of commit 34825d8 the offset bench measured all 30 slicers at both
slow corners with 7.37 mV (ss_cold) and 7.12 mV (ss_hot) after calibration, and the lane ran
without symbol errors at tt, ss_hot and ss_cold (smallest eye 76.2, 75.5 and 69.8 mV), but the
model bench and the lane stopped at ff_cold in the clock-delay deck, and slicer_dac's figures went
unjudged behind a DC balance search that found nothing. Both are mended since (design failure
notes, Channel and benches), and the lane at ff_cold then ran without symbol errors with a
smallest eye of 52.3 mV (``signoff sim`` on commit b28affd).

The whole run took 376.8 CPU minutes and 69 minutes of wall time on all eight cores, against the
160 CPU minutes that let CI land within two hours on a two-core machine (``.ci/run`` of commit
ec4f020, as it printed). The planted faults take part of it: under circuit_ctle_source_wire the
model bench printed 25.1 CPU minutes over its four corners, and under layout_packed_core the flow
printed 14.5. The logic fault's rebuild of the Verilator model was not timed. The project's own
benches printed these CPU times in that run, and the block benches, the build, the tests and the
faults make up the rest:

.. include:: datasheet_cpu.inc

Planted faults
--------------

Each planted fault is a patch with a deliberate slip that a designer could make. The faults check
of ``signoff run`` applies each patch to a copy of the project, runs the named row there, and
counts the fault as caught when an item that passed in the run itself fails in the copy. No design
is made weaker so that a fault gets caught. All four were caught in the clean-clone sign-off run of
commit ec4f020 (the faults check took 812 s of wall time):

.. list-table::
   :header-rows: 1
   :widths: 22 44 18 16

   * - Fault
     - Slip
     - Row that catches it
     - Result
   * - circuit_ctle_source_wire
     - rx_ctle's wire loads on its two source nodes typed as 0.15p for 0.15f, which moves the
       degeneration zero at boost code 0 from about 8 GHz to about 2.3 GHz and narrows the
       model's eye against phase (tests/cases/faults/circuit_ctle_source_wire.patch)
     - phase_late (model)
     - caught: phase_late 0.041 UI at ss_cold (0.310 UI without it), three of four corners outside; model bench
   * - circuit_term_legs
     - rx_term's four split legs at 50 ohm instead of 25 ohm, so the pads see 200 ohm
       differential (tests/cases/faults/circuit_term_legs.patch)
     - term_return_loss (term_rl)
     - caught: 6.46 dB at ss_cold (12.6 dB without it), every corner outside; schematic
   * - logic_vote_order
     - The threshold search's level votes are packed in the wrong order, so each slicer's code
       steps away from the level that it tracks (tests/cases/faults/logic_vote_order.patch)
     - logic_failures (logic bench)
     - caught: 13 failed checks of 17 cases (0 without it)
   * - layout_packed_core
     - The logic's core packed to 84 % utilisation at a placement density of 0.97, with its
       routing held to M2 and M3 to leave the upper layers to the slice, so the stock flow's
       global router ends in congestion (tests/cases/faults/layout_packed_core.patch)
     - route_violations (flow)
     - caught: global routing ends in congestion with an overflow of 97 (0 violations without it)
