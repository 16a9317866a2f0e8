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

The figures come from one whole sign-off run, `signoff run signoff/jelvar.toml` on commit 8f6a4a4 (the run that `.ci/run` makes), on the schematic at every corner unless the row says model. The lane simulates 136 symbols after the supply has settled, so it shows that these symbols decode right and says nothing about a low error rate. The model's figures are estimates that assume 1 mV rms of input-referred noise and 300 fs rms of clock jitter.

| Specification | Limit | tt | ss_hot | ss_cold | ff_cold | Source |
|---|---|---|---|---|---|---|
| PRBS7-based PAM4, symbol errors (symbols compared) | 0 (at least 127) | 0 (136) | 0 (136) | 0 (136) | not run | transistor lane |
| Smallest eye at the slicer inputs | at least 45 mV | 77.0 mV | 75.0 mV | 67.1 mV | not run | transistor lane |
| Width of the smallest eye (stretch) | at least 0.35 UI | 0.71 UI | 0.72 UI | 0.67 UI | not run | transistor lane |
| Model against transistors on the smallest eye | at most 20 % | 14.7 % | 13.4 % | 4.5 % | not run | model and transistor lane |
| Energy, clock buffers included | at most 1.0 pJ/bit at tt | 0.199 pJ/bit | 0.149 | 0.148 | not run | transistor lane |
| Vertical margin at 1e-12 (stretch) | at least 15 mV | 20.3 mV | 25.3 mV | 27.8 mV | not run | model estimate |
| Slicer offset after calibration | at most 10 mV | | | | | not built |
| Eye shrink under 20 mVpp supply ripple | at most 20 % | | | | | not built |
| Training from reset | at most 50 us | | | | | not built |

At ff_cold the model bench stops in its DAC characterisation: the transient fails with a time step too small at the first or second edge of the 2 GHz phases after reset release, so neither the model nor the lane gives figures there. The cause is not found yet, and the rows stand open in signoff/pending with that reason. The model bench's choices at the other corners are boost code 2, 1 and 0 at tt, ss_hot and ss_cold, with the outer thresholds at codes of about +-120 to +-133.

Each block has its own benches and rows, listed with their figures in the datasheet. All of them are met at every corner except three, which stand open: the CTLE's headroom on long outer runs at the slow corners (-72 mV against 30 mV), the DAC's full-scale current against the master's track current (1.01 against 0.7) and the DAC's INL at ss_hot (4.9 LSB against 2, caused by the slicer's offset diode). CPU time per corner is about 23 minutes for the lane, which includes the model bench's 12, and the whole sign-off run took 27 minutes on eight cores.

The sampling phase has less than 0.1 UI of margin on the early side at tt: `make phase-sweep` on the same commit gives 26 symbol errors in 136 with the clock 0.1 UI early and none 0.1 UI late. The model places the decision at the switch-clock edge and leaves out the latch's aperture, so its phase sits about 12 ps early. This is open.

![Slicer input eye at tt](doc/plots/eye_tt.png)

The eye above is the differential slicer input of the same run at tt, folded at every switch-clock edge of both banks (145 samples). The channel's loss is plotted in doc/plots/channel_loss.png.

## Running it

The project needs the sign-off command `signoff`, which is installed on the design machines. It judges every bench against the locked limits of the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the list of open items, signoff/pending, which every run prints.

| Command | What it does |
|---|---|
| `make lane` | builds the model and runs the transistor lane at tt, printing its figures (about 23 CPU minutes) |
| `make phase-sweep` | runs the transistor lane at tt with the clock 0.1 UI either side of the model's phase |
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
