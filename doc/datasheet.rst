Jelvar datasheet
================

Jelvar is a 16 GBd PAM4 receiver slice (32 Gb/s) on the ASAP7 predictive FinFET models. It runs
from a 0.70 V supply (0.665 V to 0.735 V) at a die temperature of -5 °C to 105 °C, and takes the
host-facing electrical input from the pads down to 16-symbol words at 1 GHz. This edition of the
datasheet covers the schematic of the analog slice, its model and the logic, which is simulated
in Verilator and Icarus and routed by the kit's stock flow. No analog block is drawn, so no
analog figure comes from an extracted layout; the logic's timing comes from its routed layout.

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
one transistor's threshold offset moves only its own unit and not a whole bit by about a third.

After reset the logic trains the slice by itself. It calibrates every slicer's offset with the
line idle, synchronises its PRBS13Q checker on the middle slicers' decisions, tracks the outer
levels with the pattern known and sets each threshold between them, and then checks whole
symbols. The steps, time-outs, status codes and registers are in the logic's own document
(Receiver logic).

For example, at tt the model bench picks boost code 1 and a bench clock delay of 52.1 ps, the
centre of the region where the model's smallest eye keeps half of its best height. The logic then
trains bank A's codes to -120, -2 and 117, which put its trip points at -117.1, 0.1 and 117.1 mV
on the model's DAC curve, halfway between the levels that it tracked (the sign-off run on commit
1032314).

Interfaces
----------

.. list-table::
   :header-rows: 1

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
     - chip reset, asynchronous, active low; resets the dividers
   * - iref
     - in
     - 50 uA sunk by the slice, from a bandgap over an on-die resistor
   * - boost2..boost0
     - in
     - CTLE boost code, static
   * - code{k}b7..b0, code{k}s
     - in
     - offset DAC of slicer k, magnitude and sign, static; a positive code raises the trip point
   * - da[11:0], db[11:0]
     - out
     - rail-to-rail; da[4k+j] is slicer k of bank A captured on phase j, db likewise for bank B;
       retimed on pha0 and phb0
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
     - training ended, and how (1 passed, other values are failure codes)
   * - reg_sel, reg_write, reg_addr[5:0], reg_wdata[15:0], reg_rdata[15:0]
     - in, out (logic)
     - register access in the 1 GHz enable's cycle of clk2g, one access a cycle

Slicer k of a bank is 0 for the lower threshold, 1 for the middle and 2 for the upper one. DAC
channel k serves bank A's slicer k for k = 0 to 2 and bank B's slicer k - 3 for k = 3 to 5. The
logic drives the boost and the six codes, which are static between trainings, and its register
map is in the Receiver logic document.

Results
-------

Every figure below comes from the schematic (or from the model where the table says so), in one
whole sign-off run, ``signoff run signoff/jelvar.toml`` on commit 3deb3af, the run that CI makes
on a clean clone. Its lane, model and ripple figures are the same to every digit printed as in
the run of commit 9e41f98, before the slave latch was cut into units. The lane compares 128 symbols after the supply has settled (from 2.5 ns to
11 ns), so it shows that these symbols decode right and proves no low error rate. The model's
figures are estimates that assume the input-referred noise of each corner's .noise run (the
termination, the CTLE and a slicer's master, 1.77 mV to 2.30 mV rms) and 300 fs rms of clock
jitter. doc/signoff_rows.rst lists every row of the configuration with its figure at every
corner and case from the same run.

Lane and model
~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Source
   * - Symbol errors (symbols compared)
     - 0 (at least 127)
     - 0 (128)
     - 0 (128)
     - 0 (128)
     - 0 (128)
     - lane
   * - Smallest eye at the slicer inputs (lower, middle, upper)
     - at least 45 mV
     - 72.5 (72.5, 78.4, 73.2) mV
     - 75.1 (75.1, 82.9, 76.7) mV
     - 67.8 (67.8, 73.6, 69.3) mV
     - 55.8 (55.8, 58.2, 58.7) mV
     - lane
   * - Width of the smallest eye (stretch)
     - at least 0.35 UI
     - 0.77 UI
     - 0.72 UI
     - 0.73 UI
     - 0.78 UI
     - lane
   * - Smallest eye, model
     -
     - 65.1 mV
     - 65.4 mV
     - 57.2 mV
     - 50.1 mV
     - model
   * - Model against transistors
     - at most 20 %
     - 10.1 %
     - 12.9 %
     - 15.7 %
     - 10.2 %
     - model and lane
   * - Training from reset (symbols simulated)
     - at most 50 us
     - 4.69 us (74 968)
     - 4.29 us (68 600)
     - 4.81 us (77 032)
     - 5.08 us (81 352)
     - model
   * - Rounds of DAC probes at the trained codes
     -
     - 1
     - 1
     - 3
     - 2
     - model bench
   * - Trained trip points, bank A (lower, middle, upper)
     -
     - -112.1, -3.1, 111.4 mV
     - -117.4, 1.3, 116.0 mV
     - -123.3, -3.1, 126.3 mV
     - -120.2, -4.2, 122.6 mV
     - model, each at a probe measured on the schematic
   * - Trained trip points, bank B (lower, middle, upper)
     -
     - -117.1, -1.9, 114.1 mV
     - -114.6, -4.1, 114.0 mV
     - -130.9, 3.5, 125.0 mV
     - -125.9, -3.1, 118.8 mV
     - model, each at a probe measured on the schematic
   * - Model's DAC curve two codes off the trained codes, against decisions
     - at most 2 mV
     - 0.47 mV
     - 0.50 mV
     - 1.60 mV
     - 0.52 mV
     - model bench
   * - Energy, clock buffers and clock input included (clock input alone)
     - at most 1.0 pJ/bit (tt)
     - 0.214 (0.024) pJ/bit
     - 0.172 (0.024) pJ/bit
     - 0.170 (0.024) pJ/bit
     - 0.273 (0.023) pJ/bit
     - lane
   * - Vertical margin at 1e-12 (stretch)
     - at least 15 mV
     - 19.9 mV
     - 17.6 mV
     - 15.8 mV
     - 13.7 mV (missed)
     - model estimate
   * - Phase margin early and late of the chosen phase
     - at least 0.15 UI each
     - 0.33, 0.33 UI
     - 0.29, 0.30 UI
     - 0.31, 0.31 UI
     - 0.34, 0.34 UI
     - model
   * - Demultiplexer setup and hold, worst capture flop (R7)
     - at least 20 ps
     - 62.3, 58.0 ps
     - 62.0, 57.1 ps
     - 64.8, 55.2 ps
     - 61.4, 59.0 ps
     - lane
   * - da and db setup and hold at clk2g
     -
     - 162.9, 269.2 ps
     - 154.2, 275.6 ps
     - 157.4, 273.5 ps
     - 168.2, 265.1 ps
     - lane
   * - Die supply, peak to peak over the compared symbols
     -
     - 0.60 mV
     - 0.40 mV
     - 0.42 mV
     - 0.95 mV
     - lane
   * - Boost code, bench clock delay
     -
     - 1, 52.1 ps
     - 1, 43.6 ps
     - 1, 45.0 ps
     - 2, 55.8 ps
     - model
   * - Clock delay to the slicers, cka 10-90 % edge
     -
     - 32.3, 8.9 ps
     - 42.7, 11.5 ps
     - 39.4, 9.9 ps
     - 26.0, 7.6 ps
     - model bench
   * - Input-referred noise
     -
     - 1.92 mV rms
     - 2.30 mV rms
     - 1.86 mV rms
     - 1.77 mV rms
     - model bench, .noise
   * - DAC full scale and largest step at the slicer input, mean between probes and single
       about code 0 (R10)
     - at least 300 mV, at most 2 mV
     - 362.2, 1.98 and 2.86 mV (step missed)
     - 395.8, 2.25 and 3.90 mV (step missed)
     - 310.3, 1.62 and 3.28 mV (step missed)
     - 361.7, 1.95 and 1.85 mV
     - model bench, from decisions

The energy counts every rail of the slice and the power into the die's clock pins. It leaves
out the clock source's own dissipation. At tt it divides over the blocks as the README's table
shows, from a 0 V source in each block's supply pin in the same lane run: the six slicers take
47 %, the CTLE 12 %, the clock input 11 %, rx_idac with every bias 10 %, the six converters 9 %,
rx_clkbuf 8.5 %, the demultiplexers and the termination 1 % together. The trained trip points
are the model's at the codes the logic found, and each of those codes has a probe on its
slicer's curve, the mean of a rising and a falling ramp of decisions on the schematic. Codes -1,
0 and 1 are probed on each bank before training, because the trip point jumps where the sign
side changes. The lane ran the
transistors with the same codes.

Slicer offset after calibration
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The offset bench draws a threshold offset for each transistor of rx_idac, rx_clkbuf and the six
slicers, scaled to exactly 12.0 mV over each seed, measures the raw trip points and the DAC's bit
currents on transistors, lets the logic calibrate on the link model with those, and measures the
residual trip points on transistors with the codes it found (method in the measurement notes).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_hot
     - ss_cold
   * - Largest residual after calibration
     - at most 10 mV
     - 6.7 mV
     - 6.4 mV
   * - Slicers measured, of five seeds of six
     - at least 30
     - 30
     - 30
   * - Threshold sigma read back from the simulated deck
     - at least 12 mV
     - 12.0 mV
     - 12.0 mV
   * - Raw offset sigma
     -
     - 33.9 mV
     - 29.9 mV
   * - Largest difference of the model's residual from the transistors'
     -
     - 5.1 mV
     - 4.7 mV
   * - Worst DAC INL under mismatch
     -
     - 12.4 LSB
     - 17.7 LSB

The DAC's bits and its reference are built from separate unit transistors, because the
specification draws 12 mV for each transistor whatever its size, and one draw on a single
transistor of 2^j fins moved a whole bit by about 31 % (rx_idac, section Offset DACs). For the
same reason the slave latch's regeneration pair and sources and the slicer's bias reference are
units too: with each of them one transistor, one slicer's slave turned the held decision over at
both corners (rx_slicer, section Master and slave). The worst residuals are now mostly the
model's error, not the DAC's gaps (offset_model in signoff/pending).

Supply ripple
~~~~~~~~~~~~~

The ripple bench carries the lane's pattern into the termination, CTLE, DAC, clock buffer and
both banks' slicers in transistors, and takes the eye at bank A's switch-clock edges with and
without 20 mVpp on the die rail (method in the measurement notes). Each frequency's eye takes
each pair's bounds over all of its phase runs. The windows hold 12 and 20 of bank A's symbols.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_hot
     - ss_cold
   * - Shrink of the smallest eye, worst frequency
     - at most 20 %
     - 3.99 % (4 GHz)
     - 4.97 % (4 GHz)
   * - Least ripple on the die rail
     - at least 20 mVpp
     - 22.5 mVpp
     - 22.6 mVpp
   * - Baseline eye over that window
     -
     - 78.8 mV
     - 72.0 mV

Wire loads doubled
~~~~~~~~~~~~~~~~~~

doc/wire_doubling.rst gives every margin of the block benches, the model and the lane at tt,
ss_hot and ss_cold with the wire loads as locked and doubled, from ``make wire-doubling`` on
commit 7278f91, which has the circuits of the sign-off run. Three rows that hold at wire 1 fail
at wire 2: the model's DAC full scale at ss_cold (290.5 mV), slicer_dac's full scale at ss_cold
(271 mV) and the model's DAC curve at ss_hot (3.5 mV, across the jump at the sign change). With
each bank probed at codes -1, 0 and 1, the model bench with doubled wire loads gave 0.51 mV at
ss_hot and 1.43 mV at ss_cold for the DAC curve and 292.5 mV of full scale at ss_cold
(signoff sim with --at wire=2 on commit 49d00d7, the circuits of the sign-off run). The lane at ss_cold
with doubled wire loads is a row of the sign-off run: 0 symbol errors in 128, a smallest eye of
68.0 mV and a demultiplexer margin of 54.7 ps.

Plots
~~~~~

doc/plots/eye_tt.png, eye_ss_hot.png and eye_ss_cold.png fold the slicer input of the lane runs
above at every switch-clock edge of both banks. doc/plots/bathtub_ss_cold.png is the model's
symbol error estimate against sampling phase at ss_cold, the chance that a slicer reads the
wrong side for the pattern at the eye's edge, with 1.86 mV rms of input noise and 300 fs rms of
clock jitter, and with the two lane runs of ``make phase-sweep`` at 0.1 UI either side marked
(0 errors in 128 symbols each). The bathtub and its marks are from commit e35b95a, whose sign-off
run and phase sweep had the slicer and the DAC before the changes above, and it was not drawn
again. doc/plots/training_ss_cold.png is the training of the logic on the model at ss_cold in
the sign-off run of commit 9e41f98, and the eyes are from the same run. All of them were drawn
by the scripts in scripts/ from the runs' output.

Blocks
~~~~~~

Every block bench's rows, at every corner and case, stand with their figures in
doc/signoff_rows.rst, generated by scripts/signoff_rows.py from the same sign-off run. The
notes of each block in doc/blocks give the design and the figures of its own benches.

Sampling phase (R6, L4)
~~~~~~~~~~~~~~~~~~~~~~~

``make -j8 phase-sweep`` runs the transistor lane at every corner with the bench clock moved
0.1 UI (6.25 ps) either side of the model's phase. The table below is from commit 834f019, before
the converter's new tail, the DAC probes at the trained codes, the DAC in units and the slave's
slvt switch of the sign-off run above, and its middle line is from that commit's own sign-off
run. The sweep was not run again on commit 9e41f98. On commit e35b95a,
``make -j2 phase-sweep PHASE_CORNERS=ss_cold`` gave 0 symbol errors in 128 at both offsets at
ss_cold, with smallest eyes of 74.4 mV (-0.1 UI) and 68.6 mV (+0.1 UI). The target's own reading of the symbol
counts was wrong on that commit (it read signoff's summary line, which shortens a long list), so
the figures below were read from each run's bench output, and the reading was mended after.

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
   * - 0, from the sign-off run
     - 0 (128), 72.5 mV
     - 0 (128), 75.1 mV
     - 0 (128), 67.9 mV
     - 0 (128), 55.8 mV
   * - +0.1 UI: symbol errors (compared), smallest eye
     - 0 (128), 76.4 mV
     - 0 (128), 73.6 mV
     - 0 (128), 68.6 mV
     - 0 (128), 60.5 mV

The phase is now the centre of the region where the model's smallest eye keeps half of its best
height, not the tallest point. On the first lane the tallest point sat about 15 ps early, and
0.1 UI early gave 26 symbol errors in 136 at tt (commit 8f6a4a4). Now the transistor eye
shrinks by at most 1.5 mV for a step of 0.1 UI either way, at every corner, so the model's phase
sits near the centre of the transistors' eye.

Logic
~~~~~

The logic bench (``logic``, in the clean-clone sign-off run of commit c553216) trains the
Verilator model of rx_logic on the link simulator with a closed-form latch of 1 mV rms noise,
because the logic's sequences do not depend on process and the closed form keeps the bench free
of ngspice. All 17 cases passed, each case whose training fails also checked rx_valid low, and
the Icarus reset test found no output bit unknown after reset.

.. list-table::
   :header-rows: 1

   * - Case
     - Outcome
   * - DAC scale 0.7 and 1.4 times nominal (R4)
     - passed in 5.41 us and 4.89 us
   * - An offset beyond full scale
     - saturated slicer 4 reported (status 14) after 2264 symbols
   * - Data present from reset, middle slicers 28 mV off
     - passed in 5.41 us, middle trip points at 3 mV and -1 mV
   * - Four sigma of offset of either sign
     - passed in 5.52 us and 4.72 us
   * - No data after calibration
     - checker time-out (status 3)
   * - A noisy line
     - symbol check failed (status 5)
   * - Every bank and word alignment (8 cases)
     - passed in 4.72 us to 5.53 us
   * - Calibration alone
     - residuals within 1.06 mV after 0.23 us

The lint, synthesis and module testbenches of the logic run in ``make test`` before the sign-off:
Verilator with -Wall, Icarus with -g2012 and Yosys with read_slang accept every module, and the
five module testbenches pass their 92 checks. ``make linksim-speed`` gave 2.6 million symbols a
CPU second for the link alone and 2.1 million with the logic in the loop (2 million symbols, on
commit 51f81ce of the link simulator, before the logic moved to one clock; not run since).

Every register of the logic runs on clk2g, and the 1 GHz registers load on an enable from the
divide-by-two flop that also drives clk1g (Receiver logic, section Clocks and reset). The
training loops are pipelined, so training takes about 0.5 us longer than on the logic of commit
9d5273e, whose loops ran in one 1 GHz cycle.

Logic flow
~~~~~~~~~~

The logic goes through the kit's stock OpenROAD flow for asap7 by one script (Logic flow
document), which then times the routed layout with its extracted parasitics at the slow and
fast corners, one corner at a time, with a 5 % derate early and late. clk2g is 500 ps, the 1 GHz
paths have two cycles, and da and db arrive in the windows that the lane measures at clk2g
(setup 154.2 ps, hold 265.1 ps at worst). The figures come from the flow bench in the clean-clone
sign-off run of commit c553216, on the routed layout:

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - slow
     - fast
   * - Routing violations
     - 0
     - 0
     - 0
   * - Worst setup slack, 5 % derate
     - at least 0 ps
     - +7.2 ps
     - +178.1 ps
   * - Worst hold slack, 5 % derate
     - at least 0 ps
     - +41.2 ps
     - +14.4 ps

The routed logic has 8928 cells on a core of 3388.6 um2 at 33.1 % utilisation. The flow took
72.6 CPU minutes, most of them in the detailed router. The layout below is drawn from that run's
GDS by ``scripts/plot_layout.py``; no DRC deck or LVS was run on it.

.. image:: plots/layout.png

Not built yet
~~~~~~~~~~~~~

The four planted faults are not built. Each stands in signoff/pending with
what it must do, beside the open rows and the parts of benches that are not built (the ripple
eye over every symbol, the DAC decks clocked by rx_clkbuf, the offset decks driven from one
shared source, the bias outputs of rx_idac cut into units, and any bench of the thresholds
under mismatch).

Crossed corners
~~~~~~~~~~~~~~~

The locked corners tie the passive spread and the supply to the process: slow devices come with
high resistors and the low supply, fast devices with low resistors and the high supply. We also
ran each block's shortest bench once, outside CI, at four crossings that the specification's
ranges allow:

1. fast devices at 105 °C and 0.665 V (ff_cold with ``--at temp=105 --at vdd=0.665``);
2. slow devices hot with fast passives (ss_hot with ``--at rspread=0.85 --at cspread=0.90``);
3. slow devices cold with fast passives (ss_cold with the same two settings);
4. fast devices with slow passives (ff_cold with ``--at rspread=1.15 --at cspread=1.10``).

Every figure is from the schematic, made by ``signoff sim signoff/jelvar.toml BENCH --corner
CORNER --at NAME=VALUE ...`` on commit 2a070a2 with the settings above. rx_demux has no resistor,
so its decks never read rspread and signoff refuses a case that sets it. Its two benches ran
cases 2 to 4 with cspread alone. Both were run, because demux_function is the shorter and
demux_timing holds the setup and hold margins. The slicer's cases 1, 2 and 4 were rows already,
and their figures here come from ``signoff sim signoff/jelvar.toml slicer_char`` on the same
commit.

.. list-table::
   :header-rows: 1

   * - Figure (bench)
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
   * - Converter duty error
     - at most 5 ps
     - 1.3 ps
     - 1.2 ps
     - 1.9 ps
     - 1.7 ps
   * - Converter duty error, wire doubled
     - at most 5 ps
     - 1.5 ps
     - 1.3 ps
     - 1.9 ps
     - 2.0 ps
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
   * - Demultiplexer setup
     - at most 20 ps
     - 9.4 ps
     - 13.4 ps
     - 12.5 ps
     - 8.7 ps
   * - Demultiplexer hold
     - at most 20 ps
     - 3.8 ps
     - 5.0 ps
     - 4.8 ps
     - 3.8 ps
   * - Demultiplexer setup, wire doubled
     - at most 20 ps
     - 11.0 ps
     - 16.7 ps
     - 15.7 ps
     - 11.1 ps
   * - Demultiplexer hold, wire doubled
     - at most 20 ps
     - 5.4 ps
     - 7.4 ps
     - 7.2 ps
     - 4.8 ps
   * - Demultiplexer wrong bits
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Demultiplexer wrong bits, wire doubled
     - 0
     - 0
     - 0
     - 0
     - 0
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

Four blocks missed rows at these cases, and two of them were mended.

- rx_cml2cmos had 6.9 ps of duty-cycle error in case 2 and 5.9 ps in case 3 (7.9 ps and 6.4 ps
  with doubled wire) while its tail mirrored ibias by three (commit 1ebcda9). ibias grows with
  1/rspread, so the pair ran at about 176 uA. The tail now mirrors by two, and the table shows
  the figures after that change. Over the four locked corners the error went from 0.2 ps to
  3.1 ps down to 0.6 ps to 1.2 ps. With the converter as its load, slicer_char's swing moved by
  less than 1 mV, its slave peak by less than 0.2 mV and its time constant and aperture by less
  than 0.01 ps. slicer_dac and slicer_r1 gave the same figures as before to 0.1 mV and 0.1 %.
  The transistor lane (``signoff sim signoff/jelvar.toml lane --corner CORNER`` on commit
  2a070a2) decoded all 128 symbols at every locked corner, and its smallest eye was within
  0.1 mV of the sign-off run above (72.4, 75.1, 67.9 and 55.8 mV).
- rx_ctle misses its top-code peaking in case 2, because gm times the degeneration resistor
  falls to about 0.85 of its ss_hot value, and its output common mode in case 3, because the
  supply-tracking share of its bias grows by less than 1/rspread.
- rx_idac misses its step error and INL in cases 2 and 3 and its INL in case 1. The higher
  reference puts the slicer-like diode at about 0.51 V at full scale, above what the cascoded
  bits can follow at 0.665 V. Larger cascodes and sign switches narrow the misses but take the
  full scale in decisions at ss_cold down to the 300 mV limit.
- rx_slicer's slave output peak missed in case 3 (18.5 mV), as it did at ss_cold (16.6 mV). The
  slave's slvt regeneration switch, which holds its decision through the hand-over, also
  brought the peak to 9.6 mV in case 3 and 9.5 mV at ss_cold. The slicer rows of the table are
  from the sign-off run of commit 9e41f98.

The misses stand open in signoff/pending with their analysis and the attempts made. Each missed
case, and each figure within about 10 % of its limit that no locked corner already shows, is now
a row of its own with ``at`` on the matching locked corner:

.. list-table::
   :header-rows: 1

   * - Row
     - Case
     - Figure
     - Status
   * - ctle_peaking_high_ss_fast_passives
     - 2
     - 8.62 dB
     - missed
   * - ctle_output_cm_ss_fast_passives
     - 2
     - 0.496 V
     - met
   * - ctle_output_cm_ss_cold_fast_passives
     - 3
     - 0.503 V
     - missed
   * - ctle_peaking_high_ss_cold_fast_passives
     - 3
     - 9.78 dB
     - met
   * - ctle_peaking_high_ff_hot
     - 1
     - 9.68 dB
     - met
   * - idac_lsb_ss_fast_passives, idac_inl_ss_fast_passives
     - 2
     - 12.5 %, 14.5 LSB
     - missed
   * - idac_lsb_ss_cold_fast_passives, idac_inl_ss_cold_fast_passives
     - 3
     - 8.3 %, 6.83 LSB
     - missed
   * - idac_inl_ff_hot, idac_supply_ff_hot
     - 1
     - 2.40 LSB, 1.80 mA
     - INL missed, current met
   * - c2c_duty_ss_fast_passives, c2c_duty_wire2_ss_fast_passives
     - 2
     - 1.2 ps, 1.3 ps
     - met
   * - c2c_duty_ss_cold_fast_passives, c2c_duty_wire2_ss_cold_fast_passives
     - 3
     - 1.9 ps, 1.9 ps
     - met
   * - slicer_slave_peak_ss_fast_passives
     - 2
     - 2.5 mV
     - met
   * - slicer_slave_peak_ss_cold_fast_passives
     - 3
     - 9.6 mV
     - met

These rows add eight bench runs to CI: ctle_ac and idac_dc in cases 1, 2 and 3, c2c_char in
cases 2 and 3, and slicer_char in case 3. The slicer's case 2 row shares a run that CI already
makes. Their cpu_s came to 86 s in all on a quiet machine and 103 s with it busy. The switch
clock edge in case 2 (13.1 ps against 15 ps) is the closest of the figures left without a row.
