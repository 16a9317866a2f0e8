Jelvar datasheet
================

Jelvar is a 16 GBd PAM4 receiver slice (32 Gb/s) on the ASAP7 predictive FinFET models. It runs
from a 0.70 V supply (0.665 V to 0.735 V) at a die temperature of -5 °C to 105 °C, and takes the
host-facing electrical input from the pads down to 2 GHz words for the logic. This issue of the
datasheet covers the schematic of the analog slice and its model. Nothing is drawn yet, so no
figure comes from an extracted layout, and the logic (decoding, pattern checking, calibration and
training) is not built yet.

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

Example: at tt the model bench picks boost code 2 and sets the bench clock so that the slicers
decide about a quarter of a UI after the start of each received symbol; the outer thresholds land
near +-115 mV, between the +-67 mV and +-200 mV levels at the slicer inputs.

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

Slicer k of a bank is 0 for the lower threshold, 1 for the middle and 2 for the upper one. DAC
channel k serves bank A's slicer k for k = 0 to 2 and bank B's slicer k - 3 for k = 3 to 5.

RESULTS_SECTION
