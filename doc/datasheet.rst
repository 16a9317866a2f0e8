Jelvar datasheet
================

Jelvar is a 16 GBd PAM4 receiver slice (32 Gb/s) on the ASAP7 predictive FinFET models. It runs
from a 0.70 V supply (0.665 V to 0.735 V) at a die temperature of -5 °C to 105 °C, and takes the
host-facing electrical input from the pads down to 16-symbol words at 1 GHz. This edition of the
datasheet covers the schematic of the analog slice, its model and the logic, which is simulated
in Verilator and Icarus but not yet taken through a flow. Nothing is drawn yet, so no figure comes
from an extracted layout.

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
master's track current is set by its degeneration and the input common mode.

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
     - register access on clk1g, one access a cycle

Slicer k of a bank is 0 for the lower threshold, 1 for the middle and 2 for the upper one. DAC
channel k serves bank A's slicer k for k = 0 to 2 and bank B's slicer k - 3 for k = 3 to 5. The
logic drives the boost and the six codes, which are static between trainings, and its register
map is in the Receiver logic document.

Results
-------

Every figure below comes from the schematic (or from the model where the table says so), in one
whole sign-off run, ``signoff run signoff/jelvar.toml`` on commit 1032314, the run that CI makes
on a clean clone. The lane compares 128 symbols after the supply has settled (from 2.5 ns to
11 ns), so it shows that these symbols decode right and proves no low error rate. The model's
figures are estimates that assume the input-referred noise of each corner's .noise run (the
termination, the CTLE and a slicer's master, 1.78 mV to 2.30 mV rms) and 300 fs rms of clock
jitter.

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
     - 67.9 (67.9, 73.6, 69.3) mV
     - 55.8 (55.8, 58.1, 58.7) mV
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
     - 65.5 mV
     - 57.2 mV
     - 50.1 mV
     - model
   * - Model against transistors
     - at most 20 %
     - 10.1 %
     - 12.8 %
     - 15.7 %
     - 10.2 %
     - model and lane
   * - Training from reset (symbols simulated)
     - at most 50 us
     - 4.84 us (77 512)
     - 4.55 us (72 856)
     - 4.81 us (77 032)
     - 4.81 us (77 032)
     - model
   * - Trained trip points, bank A (lower, middle, upper)
     -
     - -117.1, 0.1, 117.1 mV
     - -122.2, 1.3, 118.5 mV
     - -124.6, 0.4, 123.0 mV
     - -127.9, -3.5, 129.9 mV
     - model
   * - Trained trip points, bank B (lower, middle, upper)
     -
     - -114.7, 1.8, 115.9 mV
     - -122.2, 1.3, 118.5 mV
     - -124.6, 1.9, 127.2 mV
     - -120.8, 5.1, 125.2 mV
     - model
   * - Energy, clock buffers and clock input included (clock input alone)
     - at most 1.0 pJ/bit (tt)
     - 0.222 (0.024) pJ/bit
     - 0.177 (0.024) pJ/bit
     - 0.176 (0.024) pJ/bit
     - 0.284 (0.023) pJ/bit
     - lane
   * - Vertical margin at 1e-12 (stretch)
     - at least 15 mV
     - 19.9 mV
     - 17.6 mV
     - 15.9 mV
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
     - 63.9, 57.1 ps
     - 61.3, 55.3 ps
     - 64.7, 53.6 ps
     - 63.1, 57.6 ps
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
     - 0.61 mV
     - 0.40 mV
     - 0.42 mV
     - 1.01 mV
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
   * - DAC full scale and largest mean step at the slicer input (R10)
     - at least 300 mV, at most 2 mV
     - 358.5, 1.95 mV
     - 387.9, 2.20 mV (step missed)
     - 310.3, 1.62 mV
     - 354.3, 1.91 mV
     - model bench, from decisions

The energy counts every rail of the slice and the power into the die's clock pins. It leaves
out the clock source's own dissipation. The trained trip points are those of the model's DAC
curve at the codes the logic found, and the lane ran the transistors with the same codes.

Blocks
~~~~~~

The block benches' rows, with the range of each figure over the corners that the row names.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Range over the corners
     - Status
   * - Return loss at the pads to 8 GHz
     - at least 10 dB
     - 12.6 to 15.0 dB
     - met
   * - CTLE peaking at 8 GHz, smallest and largest code
     - at most 4 dB, at least 9 dB
     - 1.7 to 3.4 dB, 9.7 to 11.3 dB
     - met
   * - CTLE output common mode
     - 0.40 V to 0.50 V
     - 0.468 V to 0.487 V
     - met
   * - CTLE supply current
     - at most 3 mA
     - 0.92 mA to 1.65 mA
     - met
   * - CTLE headroom, V_DS - V_DSAT on outer runs (R8)
     - at least 30 mV
     - -72 mV to -66 mV (ss_hot, ss_cold)
     - missed
   * - CTLE outer over inner level spacing (R8)
     - at least 0.9
     - 0.930 to 0.936
     - met
   * - Slicer off-phase switch current (R1)
     - at most 5 %
     - 0.0002 % to 0.017 %
     - met
   * - Slicer decision memory (R1)
     - 0 errors
     - 0
     - met
   * - Slicer swing, loop gain, time constant
     - 0.4 Vppd, 2, 8 ps
     - 0.62 to 0.72 Vppd, 2.61 to 3.60, 2.1 to 4.3 ps
     - met
   * - Slicer at ss_hot with rspread 0.85 and cspread 0.90: loop gain, swing (L2)
     - 2, 0.4 Vppd
     - 2.16, 0.59 Vppd
     - met
   * - Slicer at ff_cold with rspread 1.15 and cspread 1.10: aperture (L2)
     - at most 15 ps
     - 14.1 ps
     - met
   * - Slicer at ff_cold, 105 °C, 0.665 V: swing, loop gain, time constant, aperture, current
     - 0.4 Vppd, 2, 8 ps, 15 ps, 1.3 mA
     - 0.68 Vppd, 2.76, 2.9 ps, 11.0 ps, 0.83 mA
     - met
   * - Slave output peak above vdd (L8)
     - at most 10 mV
     - 4.6 to 9.1 mV, 16.7 mV at ss_cold
     - missed at ss_cold
   * - Slicer aperture (bench input edge taken out)
     - at most 15 ps
     - 10.5 to 13.6 ps
     - met
   * - Slicer mean current
     - at most 1.3 mA
     - 0.56 mA to 0.88 mA
     - met
   * - Slicer with its own offset sources: step, full scale, hold (R2)
     - 2 mV, 300 mV, 0.15 V
     - 1.25 to 1.50 mV, 311 to 430 mV, 0.31 to 0.37 V
     - met
   * - DAC full scale over the track current
     - at most 0.7
     - 0.88 to 0.96
     - missed
   * - DAC INL at the major carries
     - at most 2 LSB
     - 0.75 to 4.94 LSB
     - missed at ss_hot
   * - DAC step error, DNL, side match, leakage, bias outputs, current
     - 5 %, 0.5 LSB, 1 %, 0.25 uA, 5 %, 2 mA
     - 4.0 %, 0.04 LSB, 0 %, 0.006 uA, 2.6 %, 1.80 mA (worst)
     - met
   * - Switch clock low level, high-level drop, edge, duty error
     - 100 mV, 100 mV, 15 ps, 1.5 ps
     - 1.9 mV, 9.1 mV, 13.0 ps, 0.74 ps (worst)
     - met
   * - Clock buffer current
     - at most 4 mA
     - 0.74 mA to 1.05 mA
     - met
   * - Reset release at 16 offsets (R5)
     - 16 held, within 2 ps
     - 16, 0.39 to 0.50 ps
     - met
   * - CML-to-CMOS duty error (wire loads doubled), current, input capacitance
     - 5 ps, 400 uA, 1.5 fF
     - 3.1 (3.3) ps, 310 uA, 0.53 fF (worst)
     - met
   * - Demultiplexer flop setup and hold requirement (wire loads doubled)
     - at most 20 ps each
     - 14.9 (18.2) ps, 5.6 (8.8) ps (worst)
     - met
   * - Demultiplexer function (wire loads doubled)
     - 0 errors
     - 0 (0)
     - met

Sampling phase (R6, L4)
~~~~~~~~~~~~~~~~~~~~~~~

``make -j8 phase-sweep`` runs the transistor lane at every corner with the bench clock moved
0.1 UI (6.25 ps) either side of the model's phase. It was run on commit 834f019, whose circuits,
benches and model are those of the sign-off run above. The target's own reading of the symbol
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

The logic bench (``logic``, ``signoff run`` on commit 1032314) trains the Verilator model of
rx_logic on the link simulator with a closed-form latch of 1 mV rms noise, because the logic's
sequences do not depend on process and the closed form keeps the bench free of ngspice. All 16
cases passed, and the Icarus reset test found no output bit unknown after reset.

.. list-table::
   :header-rows: 1

   * - Case
     - Outcome
   * - DAC scale 0.7 and 1.4 times nominal (R4)
     - passed in 4.68 us and 4.14 us
   * - An offset beyond full scale
     - saturated slicer 4 reported (status 14) after 2008 symbols
   * - Data present from reset, middle slicers 28 mV off
     - passed in 5.71 us, middle trip points at -2 mV and 0 mV
   * - Four sigma of offset of either sign
     - passed in 4.29 us each
   * - No data after calibration
     - checker time-out (status 3)
   * - A noisy line
     - symbol check failed (status 5)
   * - Every bank and word alignment (8 cases)
     - passed in 4.06 us to 4.80 us

The lint, synthesis and module testbenches of the logic run in ``make test`` before the sign-off:
Verilator with -Wall, Icarus with -g2012 and Yosys with read_slang accept every module, and the
five module testbenches pass their 84 checks. ``make linksim-speed`` gave 2.6 million symbols a
CPU second for the link alone and 2.1 million with the logic in the loop (2 million symbols, on
commit 51f81ce of the link simulator).

Not built yet
~~~~~~~~~~~~~

The offset bench with mismatch, the supply-ripple bench, the logic's flow, the report of every
margin with the wire loads doubled, the crossed corners of the blocks other than the slicer and
the four planted faults are not built. Each stands in signoff/pending with what it must do.
