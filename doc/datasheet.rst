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

For example, at tt the model bench picks boost code 2 and sets the bench clock so that the
slicers decide 4/32 of a UI after the start of each received symbol (modulo the channel's delay).
It puts the outer thresholds between the +-67 mV and +-200 mV levels at the slicer inputs, at
DAC codes -133 and +126 (the sign-off run on commit 8f6a4a4).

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
whole sign-off run, ``signoff run signoff/jelvar.toml`` on commit 8f6a4a4, the run that CI makes.
The lane compares 136 symbols after the supply has settled (3.5 ns after the start), so it shows
that these symbols decode right and proves no low error rate. The model's figures are estimates
that assume 1 mV rms of input-referred noise and 300 fs rms of clock jitter.

Lane and model
~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - Source
   * - Symbol errors (symbols compared)
     - 0 (at least 127)
     - 0 (136)
     - 0 (136)
     - 0 (136)
     - lane
   * - Smallest eye at the slicer inputs (lower, middle, upper)
     - at least 45 mV
     - 77.0 (77.7, 82.9, 77.0) mV
     - 75.0 (75.0, 82.7, 76.5) mV
     - 67.1 (70.1, 71.5, 67.1) mV
     - lane
   * - Width of the smallest eye (stretch)
     - at least 0.35 UI
     - 0.71 UI
     - 0.72 UI
     - 0.67 UI
     - lane
   * - Smallest eye, model
     -
     - 65.7 mV
     - 64.9 mV
     - 70.1 mV
     - model
   * - Model against transistors
     - at most 20 %
     - 14.7 %
     - 13.4 %
     - 4.5 %
     - model and lane
   * - Energy, clock buffers included
     - at most 1.0 pJ/bit (tt)
     - 0.199 pJ/bit
     - 0.149 pJ/bit
     - 0.148 pJ/bit
     - lane
   * - Vertical margin at 1e-12 (stretch)
     - at least 15 mV
     - 20.3 mV
     - 25.3 mV
     - 27.8 mV
     - model estimate
   * - Demultiplexer setup and hold, worst capture flop (R7)
     - at least 20 ps
     - 68.1, 51.7 ps
     - 68.1, 48.6 ps
     - 69.3, 48.4 ps
     - lane
   * - da and db setup and hold at clk2g
     -
     - 162.9, 269.2 ps
     - 154.2, 275.6 ps
     - 157.4, 273.4 ps
     - lane
   * - Die supply, peak to peak over the compared symbols
     -
     - 0.66 mV
     - 0.37 mV
     - 0.41 mV
     - lane
   * - Boost code, bench clock delay
     -
     - 2, 38.1 ps
     - 1, 43.3 ps
     - 0, 50.6 ps
     - model
   * - Clock delay to the slicers, cka 10-90 % edge
     -
     - 32.2, 9.6 ps
     - 42.7, 12.4 ps
     - 39.3, 10.6 ps
     - model bench
   * - DAC full scale and largest step at the slicer input (R10)
     - at least 300 mV, at most 2 mV
     - 358.7, 1.90 mV
     - 348.4, 1.77 mV
     - 307.7, 1.59 mV
     - model bench, from decisions

At ff_cold the model bench stops in its DAC characterisation: the transient fails with a time step
too small at the first or second edge of the 2 GHz phases after reset release, with Gear or
trapezoidal integration, so neither the model nor the lane gives figures there. The decks ran
when rx_idac or the slicers were left out, and an earlier failure of the same kind (a slicer dummy
transistor with drain and source tied) was removed. The remaining cause is not found, and the rows
stand open.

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
     - 0.63 to 0.86 Vppd, 2.48 to 3.86, 1.9 to 5.1 ps
     - met
   * - Slicer aperture (bench input edge taken out)
     - at most 15 ps
     - 10.5 to 14.3 ps
     - met
   * - Slicer mean current
     - at most 1.3 mA
     - 0.57 mA to 1.00 mA
     - met
   * - Slicer with its own offset sources: step, full scale, hold (R2)
     - 2 mV, 300 mV, 0.15 V
     - 1.25 to 1.50 mV, 311 to 422 mV, 0.30 to 0.43 V
     - met
   * - DAC full scale over the track current
     - at most 0.7
     - 0.92 to 1.01
     - missed
   * - DAC INL at the major carries
     - at most 2 LSB
     - 0.75 to 4.94 LSB
     - missed at ss_hot
   * - DAC step error, DNL, side match, leakage, bias outputs, current
     - 5 %, 0.5 LSB, 1 %, 0.25 uA, 5 %, 2 mA
     - 4.0 %, 0.04 LSB, 0 %, 0.006 uA, 2.6 %, 1.45 mA (worst)
     - met
   * - Switch clock low level, high-level drop, edge, duty error
     - 100 mV, 100 mV, 15 ps, 1.5 ps
     - 1.8 mV, 6.9 mV, 12.7 ps, 0.83 ps (worst)
     - met
   * - Clock buffer current
     - at most 4 mA
     - 0.74 mA to 1.06 mA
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

Sampling phase (R6)
~~~~~~~~~~~~~~~~~~~

``make phase-sweep`` runs the transistor lane at tt with the bench clock moved 0.1 UI (6.25 ps)
either side of the model's phase. It was run on commit 8f6a4a4, and its results are recorded
here, the miss included:

.. list-table::
   :header-rows: 1

   * - Offset from the model's phase
     - Symbol errors (symbols compared)
     - Smallest eye at the slicer inputs
   * - -0.1 UI
     - 26 (136)
     - 18.0 mV
   * - 0
     - 0 (136)
     - 77.0 mV
   * - +0.1 UI
     - 0 (136)
     - 54.6 mV

The early side has less than 0.1 UI of margin on transistors, while the late side has more. The
eye at tt (doc/plots/eye_tt.png) shows why: its centre lies about 12 ps after the switch-clock
edge, where the model places the sampling instant. The model takes the decision at the clock edge
and does not yet include the latch's aperture, so its phase sits early. Moving the phase by the
aperture's offset is open, and the miss stands in signoff/pending.

Not built yet
~~~~~~~~~~~~~

The offset bench with mismatch, the supply-ripple bench, the logic with its bench and flow, the
link simulator around the logic, the report of every margin with the wire loads doubled and the
four planted faults are not built. Each stands in signoff/pending with what it must do.

