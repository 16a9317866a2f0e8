# Jelvar

Jelvar is a 16 GBd PAM4 receiver slice (32 Gb/s) for the host-facing electrical input of a retimer die. It takes the signal from the pads through a termination, a CTLE and two half-rate banks of three CML slicers, converts the decisions to CMOS, demultiplexes them to 2 GHz and hands them to the logic, which decodes 16-symbol words at 1 GHz and trains the slicers' offsets and thresholds after every reset. The slice is a pre-layout design on the ASAP7 predictive FinFET models at 0.7 V (0.665 V to 0.735 V, -5 °C to 105 °C). No analog block is drawn yet, so every figure below comes from the schematic or from the model, except the logic's timing, which comes from its routed layout.

Beside the circuits sits a C++ link model whose slicers are noise-aware latches. Current functions fitted to ngspice sweeps of our own slicer drive a stochastic differential equation, and its Fokker-Planck equation is solved for the probabilities of a 1, a 0 and an unresolved decision against input, clock slew and supply droop. A bit-by-bit link simulator draws every decision of every slicer from those tables and runs the Verilator model of the logic on them, so the logic trains the slice on the model at each corner before the transistor lane runs with the codes it found.

## Block diagram

```
 padp/padn ─► rx_term ─(mid-taps)─► rx_ctle ─► sinp/sinn ─┬─► 3 × rx_slicer, bank A ─► 3 × rx_cml2cmos ─► 3 × rx_demux ─► da[11:0] ─┐
                                                           └─► 3 × rx_slicer, bank B ─► 3 × rx_cml2cmos ─► 3 × rx_demux ─► db[11:0] ─┤
 iref ─► rx_idac ─► six offset currents (track phase only), a bias reference per slicer, bias currents to every block               │
 ckp/ckn (8 GHz) and rst_n ─► rx_clkbuf ─► rail-to-rail switch clocks, four 2 GHz phases per bank, clk2g ───────────────► rx_logic ─► rx_word[31:0] at 1 GHz
                                                                                                               codes, boost ◄─┘
```

Bank A samples on the rising edge of the 8 GHz clock and bank B on the falling edge. In each bank, slicer 0 holds the lower threshold, slicer 1 the middle one and slicer 2 the upper one, so the three decisions form a thermometer code. rx_logic (doc/logic.rst) interleaves the banks, finds the bank and word alignment, checks the PRBS13Q pattern and trains the six DAC codes: offset calibration with the line idle, checker synchronisation on the middle slicers, level tracking with the pattern known, and a whole-symbol check.

## Results

The figures come from one whole sign-off run, `signoff run signoff/jelvar.toml` on commit c553216 (the run that `.ci/run` makes on a clean clone), on the schematic at every corner unless the row says model or routed layout. The lane's figures are the same to every digit printed as in the run of commit 3deb3af, before the logic moved to one clock. The lane simulates 128 symbols after the supply has settled, so it shows that these symbols decode right and says nothing about a low error rate. The model's figures are estimates with the input-referred noise of each corner's .noise run (1.77 mV to 2.30 mV rms) and an assumed 300 fs rms of clock jitter. The offset and ripple runs are noiseless transients of a few hundred decisions and say nothing about an error rate either.

| Specification | Limit | tt | ss_hot | ss_cold | ff_cold | Source |
|---|---|---|---|---|---|---|
| PRBS7-based PAM4, symbol errors (symbols compared) | 0 (at least 127) | 0 (128) | 0 (128) | 0 (128) | 0 (128) | transistor lane |
| Smallest eye at the slicer inputs | at least 45 mV | 72.5 mV | 75.1 mV | 67.8 mV | 55.8 mV | transistor lane |
| Width of the smallest eye (stretch) | at least 0.35 UI | 0.77 UI | 0.72 UI | 0.73 UI | 0.78 UI | transistor lane |
| The same lane with every wire load doubled: errors, smallest eye | 0, at least 45 mV | | | 0 (128), 68.0 mV | | transistor lane |
| Model against transistors on the smallest eye | at most 20 % | 10.1 % | 12.9 % | 15.7 % | 10.2 % | model and transistor lane |
| Training from reset | at most 50 us | 4.72 us | 4.82 us | 5.41 us | 4.82 us | model (logic in Verilator on the link simulator) |
| Energy, clock buffers and clock input included | at most 1.0 pJ/bit at tt | 0.214 pJ/bit | 0.172 | 0.170 | 0.273 | transistor lane |
| Vertical margin at 1e-12 (stretch) | at least 15 mV | 19.9 mV | 17.6 mV | 15.8 mV | 13.7 mV (missed) | model estimate |
| Slicer offset after calibration, five seeds of mismatch (slicers measured) | at most 10 mV (30) | | 6.0 mV (30) | 6.4 mV (30) | | offset bench, transistors with the model's codes |
| Eye shrink under 20 mVpp supply ripple (ripple on the die) | at most 20 % (at least 20 mVpp) | | 3.99 % (22.5 mVpp) | 4.97 % (22.6 mVpp) | | ripple bench, transistors |
| Logic bench failures (cases), outputs unknown after reset | 0 (at least 6), 0 | 0 (17), 0 | | | | logic bench, Icarus |
| Logic routed: violations, setup and hold slack at slow and fast with 5 % derate | 0, at least 0 ps | 0; setup +7.2 ps slow, +178.1 ps fast; hold +41.2 ps slow, +14.4 ps fast | | | | routed layout, stock OpenROAD flow |

The model bench finds the boost code and the sampling phase from the eye's height and width together (boost 1 at tt and both slow corners, 2 at ff_cold), and the logic then trains the six DAC codes on the link simulator. Each slicer's trip point at its trained code is then measured on transistors, rising and falling, and becomes a probe of that slicer's DAC curve, and the logic trains again until every trained code has a probe (one to three rounds). Each bank is also probed at codes -1, 0 and 1 before training, because the trip point jumps where the DAC's sign side changes. The lane runs the transistors with exactly those codes.

The energy at tt divides over the blocks as follows, from a 0 V source in each block's supply pin in the same lane run:

| Block | pJ/bit | Share |
|---|---|---|
| rx_slicer (six) | 0.101 | 47.1 % |
| rx_ctle | 0.026 | 12.0 % |
| clock input (on-die termination) | 0.024 | 11.0 % |
| rx_idac, biases included | 0.022 | 10.2 % |
| rx_cml2cmos (six) | 0.020 | 9.2 % |
| rx_clkbuf | 0.018 | 8.5 % |
| rx_demux (six) | 0.0015 | 0.7 % |
| rx_term | 0.0010 | 0.5 % |

The remaining 0.8 % flows in no block's pin: it is the logic's input loads of the bench and the charge of the decoupling over the window.

Every block has its own benches and rows, and every row of the sign-off configuration stands with its figure at every corner in doc/signoff_rows.rst, generated from the same run. The rows that miss stand open in signoff/pending with their best figures and attempts. The largest are these. The DAC's single steps about code 0 reach 3.9 mV at ss_hot against 2 mV. The slicer offset after calibration is met (6.4 mV at ss_cold, all 30 slicers) since the DAC's bits and the slave latch's pair and sources are built from units, but the model's residual still misses the transistors' by up to 5.1 mV. Also open are the CTLE's headroom on long outer runs at the slow corners (-72 mV against 30 mV), the DAC's full-scale current against the master's track current (0.88 to 0.96 against 0.7), the DAC's INL at ss_hot (4.9 LSB against 2), and several crossed cases of the CTLE and the DAC. With every wire load doubled, the DAC's full scale falls below 300 mV at ss_cold (doc/wire_doubling.rst). The logic runs on one clock with pipelined training loops and goes through the kit's stock flow clean (doc/flow.rst); its setup slack at the slow corner is small, +7.2 ps. The planted faults are not built yet.

The run took 77 minutes of wall time on all eight cores and 420.3 CPU minutes against the budget of 160, which is missed and open in signoff/pending. A second run of the logic's flow overlapped its first 20 minutes. signoff ran about twice as many simulations as there are cores, and CPU time on this machine grows with its load: every bench took about 1.6 times its CPU time of the six-core run of commit 3deb3af (127.7 CPU minutes then, without the flow). In this run the logic's flow took 72.6 CPU minutes, the offset bench 30.1 and 32.7 a corner, the lane 15.6 to 24.2 with its model (ff_cold the most, with its 1 ps time step), the ripple bench 20.2 and the model bench 8.1 to 11.1.

`make phase-sweep` ran the transistor lane with the bench clock 0.1 UI either side of the model's phase at ss_cold on commit e35b95a: no symbol errors in 128 symbols at either. It was not run again on commit 9e41f98. The other corners were swept on commit 834f019 with the same result (figures in the datasheet).

![Slicer input eye at tt](doc/plots/eye_tt.png)

The eye above is the differential slicer input of the same run at tt, folded at every switch-clock edge of both banks. The same eye at the slow corners is in doc/plots/eye_ss_hot.png and doc/plots/eye_ss_cold.png, the model's symbol error estimate against sampling phase at ss_cold in doc/plots/bathtub_ss_cold.png (from the run of commit e35b95a, not drawn again), the training of the logic on the model at ss_cold in doc/plots/training_ss_cold.png (from an earlier run, before the logic moved to one clock), the channel's loss in doc/plots/channel_loss.png and the logic's routed layout from this run in doc/plots/layout.png.

## Running it

The project needs the sign-off command `signoff`, which is installed on the design machines. It judges every bench against the locked limits of the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the list of open items, signoff/pending, which every run prints.

| Command | What it does |
|---|---|
| `make test` | builds everything from source, runs the unit tests, the wire-doubling script's tests, the logic's lint and testbenches, then `signoff run signoff/jelvar.toml`, and fails on `SIGNOFF FAIL` or `SIGNOFF ERROR` |
| `make lane` | builds the bench driver (not the unit tests) and runs the transistor lane at tt, printing its figures (about 6 CPU minutes on an idle machine) |
| `make -j8 phase-sweep` | runs the transistor lane at every corner with the clock 0.1 UI either side of the model's phase, and fails on a failed run or a symbol error |
| `make -j8 wire-doubling` | runs every block bench, the model and the lane at tt, ss_hot and ss_cold, each with the wire loads as locked and doubled, writes doc/wire_doubling.rst from the runs and fails on a failed run; `make wire-doubling-test` tests its script |
| `make logic-bench` | trains the Verilator model of the logic on the link model in its 17 cases and runs the Icarus reset test |
| `make rtl-lint`, `make rtl-bench`, `make reset-test` | Verilator lint, Icarus and Yosys on the logic; its module testbenches; the reset test |
| `make linksim-speed` | prints the link simulator's symbols per CPU second, with and without the logic |
| `make flow` | takes the logic through the kit's stock OpenROAD flow in build/flow and times the routed layout at the slow and fast corners (flow/run.sh, the sign-off bench `flow`) |
| `make layout-plot` | runs the flow and draws doc/plots/layout.png from its layout |

`signoff sim signoff/jelvar.toml BENCH --corner CORNER` runs one bench at one corner. The tools used are ngspice 45 with the ASAP7 BSIM-CMG models through OSDI, g++ with GoogleTest, Verilator, Icarus Verilog and Yosys with read_slang for the logic, and Python 3 with matplotlib for the plots. The logic's flow uses the stock OpenROAD flow in `$FLOW_HOME` (its asap7 platform), and the layout plot the klayout module of `$PYTHON_EXE`. `make lane` and `make test` install the Debian packages they build with (g++, libgtest-dev) when they are missing, and `.ci/run` installs those and the plot packages and prints the CPU time of the whole run.

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one block a file, and rx_lane.sp, the top that the lane deck includes |
| rtl/ | the logic, one SystemVerilog module a file under rx_logic |
| flow/ | the stock flow's configuration and constraints for the logic, the script that runs it and times the routed layout |
| bench/ | ngspice deck templates of the model and lane benches, the channel, the clock source and the package; bench/blocks/ holds the block benches and bench/logic/ the logic's testbenches |
| model/ | the C++ library, tools and unit tests: latch model and Fokker-Planck solver, channel, pattern and transmitter, link eye, link simulator, measurements, bench driver; model/linksim/ holds the parts linked with the Verilator model of the logic |
| mk/ | the make rules of the logic and of the link simulator |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| doc/ | the datasheet, the design notes of each block, the logic, the link simulator, the model, the design review and the failure notes |
| scripts/ | the plot generators |
| tests/ | cases written for the unit tests |
