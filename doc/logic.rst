Receiver logic
==============

The logic turns the 24 demultiplexer outputs of the two slicer banks into 32-bit words of PAM4
symbols at 1 GHz, and it trains the six slicer codes after every reset. It is synthesisable
SystemVerilog in ``rtl/``, one module a file, under the top ``rx_logic``:

============  ================  ==========================================================
Module        Registers         Function
============  ================  ==========================================================
rx_decode     clk2g, 1 GHz      capture, bank interleave, thermometer decode, alignment
                                slip, two clk2g cycles to one word
prbs13q       1 GHz             PRBS13Q generator, checker with MSB hunt, error counter
offset_cal    1 GHz             offset calibration of all six slicers at once, line idle
thr_adapt     1 GHz             level tracking and threshold placement, one slicer at a time
train_seq     1 GHz             training steps, time-outs and status codes
rx_regs       1 GHz             control, status, boost, code overrides, DAC codes, read-back,
                                time-outs
============  ================  ==========================================================

Clocks and reset
----------------

clk2g is a buffered copy of bank A's pha2, so da and db are both in the middle of their valid
windows at its rising edge, where we capture them. Every register in the logic is clocked by
clk2g. A divide-by-two flop (``divider``) toggles on every clk2g edge, and the registers that
run at 1 GHz load only on the clk2g edges where the divider is low beforehand, that is, where
clk1g rises. The divider drives the clk1g port directly and clocks nothing, so clk1g is an output
for the lane and no clock inside the logic. To keep the fanout of the enable low, each block
takes it from its own copy of the divider: ``enable[0]`` to ``enable[2]`` for decode, registers
and checker, ``enable[3]`` to ``enable[8]`` for the calibration of slicers 0 to 5, ``enable[9]``
for tracking and ``enable[10]`` for the sequencer. Every copy resets high with the divider low
and toggles with it.

Between two 1 GHz registers a path therefore has two clk2g periods (1000 ps), while a path from or
to a register that loads on every clk2g edge has one (500 ps). The registers that load on every
edge are the reset synchroniser, the divider and its copies, the capture registers ``a_q`` and
``b_q`` and the older half ``older`` in ``rx_decode``, 62 flops in all. ``flow/multicycle.sdc``
declares the two-cycle paths (setup 2, hold 1) from and to every register whose name, in the
flattened netlist, begins with ``u_regs.``, ``u_prbs.``, ``u_cal.``, ``u_track.``, ``u_seq.`` or
``u_decode.word_``. Those five instances hold only 1 GHz registers, and ``rx_decode`` names its
1 GHz registers ``word_*``. The file stops with an error when a pattern selects no register, so a
renamed register cannot silently leave its paths at one cycle. A register added to the logic must
follow the same rule: it belongs in one of these instances or prefixes exactly when it loads on
the enable.

Synthesis may fold a register's hold condition into its enable and then mix the enable into the
logic before it, which puts the 500 ps enable path through the whole two-cycle cone. We avoid
this by computing the next value of the 1 GHz registers behind the loops, the checker, the
sequencer and the register block (or their load value and load condition) on nets of their own
with the ``keep`` attribute, so that synthesis keeps those nets and the enable stays the last
gate before each register. The sequencer's state and the search phase carry
``fsm_encoding = "none"``, because a re-encoded state machine would leave flops with generated
names that the patterns cannot select.

rst_n is synchronised into clk2g by two flops that assert at once and release on clk2g. The
synchroniser resets every other register asynchronously, and its release starts the divider, so
the first 1 GHz load and the first rise of clk1g come on the third clk2g edge after rst_n rises.
clk1g is low while reset is asserted. The logic drives no reset or control into the analog
dividers, and training starts by itself once reset is released.

Latencies
---------

All latencies are counted in 1 GHz cycles (edges where clk1g rises) unless stated otherwise.

==========================================  ===============================================
Path                                        Latency
==========================================  ===============================================
da, db to ``a_q``, ``b_q``                  the next clk2g edge
captured half to the word registers         one clk2g period (newer half), two (older half)
word to rx_word, low, middle and upper      none (decode after the word registers)
word to the checker's misses                none (prediction from the checker's state)
word to the error counter                   3 (misses, their count, then the counter)
carry of the error counter to its next      1 more for each part (8, 12 and 12 bits)
part
word to a calibration vote in the search    2 (vote registered, then summed into the tally)
word to a tracking vote in the search       3 (hits registered, vote registered, tally)
tally past the limit to the code write      2 (step decision and target, then the write)
code write to dac_code                      1 (dac_code is a register)
dac_code to the first whole word with it    2
code write to the first vote that counts    SETTLE + 1 = 9
register write to its effect                the 1 GHz edge that samples reg_sel
override or trained code to dac_code        1 after the write
read to reg_rdata                           the 1 GHz edge that samples the read
last checked word to train_done             2 (the error sum's carry, then the verdict)
==========================================  ===============================================

The searches wait SETTLE = 8 cycles after each code write before they count votes again. The
first word that was wholly decided with the new code reaches the calibration tally 5 cycles after
the write and the tracking tally 6 cycles after it, so SETTLE leaves 4 and 3 cycles for the DAC and
the line to settle. One step of a search takes SETTLE cycles, the cycles needed to collect the
votes (at least 2 in calibration, at least 1 in tracking) and 2 cycles for the decision and the
write.

Ports
-----

============  ====  =====  ==================================================================
Port          Dir   Width  Function
============  ====  =====  ==================================================================
clk2g         in    1      2 GHz clock from rx_clkbuf, da and db captured on its rising edge
rst_n         in    1      chip reset, asserted low, asynchronous
da            in    12     bank A demux word, bit 4k+j is slicer k (0 lower, 1 middle,
                           2 upper) at demux output q_j
db            in    12     bank B, same packing
reg_sel       in    1      register access this 1 GHz cycle
reg_write     in    1      write (1) or read (0)
reg_addr      in    6      word address
reg_wdata     in    16     write data
reg_rdata     out   16     read data, registered, valid the cycle after the read
clk1g         out   1      clk2g divided by two, from the divider flop, rising where the
                           1 GHz registers load
ctle_boost    out   3      CTLE boost code from the boost register
dac_code      out   54     six 9-bit codes, slicer s = 3 bank + k (bank A = 0) at [9s+8:9s],
                           bit 9s+8 the sign (1 negative), [9s+7:9s] the magnitude 0 to 255,
                           a positive code raises the slicer's trip point
cal_idle      out   1      high while the line must be idle for offset calibration
rx_word       out   32     16 symbols, symbol i in [2i+1:2i], oldest in [1:0], each 0 to 3
                           (the count of slicers reading 1)
rx_valid      out   1      training passed (status 1) and the checker locked, so rx_word
                           holds aligned and checked data, low in loopback
train_done    out   1      training has ended, passed or failed
train_status  out   4      0 while running, 1 passed, failure codes below
============  ====  =====  ==================================================================

``rx_logic`` has one parameter, ``BOOST_RESET`` (default 2), the reset value of the boost
register.

Decoding and alignment
----------------------

In one clk2g cycle each bank delivers four of its own symbols q0 to q3. For word phase p and
bank order A first, the eight symbols of the cycle in time order are A.q_p, B.q_p,
A.q_(p+1 mod 4), B.q_(p+1 mod 4), and so on, which is exactly how the model's interleave
reads them. With p = 1, for example, the order is A.q1, B.q1, A.q2, B.q2, A.q3, B.q3, A.q0, B.q0.
The logic cannot know p or the bank order, so ``rx_decode`` keeps a 3-bit alignment (bit 2 set
for bank B first, bits 1 and 0 the word phase) and moves to the next of the eight on each slip
request from the sequencer.

A symbol is the count of slicers reading 1, as in the model's thermometer decode. A single
bubble (101) decodes as 2 rather than as an invalid code. Two clk2g cycles make one word, the
older one in the low half.

PRBS13Q pattern
---------------

The pattern is PRBS13 with the polynomial x^13 + x^12 + x^2 + x + 1, taken two bits at a time
with the first bit as the MSB and Gray coded into a level, as in the PRBS13Q of IEEE 802.3
clause 120. The pairs run on without a break, so the symbol pattern repeats after 8191 symbols
(two passes of the PRBS13). In the shift register, bit 0 is the newest bit and the next bit is
the XOR of bits 12, 11, 1 and 0.

===========  =====  ======  ================
MSB, LSB     Level  Symbol  Slicers reading 1
===========  =====  ======  ================
0, 0         -3     0       none
0, 1         -1     1       lower
1, 1         +1     2       lower, middle
1, 0         +3     3       all three
===========  =====  ======  ================

The MSB is 1 exactly when the level is positive, so the middle slicers alone deliver the MSB
stream. Taking every second bit of a binary m-sequence gives the same sequence shifted, so the
MSB stream is itself a PRBS13 with the same polynomial. The checker hunts on that stream while
its shift register follows the received MSBs, and it declares lock after 8 consecutive words
(128 MSBs) without a miss and with a nonzero state, since the all-zero stream of a stuck slicer
also obeys the recurrence. At lock it loads the full PRBS13 state from the last 13 MSBs by a
fixed 13 by 13 matrix over GF(2). The matrix rows are printed by ``rtl/prbs13q_seed.py`` and
``make rtl-lint`` checks that the rows in ``rtl/prbs13q.sv`` match. From then on the checker
runs free and predicts every symbol, so one wrong symbol on the line counts as one error. The
predicted symbols also tell level tracking which symbols to learn from.

The generator in ``prbs13q`` produces the same pattern from the seed 0x1fff, 16 symbols a cycle
in the ``rx_word`` packing. It feeds the checker in the loopback test mode, and a testbench can
instantiate ``prbs13q`` on its own to drive a transmitter. The checker locks on any phase of
the pattern, so a transmitter may start anywhere in it.

Training
--------

Training runs the four steps below in order after reset release and after every restart
through the control register. The time-out of each step is counted in 1 GHz cycles from the
start of the step.

====  ====================  =================================================  ============  ==========
Step  Name                  Done when                                          Time-out      On time-out
====  ====================  =================================================  ============  ==========
1     offset calibration    every slicer's output toggles evenly with the      4096 cycles   status 2
                            line idle (cal_idle high)
2     checker sync          checker locked on the middle slicers' MSB stream   2048 cycles   status 3
3     level tracking        all six thresholds placed between their levels     16384 cycles  status 4
4     symbol check          512 words (8192 symbols) compared                  none          status 5
                            with at most 0 symbol errors                                       on errors
====  ====================  =================================================  ============  ==========

The time-outs, the word count and the error limit are registers with these reset values. With
the defaults every failure ends training within about 23 000 cycles (23 us), inside the
model's 50 us cap.

1. Offset calibration. cal_idle is raised and the first 32 cycles are left for the line to go
   idle. Each slicer has its own loop, which counts its decisions as votes (a 1 votes the code
   up, a 0 votes it down) and steps the code once the tally reaches 16. The first step is 32
   codes, and the step halves at every change of direction. A slicer is done after 4 changes of
   direction at a step of one code. After each code write the loop waits SETTLE = 8 cycles,
   which covers the 5 cycles from the write to its first vote on a word decided with the new
   code (see Latencies). Thresholds start at 0, so the codes found here are the offset
   codes, and they are kept as the starting point of level tracking.

2. Checker synchronisation. cal_idle falls, and the first 32 cycles are left for data to
   return. The checker hunts on the MSB stream as described above. If it has not locked within
   48 cycles, the decoder slips to the next alignment. Eight alignments take 384 cycles, so the
   default time-out allows five passes through all of them.

3. Level tracking. The slicers are taken one at a time, bank A lower, middle, upper, then bank
   B. Each first follows its nearer level and then its farther one (lower: -1 then -3, middle:
   -1 then +1, upper: +1 then +3) with the same loop as calibration, but it votes only on the
   symbols that the checker predicts at that level in its own bank, and the tally limit is 4.
   The tracked codes include the slicer's offset, so the threshold, set halfway between the two
   tracked codes, is correct even when calibration ran with data on the line (a middle slicer
   28 mV off still toggles evenly on data). The checker keeps running free meanwhile, so the
   wrong decisions of the slicer being tracked do not lose lock.

4. Symbol check. After 16 cycles for the last threshold to settle (its word reaches the error
   sum 6 cycles after the write), the checker compares whole symbols over the set number of
   words. Training passes if the errors are within the limit, and it is judged 2 cycles after
   the last word, once the error sum's carry has settled.

A code that would go past +-255 (offset and threshold together) ends training with status 10
+ s, naming slicer s, in calibration or in tracking. The step field of the status register
tells which of the two it was. An offset past full scale is caught within a few steps of its
loop, well before the calibration time-out.

======  ==============================================================
Status  Meaning
======  ==============================================================
0       training running
1       passed
2       offset calibration timed out
3       checker did not lock in any alignment before its time-out
4       level tracking timed out
5       symbol check found more errors than the limit
10..15  code saturated on slicer 0..5 (step field says where)
======  ==============================================================

The model's train_time_us is the count of 1 GHz cycles from reset release to train_done with
status 1, times 1 ns. The same count is readable as the cycles register.

Registers
---------

Registers are 16 bits wide at 1 GHz, one access a cycle. Unlisted addresses read 0 and ignore
writes. Codes in the registers use the dac_code format (sign and magnitude).

=========  ==============  ====  ==================================================================
Address    Name            Type  Contents
=========  ==============  ====  ==================================================================
0x00       control         W     bit 0 restart training (self-clearing), bit 1 loopback, bit 2
                                 clear the error counter (self-clearing), reads back bit 1
0x01       status          R     [3:0] train_status, [4] train_done, [5] checker locked,
                                 [6] rx_valid, [9:7] alignment, [12:10] step (1 to 4, the step
                                 that ended training once done)
0x02       boost           RW    [2:0] ctle_boost, reset BOOST_RESET
0x03       override        RW    [5:0] one bit a slicer, 1 drives dac_code from its code register
0x04       errors low      R     symbol error counter [15:0]
0x05       errors high     R     symbol error counter [31:16]
0x06       cycles          R     1 GHz cycles from reset release or restart to train_done,
                                 saturating at 65535
0x08-0x0D  code set s      RW    [8:0] override code of slicer s
0x10-0x15  code s          R     [8:0] code on dac_code for slicer s, overrides included
0x18-0x1D  offset s        R     [8:0] offset code found by calibration for slicer s
0x20       cal time-out    RW    cycles, reset 4096
0x21       sync time-out   RW    cycles, reset 2048
0x22       track time-out  RW    cycles, reset 16384
0x23       check words     RW    words in the symbol check, reset 512, at least 1
0x24       check limit     RW    largest passing count of symbol errors, reset 0
=========  ==============  ====  ==================================================================

The error counter counts whole-symbol errors from the start of the symbol check on, including
after training has ended, and saturates. It is cleared by a restart or by control bit 2. It is
kept in parts of 8, 12 and 12 bits, and each carry reaches the next part one cycle later, so a
read in the cycle or two after a part wraps is short by the carry still on its way.
Overrides act on the dac_code register only, from the cycle after the write. Training keeps
running on its own codes underneath, so an override on a slicer that is being tracked will
drive its loop to full scale.

rx_valid is high once training has ended with status 1 and while the checker is locked. It is
low during training, after any failed training, and in loopback.

In loopback (control bit 1) the checker is fed by the generator instead of the decoder, which
tests the checker and the sequencer without a line. rx_valid stays low in loopback, and the
trained codes mean nothing, because tracking then votes on data that is not the pattern
predicted.

Verification
------------

All of the following were run on this machine with Verilator 5.046, Icarus Verilog 13.0 and
Yosys 0.69. The slicers in the module and whole-logic testbenches are behavioural comparators (a
trip point of offset plus code times the DAC step, 2 mV rms Gaussian noise per decision, ideal
levels of +-66.7 and +-200 mV, no intersymbol interference). No analog block and no model of the
link is involved in them, so their training times come from those comparators and not from the
model.

========================  =================================================================
Command                   What it does
========================  =================================================================
make rtl-lint             checks the PRBS13Q seed rows against their generator, runs
                          ``verilator --lint-only -Wall`` on rx_logic, compiles all
                          modules with ``iverilog -g2012``, and runs Yosys ``read_slang``
                          and ``synth -top rx_logic`` with ``check -assert``
make reset-test           the Icarus reset test, printing ``reset_unknowns = N``
make rtl-bench            the five Icarus testbenches below, each ending with its pass and
                          fail counts
make rtl-bench-verilator  the whole-logic testbench again, built with Verilator
                          (``--binary --timing``)
make logic-bench          the sign-off's logic bench, the logic in Verilator on the link
                          model, and the reset test
========================  =================================================================

The figures below are from commit 8b5c0c3 (``make rtl-lint``, ``make reset-test``,
``make rtl-bench``, ``make rtl-bench-verilator`` and ``make logic-bench``). The lint is clean with
no waivers, and Yosys maps the logic to 6353 generic cells including 978 flops (no cell library
yet). The reset test holds rst_n low for 10 clk2g cycles with clk2g running and random da and db,
releases it between clock edges, and counts the output bits that are X or Z four clk1g cycles
later. It exits non-zero if it cannot run, if clk1g does not start or if any bit is unknown. It
gave ``reset_unknowns = 0``. On a copy with the reset of reg_rdata removed it gave 16, and on a
copy whose testbench never asserts reset it failed on clk1g.

==============  =======  =============================================================================
Testbench       Checks   Cases
==============  =======  =============================================================================
tb_prbs13q      13       MSB stream and bit stream obey the PRBS13 recurrence over 17 600 symbols,
                         the symbol pattern repeats after exactly 8191 symbols, lock on the generator,
                         prediction equal to the received word, 1 and then 2 injected symbol errors
                         counted once each, no lock on 2000 random words or an all-zero stream,
                         lock again afterwards
tb_rx_decode    24       all 8 alignments found by slipping and decoded without errors, all 8
                         thermometer codes (bubbles included) decoded as the count of ones
tb_offset_cal   8        offsets from -80 to +150 mV in both bank orders with 3 cycles of loop
                         latency, residual within 2 codes, offsets of +-400 mV reported as
                         saturated on their own slicers within 1024 cycles
tb_thr_adapt    6        thresholds within 2 codes of the level midpoints after a clean calibration
                         and with middle offsets of 28 mV left in, +3 level out of reach of slicer 5
                         and -3 level out of reach of slicer 0 reported on those slicers
tb_rx_logic     41       whole training from reset, failure codes, rx_valid, registers and the
                         1 GHz enable (below)
==============  =======  =============================================================================

The module testbenches run each module on clk2g with the 1 GHz enable from their own divider and
drive their stimulus on the enabled edges, so the loops see the same stimulus as they did at
1 GHz. The pipelined loops take more cycles to converge and end as close to their targets as
before:

==========================================  ==========================  ==========================
Module case                                 Before (commit 9d5273e)     Commit 8b5c0c3
==========================================  ==========================  ==========================
offset_cal, bank A first                    606 cycles, 1.08 mV         508 cycles, 1.37 mV
offset_cal, bank B first                    400 cycles, 1.08 mV         419 cycles, 1.08 mV
offset_cal, +-400 mV saturated              90 cycles                   108 cycles
thr_adapt, clean calibration                2606 cycles, 1.16 mV        2845 cycles, 2.34 mV
thr_adapt, middle offsets left in           2356 cycles, 2.14 mV        2700 cycles, 2.14 mV
thr_adapt, +3 level out of reach            2081 cycles                 2544 cycles
==========================================  ==========================  ==========================

The whole-logic testbench packs the symbols into da and db for a chosen alignment, idles the
line while cal_idle is high (except where noted), and reads the trip points back through the
comparators. The DAC step is 1.37 mV (350 mV full scale) unless noted. In the case of 100 mV
offsets each offset has the sign that takes the most range from its slicer's outer level (for
example +100 mV on a lower slicer, which must then reach -300 mV). Every case that ends
training checks rx_valid, high after a pass and low after every failure.

==========================================  ========  ============  ========================
Case                                        Status    1 GHz cycles  Worst trip point error
==========================================  ========  ============  ========================
offsets -45 to +35 mV, B first, phase 1     1         3669          1.36 mV
DAC step 0.7 times, A first, phase 3        1         4235          1.16 mV
DAC step 1.4 times, B first, phase 0        1         3658          1.92 mV
offsets of +-100 mV against the range       1         3801          1.36 mV
data during calibration, middles +-28 mV    1         4317          1.16 mV
offset 400 mV on slicer 4                   14        141           (calibration step)
+3 level out of reach of slicer 2           12        2104          (tracking step)
20 mV rms noise                             5         5164          5 symbol errors counted
no data after calibration                   3         2560
tracking time-out set to 100                4         615
calibration time-out set to 50              2         48
==========================================  ========  ============  ========================

The same testbench also checks the cycles, status and error registers, the boost register,
a code override on dac_code a cycle after its write and its read-back, a restart, and a passing
loopback run with rx_valid low. On every clk2g edge out of reset it checks that the enable of
every block is high exactly where clk1g rises (79 353 edges in the Icarus run) and that the
sequencer's timer, which counts every 1 GHz cycle, changes on no other edge, and it checks that
clk1g has a period of 1000 ps throughout. Under Verilator all 41 checks pass as well. Its cycle
counts differ somewhat from these, because the noise draws differ between the simulators.

The logic bench (``make logic-bench``, the sign-off's logic bench) closes the logic around the
link model with a closed-form latch and runs 17 cases: two DAC scales, an offset past full
scale, data from reset with a middle offset of 28 mV, offsets of four sigma of both signs, no
data, a noisy line, the eight alignments, and the offset calibration alone. Each case that
trains checks that rx_valid is high at its end, and each case that fails training checks that
it is low. It gave ``failures = 0``, ``cases = 17`` and ``reset_unknowns = 0``, and the passing
cases trained in 4.72 to 5.53 us (4.07 to 5.03 us on commit 9d5273e, before the pipelining).
The model bench at ss_cold (``signoff sim signoff/jelvar.toml model --corner ss_cold`` on commit
8b5c0c3) trained with status 1 in 5.41 us and 86 520 symbols, against 4.81 us and 77 032 symbols
in the sign-off run of commit 3deb3af. The offset bench at ss_cold, which runs the logic's offset
calibration on the transistor slicers (``signoff sim signoff/jelvar.toml offset --corner
ss_cold`` on commit bfd6917, whose calibration gives the same codes as that of 8b5c0c3 in the
logic bench), measured all 30 slicers with offset_max_mv 6.44 mV, as in the run of commit
3deb3af.

Timing
------

The flow reads ``flow/multicycle.sdc`` after it creates clk2g. Before placement we time the logic
with the kit's slow (SS, RVT) NLDM libraries: Yosys ``read_slang``, ``synth -flatten``, the
stock flow's register renaming, ``dfflibmap`` and ``abc`` with the stock flow's speed script,
then OpenROAD with clk2g at 500 ps, the multicycle file, a derate of 0.95 early and 1.05 late,
``remove_buffers`` as the stock flow's floorplan does, and ``repair_design`` to buffer the high
fanouts (there are no wires and no clock tree yet). On commit 8b5c0c3 this gave 8759 cells
including 978 flops, of which the file selects 916, and:

==========================================  =========  ==================================================
Paths                                       Slack      Worst path
==========================================  =========  ==================================================
from the enables (500 ps)                   +90 ps     ``enable[8]`` to ``reversals`` of the search of
                                                       calibration slicer 5
between 1 GHz registers (1000 ps)           +146 ps    ``u_seq.train_cycles`` through its increment to
                                                       its own load
hold                                        +63 ps     reset synchroniser
==========================================  =========  ==================================================

The enable paths are mostly buffering of the enable and of each load condition to about ten
registers, and the longest two-cycle paths are carry chains that abc maps without knowing the
two-cycle budget. The figures of the routed flow are the flow bench's.

The routed layout showed three paths that the check before placement did not, and commit 1bf6d0b
mends them. The symbol check's end compared the word count with ``check_words - 1``, a chain of
13 half adders into the sequencer's next state (-201.8 ps at the slow corner), so the last
word's count is now a register of its own, loaded from ``check_words`` every 1 GHz cycle. Level
tracking selected the active slicer's code ahead of the midpoint's adder (-53.8 ps), so that code
is now a register too; it lags a write or a change of slicer by one cycle, which the settling
wait covers. The read of the code registers ran through a chain of address compares (-5.6 ps),
so the low address bits now pick the slicer in parallel with the decode of the base. The logic
bench's passing cases trained in 4.72 us to 5.53 us on both commits, and the model bench at
ss_cold gave 5.4075 us on both. Routed, with these changes and the stock synthesis' names in
the multicycle file, the worst setup slack at the slow corner is +7.2 ps (flow bench in the
clean-clone sign-off run of commit c553216).
