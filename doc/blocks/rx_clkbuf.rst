rx_clkbuf
=========

rx_clkbuf takes the 8 GHz CML clock from the bench, turns it into rail-to-rail switch clocks for both slicer banks, and divides it into four 2 GHz phases per bank for the demultiplexers. cka rises with ckp and clocks bank A's regeneration switches (ckr), cka_b is its complement and clocks bank A's track switches (ckt). ckb rises half a period later, with ckp falling, and ckb_b is its complement, so bank B's switches see the same waveforms shifted by 62.5 ps.

Clock path
----------

The clock pins are terminated by 50 ohm per side into a centre tap with 500 fF to vss, so the far die sets the common mode. An NMOS pair (12 slvt fins a side) with a 200 uA tail, mirrored 4:1 from ibias, and 1.5 kohm loads gives 0.3 V per side. The tail follows 1/rspread and the loads follow rspread, so that swing holds at every corner.

Each CML output is AC coupled (10 fF) into an inverter with 50 kohm from its output back to its input. The feedback holds the input at the inverter's own trip point, so the first CMOS stage switches where the CML output crosses its mean, whatever the process or temperature does to the inverter. This is what keeps the duty cycle within half a picosecond without any trimming loop. The 50 kohm and the 10 fF put the coupling's corner near 0.3 GHz, far below the clock, and its 0.5 ns time constant lets the first stage settle at its trip point within a few ns of power-up. Two more stages follow, each with a weak cross-coupled inverter pair between the two phases, and four drivers put the clocks on the slicer switches.

The two phases carry different loads. ckr reaches 44 switch fins in each slicer and ckt 84, so cka and ckb have 30n/36p drivers and cka_b and ckb_b 44n/52p. The drivers were sized for the earlier 42 and 72 fins and still meet the edge and duty rows with the present slicers (table below). The third stage is p-heavy (14n/28p); its ratio sets the duty cycle, and we chose it so that the error stays below 0.6 ps across the four corners with the real slicers as load.

Without a clock, the symmetric chain has an operating point with every stage at its trip point, which is metastable and where the dividers see a half-rail clock. Two 10 Mohm resistors pull the two AC-coupled inputs about 2 mV apart, which gives a defined idle state at a cost of about 0.1 ps of duty.

Dividers and reset
------------------

Each bank has a ring of four static master-slave flops, held at 0011 while its reset is asserted, so every flop output is a 2 GHz square wave one 8 GHz period behind the one before. Bank A's ring is clocked from the same stage that drives cka_b, so it moves on cka falling, and bank B's on ckb falling. The demultiplexers then capture mid-bit.

The flops are static because a TSPC flop has floating nodes whenever the clock rests, and those stopped the operating point from converging. Reset works on the master's inverting gate (a nand or a nor) and on the slave keeper, so the clock-to-q path is the same pass pair and inverter in the reset and the set flops. The nand and the nor are sized to pull equally hard into the slave, which removed a 2 ps difference between phases from reset flops and set flops.

ph0 clocks five flops in each demultiplexer and ph1 to ph3 one. All four phase drivers are equal (4 fins, then 12), and ph1 to ph3 each carry gate dummies standing in for the other twelve flop clocks, sized by simulation against the real demultiplexers. Capacitor dummies matched at ss_cold but left the phases 1 ps to 2 ps early at ff_cold, because gate capacitance does not follow cspread. With gate dummies the four phases stay within 0.5 ps of their 125 ps spacing at both corners.

rst_n asserts asynchronously. It clears the two synchroniser flops on bank A's clock and the one on bank B's clock, and through them both rings, at once. On release, rst_n passes two flops on bank A's clock, which releases bank A's ring. Half an 8 GHz cycle later, the third flop, on bank B's clock, samples bank A's release and frees bank B's ring. The first flop may go metastable, but wherever the release falls, bank B starts exactly half a cycle after bank A. The rings and the synchroniser have separate clock drivers, so both rings see the same clock load.

clk2g is taken from pha2's flop before its driver, through its own inverter. It rises with pha2, halfway between the pha0 and phb0 edges that retime da and db.

Ports
-----

==========  =========  ================================================================
Port        Direction  Use
==========  =========  ================================================================
ckp, ckn    in         8 GHz CML clock, 0.45 V common mode, terminated on die
rst_n       in         chip reset, asynchronous, active low
cka         out        bank A ckr, rises with ckp
cka_b       out        bank A ckt
ckb         out        bank B ckr, rises with ckp falling
ckb_b       out        bank B ckt
pha0..pha3  out        bank A demux phases, 2 GHz, rising 125 ps apart on cka falling
phb0..phb3  out        bank B demux phases, 62.5 ps after pha0..pha3
clk2g       out        logic clock, a copy of pha2
ibias       in         50 uA/rspread sourced into the pin by rx_idac
vdd, vss    supply
==========  =========  ================================================================

Bench clock
-----------

bench/clock.sp holds tb_clock, the clock source used by the block testbenches and the lane. It drives each side through 50 ohm from a source swinging 0.15 V to 0.75 V, which gives 0.45 V common mode and 300 mVpp per side at the terminated pins, with 15 ps ramps and 50 % duty. ckp rises through its common mode at delay + k·125 ps. The source rests at its common mode until delay, so the AC-coupled stages start centred.

Results
-------

All figures are from the schematic, with both banks' real slicers (inputs at 0.45 V, offset currents off) and real demultiplexers as load, a DFFHQNx1_ASAP7_75t_R clock pin on clk2g, 1 fF of wire on each net between blocks and 1.5 fF for each rx_cml2cmos input. The switch-clock figures come from ``signoff sim signoff/jelvar.toml clkbuf_levels`` at each corner, taken over four cycles after 1.2 ns. The levels are read over the middle half of each phase. The duty error is the worse of each clock's mean high time against 62.5 ps and of the mean spacing from cka rising to ckb rising against 62.5 ps. The delay runs from the differential zero crossing at ckp/ckn to cka at vdd/2. The current includes the 50 uA of bias.

=========  ========  =========  =========  ========  ========  ==========  =======
Corner     Delay ps  Edge ps    Duty ps    A-B ps    Low mV    High drop   Current
                     (10-90 %)  (worst)    error               mV          mA
=========  ========  =========  =========  ========  ========  ==========  =======
tt         31.6      9.7        0.48       0.14      1.0       3.6         0.88
ss_cold    38.5      10.8       0.74       0.17      1.4       4.0         0.74
ss_hot     41.9      13.0       0.50       0.20      2.0       9.1         0.77
ff_cold    25.5      8.1        0.49       0.12      0.7       2.2         1.05
=========  ========  =========  =========  ========  ========  ==========  =======

The limits are those of the plan for the switch clocks: low level at most 100 mV, high level at least vdd - 100 mV, edges within 15 ps, duty error at most 1.5 ps, and at most 4 mA. The slowest edge is the rise of cka_b and ckb_b at ss_hot. The table was taken with the slicers that draw their hold current from a bias reference (84 switch fins on ckt, 44 on ckr), at a 1 ps maximum time step.

clkbuf_levels now runs at a 1.5 ps maximum step. At ss_hot with every wire load doubled, the slowest edge went from 13.59 ps to 13.71 ps, the duty error from 0.56 ps to 0.59 ps and the largest high-level drop from 10.4 mV to 8.8 mV, and the run took 33 CPU seconds instead of 48 (``signoff sim signoff/jelvar.toml clkbuf_levels --corner ss_hot --at wire=2``, decks of commits 3925c7b and a5f9a70). A 2 ps step moved that edge by 0.24 ps, which is too much of its 1.4 ps margin.

The reset test ``signoff sim signoff/jelvar.toml clkbuf_r5`` runs at ss_cold and ff_cold. One transient releases rst_n 16 times, each time 7.8125 ps later within the 125 ps clock period, with 850 ps of running and 143 ps of reset between releases. A release holds when phb0 rises 62.5 ps after pha0 and pha1, pha2 and pha3 rise 125, 250 and 375 ps after pha0, each within 2 ps.

=========  ==============  ===============  ======================
Corner     Releases held   Worst deviation  pha0 after rst_n rises
=========  ==============  ===============  ======================
ss_cold    16 of 16        0.48 ps          320 to 437 ps
ff_cold    16 of 16        0.43 ps          302 to 419 ps
=========  ==============  ===============  ======================

The table comes from ``signoff sim signoff/jelvar.toml clkbuf_r5 --corner CORNER`` with the deck of commit a5f9a70 (schematic). Every release holds at both corners, and phb0 follows pha0 by 62.3 ps to 62.6 ps. The start time spans one 125 ps period, as the release point moves through it, and includes the two synchroniser flops, the ring's first step and the phase driver.

The run uses a 2 ps maximum time step. At 1 ps, in the sign-off run of commit e35b95a, the worst deviation was 0.50 ps at ss_cold and 0.39 ps at ff_cold, and pha0 came at most 436.9 ps and 418.8 ps after rst_n, so the coarser step moves the row's figure by 0.04 ps at most. It takes 4.5 CPU minutes at ss_cold against 7.4 at 1 ps (both on the same shared machine) and 4.7 at ff_cold. At a 3 ps step the run stops with a time step too small at ff_cold.

Testbench notes
---------------

Both testbenches start from a 20 ps supply ramp with uic. With the kit's DFFHQNx1 cell as the clk2g load, ngspice found no transient operating point at ss_cold and ff_cold, even with 1 Gohm from every node to ground, while the block alone converges with that shunt. The ramp start costs about 0.5 ns of settling, which both testbenches wait out.
