# Jelvar

Jelvar is a 16 GBd PAM4 receiver slice (32 Gb/s) for the host-facing electrical input of a retimer die. It takes the signal from the pads through a termination, a CTLE and two half-rate banks of three CML slicers, converts the decisions to CMOS and demultiplexes them to 2 GHz. The slice is a pre-layout design on the ASAP7 predictive FinFET models at 0.7 V (0.665 V to 0.735 V, -5 °C to 105 °C). Nothing is drawn yet, so every figure below comes from the schematic or from the model.

Beside the circuits sits a C++ link model whose slicers are noise-aware latches: current functions fitted to ngspice sweeps of our own slicer drive a stochastic differential equation, and its Fokker-Planck equation is solved for the probabilities of a 1, a 0 and an unresolved decision against input, clock slew and supply droop.

## Block diagram

```
 padp/padn ─► rx_term ─(mid-taps)─► rx_ctle ─► sinp/sinn ─┬─► 3 × rx_slicer, bank A ─► 3 × rx_cml2cmos ─► 3 × rx_demux ─► da[11:0]
                                                           └─► 3 × rx_slicer, bank B ─► 3 × rx_cml2cmos ─► 3 × rx_demux ─► db[11:0]
 iref ─► rx_idac ─► six offset currents into the slicers (track phase only), bias currents to every block
 ckp/ckn (8 GHz) and rst_n ─► rx_clkbuf ─► rail-to-rail switch clocks to both banks, four 2 GHz phases per bank, clk2g
```

Bank A samples on the rising edge of the 8 GHz clock and bank B on the falling edge. In each bank, slicer 0 holds the lower threshold, slicer 1 the middle one and slicer 2 the upper one, so the three decisions form a thermometer code. The logic that decodes the words, checks the pattern and trains the thresholds is not built yet. Until it is, the model bench finds the boost code, the sampling phase and the threshold codes, and the lane uses them.

## Results

RESULTS_TABLE

## Running it

The project needs the sign-off command `signoff`, which is installed on the design machines. It judges every bench against the locked limits of the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the list of open items, signoff/pending, which every run prints.

| Command | What it does |
|---|---|
| `make lane` | builds the model and runs the transistor lane at tt, printing its figures (about 16 CPU minutes) |
| `make test` | builds everything from source, runs the unit tests, then `signoff run signoff/jelvar.toml`, and fails on `SIGNOFF FAIL` or `SIGNOFF ERROR` |

`signoff sim signoff/jelvar.toml BENCH --corner CORNER` runs one bench at one corner. The tools used are ngspice 45 with the ASAP7 BSIM-CMG models through OSDI, g++ with GoogleTest, and Python 3 with matplotlib for the plots. `.ci/run` installs the Debian packages that the build uses.

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one block a file, and rx_lane.sp, the top that the lane deck includes |
| bench/ | ngspice deck templates of the model and lane benches, the channel, the clock source and the package; bench/blocks/ holds the block benches |
| model/ | the C++ library, tools and unit tests: latch model and Fokker-Planck solver, channel, pattern and transmitter, link eye, measurements, bench driver |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| doc/ | the datasheet, the design notes of each block, the model, the design review and the failure notes |
| scripts/ | the plot generators |
| tests/ | cases written for the unit tests |
