Logic flow
==========

The receiver logic (``rx_logic``) is taken from its RTL to a routed layout by the kit's stock
OpenROAD flow, the asap7 platform of the flow installed in ``$FLOW_HOME``. One script,
``flow/run.sh``, runs the stock Makefile with ``flow/config.mk`` and ``flow/constraint.sdc``,
keeps every result, log and report under ``build/flow``, and then times the routed layout
itself at the slow and fast corners. The sign-off bench ``flow`` runs that script, and
``make flow`` does the same by hand. ``make layout-plot`` runs the flow and then draws
``doc/plots/layout.png`` from its GDS with ``scripts/plot_layout.py``.

.. image:: plots/layout.png

Settings
--------

=========================  ====================================================================
Setting                    Value
=========================  ====================================================================
Synthesis                  Yosys with its built-in read_slang, at the slow library (CORNER = WC)
Repair corners             CORNERS = slow fast, with the WC and BC NLDM lists of the platform
Repair margins             HOLD_SLACK_MARGIN = 15 ps, SETUP_SLACK_MARGIN = 40 ps
Timing repair              after the clock tree, with the tree propagated (see below)
Floorplan repair           none: the synthesis buffers are removed (REMOVE_ABC_BUFFERS = 1)
Threads                    one for every step of the flow (NUM_CORES = 1) and for the timing
Detailed routing           stock settings, with the access points that the global route step
                           saved (``-no_pin_access`` in DETAILED_ROUTE_ARGS)
Stock reports              skipped (SKIP_REPORT_METRICS = 1), the script times the layout
=========================  ====================================================================

The port budgets depend on the clock tree, so the stock repair after the tree is skipped
(SKIP_CTS_REPAIR_TIMING = 1) and ``flow/post_cts.tcl`` repairs instead: it sets
``clock_tree_built``, reads the SDC again, so that the clock is propagated and the budgets
measure the tree, and then repairs and legalises. The stock flow no longer knows the SDC's
path at that point, so the configuration passes it on as ``JELVAR_SDC``.

The floorplan's setup repair in the stock flow runs on the netlist as Yosys left it, where the
reset and enable nets still drive hundreds of loads unbuffered. On the one-clock logic it spent
over 200 CPU seconds for nothing, because placement buffers those nets afresh, so the
synthesis buffers are removed there instead.

Floorplan
---------

The core is square (CORE_ASPECT_RATIO = 1) at 30 % utilisation with a 2 um margin, and global
placement aims at a density of 0.45. The pins are placed by the stock pin placer after global
placement, the horizontal ones on M4 and the vertical ones on M5. We route on M2 to M7 and the
clock on M4 to M7, as the platform sets.

A denser floorplan did not route faster. On the one-clock logic with a relaxed trial clock,
45 % utilisation at a density of 0.6 left 1779 violations after the first pass of the detailed
router against 1452 at 30 % and 0.45, and the first pass cost the same 16.6 CPU minutes at
both.

Constraints
-----------

The SDC is in ps and fF. clk2g has a period of 500 ps and is propagated once the tree is built.
``flow/multicycle.sdc``, which the logic brings along, gives two clk2g periods to the paths
between the registers that load on the divider's enable, and the SDC sources it right after
the clock. Every input but the clock is driven by a BUFx2 and every output carries 2 fF.

====================  ============================  =================================================
Ports                 Constraint                    Reason
====================  ============================  =================================================
da, db                input -max 345.8 ps,          the lane's window at the clk2g port (below)
                      -min 265.1 ps at clk2g
reg_sel, reg_write,   input -max 500 ps, -min 0     driven by the host once per 1 GHz enable cycle
reg_addr, reg_wdata   from the mean clock arrival,  and taken only by 1 GHz registers, so two
                      two cycles                    clk2g periods, half of them left to the host
reg_rdata,            output -max 500 ps, -min 0    each comes from a 1 GHz register and is read
ctle_boost,           from the mean clock arrival,  by the die's logic on the 1 GHz enable, so two
dac_code, cal_idle,   two cycles                    clk2g periods, half of them left to the die
rx_word, rx_valid,
train_done,
train_status
clk1g                 output -max 250 ps, -min 0    toggles on every clk2g edge, so one period,
                      from the mean clock arrival,  half of it left to the die
                      one cycle
rst_n                 max delay 500 ps, no hold     asynchronous, and it only reaches the reset
                      check                         synchroniser
====================  ============================  =================================================

The da and db windows come from the transistor lane in the clean-clone sign-off run of commit
3deb3af (Jelvar datasheet, row "da and db setup and hold at clk2g"). Their worst setup over the
24 outputs was 154.2 ps (ss_hot), so the data arrive at most 500 - 154.2 = 345.8 ps after the
clock edge, and their worst hold was 265.1 ps (ff_cold), so they change no earlier than 265.1
ps after it. Both are measured at the logic's clk2g port, so these delays count from the port
and the clock tree inside the logic is timed against them.

The register bus and the outputs meet logic of the die that hangs on the same clk2g tree, so
their budgets count from the mean clock arrival at our registers (``at_mean_arrival`` of the
sign-off helper ``/opt/signoff/sdc.tcl``). Before the tree that is the clk2g port itself, and
after it the SDC names the register nearest the mean at each corner as ``-reference_pin``.

The 5 % on-chip variation derate is in the SDC (``set_timing_derate -early 0.95`` and
``-late 1.05``), so the flow's own repair sees it as well as the final timing.

Timing after routing
--------------------

Once the stock flow has finished, ``flow/run.sh`` times the routed layout with
``flow/timing.tcl``, one OpenROAD session for each corner with only that corner's Liberty
loaded. With both corners in one session the fast corner's hold miss read twice as large in an
earlier trial. Each session reads the final database and the parasitics that the flow extracted
from the routed layout, then the SDC with the tree marked as built, and reports the worst setup
and hold slack. The derate figure is read back from the SDC that the timer writes out, so it
shows what was applied. The script prints one figure a line:

=====================  ==============================================================
Figure                 Meaning
=====================  ==============================================================
route_violations       violations in the detailed router's final report (see below)
setup_slack_ps         worst setup slack of the slow and fast corners
hold_slack_ps          worst hold slack of the slow and fast corners
derate_pct             smaller of the early and late derates as applied, in %
setup_slack_slow_ps    and the same for hold and the fast corner, for the reader
cells                  standard cells without fill and tap cells
core_area_um2          core area
utilisation_pct        standard-cell area over the core area
cpu_s                  CPU seconds of the whole script and every tool it ran
=====================  ==============================================================

A step that fails, a missing report or a figure that does not read as a number stops the script
with a non-zero exit before that figure is printed. The one exception is a global route that ends
in congestion, described next.

Congestion stop
---------------

When the global router cannot route the design without overflow, the stock flow stops in its
global route step with GRT-0116 and no detailed routing is run. The layout does not route, and
that is a measured result, so ``flow/run.sh`` prints ``route_violations`` as the total overflow
of the global router's final congestion report (the last column of its Total line, in routing
tracks summed over every GCell edge and layer), then ``cpu_s``, and exits with 0. It prints no
slack, derate or layout figure, so those rows fail as not measured. Any other failure of the
stock flow, or a congestion stop whose overflow does not read as a positive count, still ends the
script with a non-zero exit and no figure. On commit 720f0e9, which added this stop,
``flow/run.sh`` gave every figure of the results below again, in 3624 CPU s and 33 minutes of
wall time.

Results
-------

These figures come from the flow bench in the clean-clone sign-off run of commit ec4f020 (the
run that ``.ci/run`` makes), on the routed layout with the parasitics the flow extracted:

=======================  ==========  ==========
Figure                   slow        fast
=======================  ==========  ==========
Worst setup slack        +7.2 ps     +178.1 ps
Worst hold slack         +41.2 ps    +14.4 ps
=======================  ==========  ==========

The detailed router ended with no violation (1781 after its first pass, then 88, 43 and 0), and
the derate read back was 5.0 %. The routed logic has 8928 cells on a core of 3388.6 um2 at
33.1 % utilisation. Setup at the slow corner is met by little: the flow repairs to a margin
of 40 ps in its own view after global routing, and the paths that stay closest are the searches'
targets in offset_cal and thr_adapt (the code plus or minus the step) and the register read.

Two earlier runs missed setup at the slow corner. On commit 0ed6b2b (the logic of commit bfd6917)
``flow/multicycle.sdc`` selected only one of the decoder's 52 word registers, because the stock
synthesis names them after the outputs they drive, and the slow corner missed by -252.7 ps on a
path from ``u_decode.mid_word[9]`` left at one cycle. With the names added in a trial copy of the
file the same layout missed by -201.8 ps on the two-cycle path from ``u_regs.check_words[1]``
through a chain of 13 half adders (check_words - 1) into ``u_seq.train_status``, with further
misses of -53.8 ps (level tracking's slicer select ahead of the midpoint's adder) and -5.6 ps
(the register read). The logic now registers the last word's count and the active slicer's
code, and reads the code registers through a select on the low address bits, and the flow
repairs to a 40 ps setup margin.

CPU time
--------

The flow bench took 3121 CPU seconds in the sign-off run of commit ec4f020, and 32 minutes of
wall time with two threads beside the other benches, against an aim of about ten CPU minutes.
The table gives its steps from the stage logs, beside ``make flow`` on commit 770a19d, which runs
every step on one thread and lets the detailed router take the saved access points. That run
took 3557 CPU seconds and 63 minutes of wall time, with the machine's load average at 7 to 10 on
its eight cores, and gave the same layout and the same slacks to 0.1 ps.

======================================  ===============  ===============
Step                                    ec4f020, CPU s   770a19d, CPU s
======================================  ===============  ===============
Synthesis                               47               46
Floorplan and power grid                43               42
Placement                               145              100
Clock tree and timing repair            136              94
Global route and repair                 394              408
(of it pin access)                      (277)            (303)
Detailed route                          2247             2721
(of it pin access)                      (257)            (none)
(passes 1 to 4)                         (981, 745,       (1068, 1207,
                                        194, 30)         335, 53)
Fill, final report and GDS              50               79
Routed timing, both corners             58               67
======================================  ===============  ===============

The CPU seconds of a step move by a fifth or more with the load on the machine, so the two runs
only compare where a step was dropped. The global route step runs pin access before it routes
and saves the access points in the database. The stock detailed route step ran it again, and
with ``-no_pin_access`` in DETAILED_ROUTE_ARGS it takes them from the database instead. On the
global route database of the run of commit ec4f020 the first pass then left exactly the same
1781 violations, layer by layer, so about 260 CPU seconds go for nothing.

One thread costs no more than two. Placement and the clock tree step ran at 118 % and 135 % of one
core with two threads, and took 79 and 136 CPU seconds there against 47 and 94 on one. In the
detailed router the thread count made no difference. Its first pass on the same database, started
one after the other on a machine at a load average of 9 to 10, took 1187 CPU seconds with two
threads and 1171 with one.

In the sign-off run the detailed router's second pass cost 745 CPU seconds against 981 for the
first, although the first had left only 1781 violations, and the first pass cost about the same
at 30 % and at 45 % utilisation (trials below), so the size of the logic rather than its
violations sets the time. Routing on M2 to M5 alone did not speed the first pass either (M6 and
M7 carried no wire). The stock flow has no setting for the passes' effort.

==========================================================  ===========================================
Trial                                                       Cost
==========================================================  ===========================================
two-clock logic of commit 9d5273e, 30 %, 0.45, four         first pass 1063 CPU s, 1378 violations
threads, 4000 ps trial clock
one-clock logic of commit f2a5f53, 30 %, 0.45, two          first pass 994 CPU s, 1452 violations
threads, 3000 ps trial clock
same, 45 %, 0.6                                             first pass 1000 CPU s, 1779 violations
floorplan setup repair on the unbuffered netlist,           floorplan step 228 CPU s, 14 s without it
commit f2a5f53                                              (REMOVE_ABC_BUFFERS)
detailed router alone on the global route database of      pin access skipped, first pass 874 CPU s,
the run of commit ec4f020, one thread, ``-no_pin_access``   the same 1781 violations by layer
same, two threads, then one thread                          first pass 1187 and 1171 CPU s
same, one thread, routing held to M2 to M5                  30 % of the first pass after 307 s of wall
                                                            time against 227 s on M2 to M7, stopped
==========================================================  ===========================================

Planted layout fault
--------------------

The sign-off configuration plants one layout fault, ``layout_packed_core``
(``tests/cases/faults/layout_packed_core.patch``), and expects the route_violations row to catch
it. The patch packs the core to 84 % utilisation at a placement density of 0.97, and holds the
logic's routing, clock included, to M2 and M3, as a floorplan that left M4 and above to the
slice's supply and clock would. The cells still place and the tree is built, but the global
router ends in congestion, so the flow stops before detailed routing. In the faults check of the
clean-clone sign-off run of commit ec4f020 the flow bench printed ``route_violations = 97`` and
``cpu_s = 871``, and the fault was caught (in a run of ``signoff run signoff/jelvar.toml --only
faults`` on commit d797cfb it printed the same overflow and ``cpu_s = 983``). In the trial of
the same settings (last row below) pin access, which the stock global route step runs before
routing, took 515 of its 982 CPU seconds. With the settings of commit 770a19d (one thread, the
detailed router on the saved access points) the patch still applies, and ``flow/run.sh`` on a
patched copy printed ``route_violations = 97`` and ``cpu_s = 962`` and exited with 0, pin access
taking 630 of them. The detailed router's settings do not reach this run, since it stops in the
global route step.

Neither half of the slip congests on its own. The logic leaves the global router plenty of room
(23 % of M2 and 17 % of M3 in use in the run of commit c553216), and at 90 % the cells no longer
fit. We ran the stock flow's ``grt`` target with ``flow/config.mk`` as on commit 720f0e9 and the
settings below, and, where the table names a database, OpenROAD's ``global_route
-allow_congestion`` alone on that saved database, one thread:

====================================  ============================================================
Trial                                 Result
====================================  ============================================================
90 %, density 0.95                    global placement stops at 101.3 % (GPL-0301), a crash,
                                      after 126 CPU s
70 %, density 0.80                    no overflow, M2 at 40 %
80 %, density 0.92                    no overflow, M2 at 44 %
30 %, aspect ratio 10 or 0.1          no overflow (on the placed database)
30 %, M2 and M3 only                  no overflow, M2 at 29 % (on the clock-tree database of
                                      the run of commit c553216)
80 %, density 0.92, M2 and M3 only    overflow 44 (on the clock-tree database of the 80 % trial)
80 %, density 0.92, M2 and M3 only    overflow 10 in the flow, 1048 CPU s
84 %, density 0.97, M2 and M3 only    cells at 95.8 %, overflow 97 (85 on M2, 12 on M3),
                                      982 CPU s, the planted fault
====================================  ============================================================

An overflow of 10 is too close to zero to rely on, so the fault uses the tighter core.

Not done
--------

- The layout fault's run takes 14.5 to 16 CPU minutes (871 CPU s in the run of commit ec4f020,
  962 on commit 770a19d) against the ten aimed at, more than half of it in pin access ahead of
  the global route. The stock settings of that pin access (the via-in-pin layers) were not tried.
- The ten-CPU-minute aim is not met, and the whole run's CPU budget is open in signoff/pending.
  The two full passes of the detailed router stay at about 1750 CPU seconds between them.
- ``rst_n`` has no input delay, so the timer's ``check_setup`` lists it as unconstrained. Its
  only bound is the 500 ps maximum delay to the synchroniser.
- clk1g leaves as data with a one-cycle budget. If the die clocks its own logic from it, that
  forwarded clock is not timed here.
- The flow's LVS (``make lvs``) and the kit's DRC deck were not run on the layout.
