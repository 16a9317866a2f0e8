Noise-aware latch model
=======================

Every slicer decision in the link model is looked up in a table of
probabilities: P(1), P(0) and the probability that the master latch is still
unresolved when the slave takes its decision. The table depends on the
differential input at the sampling instant, the slew of the regeneration
clock and the supply droop. It is built at each corner from DC and AC sweeps
of the master latch ``rx_slicer_latch``, in four steps:

1. ngspice sweeps the branch currents of the master latch with its outputs
   forced by voltage sources, and takes one latch through a clock edge;
2. a smooth, saturating current function is fitted to each branch at each
   switch gate level, and a lag to each switch from the edge;
3. these functions drive a stochastic differential equation in the two latch
   node voltages, whose Fokker-Planck equation we solve numerically through
   the clock edge;
4. the solutions are tabulated and interpolated per decision.

The approach follows "A noise aware CML latch modelling for large system
simulation" (Bhatta, Banerjee and Chatterjee), sections III and IV. Our latch
differs from the one in that paper in one way that matters here. The track
and regeneration pairs do not share one tail, because each has its own
rail-to-rail switch, so the paper's split of one tail current by a clock
shaping function does not apply. We fit the currents per branch instead, each
against its own switch gate voltage.

Interface
---------

The library is ``jelvar`` (headers ``latch_sweep.hpp``, ``latch.hpp``,
``latch_table.hpp`` and ``fpe.hpp``). The model bench calls it directly.

=========================================================  ==================================================
Call                                                       Does
=========================================================  ==================================================
``latch_sweep_deck(header, netlist, output, plan)``        returns the sweep deck text, which writes ``output``
``read_sweep(path)``                                       reads what the deck wrote
``fit_latch(sweep)``                                       fits the branch currents, returns ``LatchFit``
``LatchModel(fit.params, assumptions)``                    the node equations at the corner
``LatchTable::build(model, TableAxes::standard(1e-3))``    solves every table point
``build_latch_tables(sweep, assumptions)``                 the last three in one call
``table.decide(vin, slew, droop)``                         P(1), P(0), unresolved for one decision
``table.decide(vin, slope, slew, droop)``                  the same, averaged over the clock jitter
``table.save(path)``, ``LatchTable::load(path)``           plain text table file
=========================================================  ==================================================

Inputs are in volts and seconds: ``vin`` is ``inp`` less ``inn`` at the
slicer, ``slew`` is the 10 to 90 % time of the ``ckr`` edge, ``droop`` is how
far the supply sits below its nominal value, and ``slope`` is the input's rate
of change at the sampling instant in V/s. Every function throws
``std::runtime_error`` on input it cannot use, naming the file and line.

The tool ``build/bin/latch_tables`` runs the same chain for debugging:
``latch_tables deck HEADER NETLIST SWEEP`` prints the deck (without the
OSDI line, see below),
``latch_tables SWEEP TABLE`` fits, solves and saves the table and prints a
summary, and ``latch_tables decide TABLE VIN SLEW DROOP`` looks one decision
up.

Sweeps
------

The deck includes the corner header (models, ``.temp`` and the corner
parameters) and the cells netlist, and runs single-threaded. It loads no
device models itself. The caller loads the corner's OSDI once, ahead of the
deck: the model bench writes a ``pre_osdi`` line with the path it builds from
``$PDK_ROOT``, and a deck printed by ``latch_tables`` needs the same line put
in front of it by hand. Before writing anything it checks
that ``rx_slicer_latch`` still has the ports ``inp inn ckt ckr outp outn tail
vdd vss``, because a changed order would silently swap the clocks, and that
``rx_slicer_slave`` has the same ports.

The deck holds one master per branch and gate level. The track instance at
level k has ``ckt`` at k/12 of vdd and ``ckr`` at ground, and the
regeneration instance the reverse. The track instance at level 0 has both
switches off and serves as the reference: subtracting its pin currents from
another instance's leaves exactly that instance's branch current, because the
forced outputs give the load the same current in both. Each master drives an
``rx_slicer_slave`` with the clocks crossed as in ``rx_slicer``. The deck
also reads ``rx_slicer`` from the netlist and copies onto every master each
of its other elements that touches the master's outputs or tail or the
slave's tail: the outputs of the offset mirror, with their gates grounded as
at code zero, and the wire loads. At tt the offset mirror alone adds 0.7 fF
to each output, about 15 % of the node, so leaving it out would make the
latch look faster than it is.

All instances share the forced outputs (each through its own 0 V source, so
its pin current is read separately) and the inputs. The sources walk one
coordinate at a time in ramps of 1 us, slow enough that every row of the
transient is a DC point:

=====  =========================================  =========================
Ramp   Moves                                      Others held at
=====  =========================================  =========================
1      vin from -0.4 V to +0.4 V                  vd = 0, vc = vdd - 0.2 V
2      vd from -0.5 V to +0.5 V                   vin = 0, vc = vdd - 0.2 V
3      vc from vdd down to vdd - 0.45 V           vin = 0, vd = 0
=====  =========================================  =========================

The input common mode is 0.45 V. Two AC runs at 2 GHz then read the node
capacitance at the start point, one with the outputs driven in antiphase
(differential, C_d = Im(i_p - i_n)/w) and one in phase (common mode,
C_c = Im(i_p + i_n)/w). The differential value includes the Miller
capacitance of the cross-coupled pair, which is why it is about five times
the common-mode value.

Last, the deck builds a second circuit of one master and its slave with
``circbyline`` and takes it through a clock edge: 2 mV of input, clocks of
15 ps (10 to 90 %) through 50 ohm, 0.1 ps steps. This read-out exists because
the sweeps are DC. When ``ckr`` rises, the common source node of the
regeneration pair still sits near 0.48 V from the track phase, and the switch
must pull it down by about 0.25 V before the pair conducts (the track tail
rises in the same way as ``ckt`` falls). At tt this holds the regeneration
back by 3 to 5 ps, which no DC characteristic can show.

The deck writes one file with four blocks (``block tran``, ``block diff``,
``block common``, ``block edge``), each a ``wrdata`` header line of column
names and its rows. The gate voltages and the supply are read back from the transient
columns rather than assumed. No separate supply sweep is needed: with the
outputs forced, the supply reaches the branch currents only through the load
resistors, which are fitted, and through the clock high level, which the gate
levels already cover.

Current functions
-----------------

For each branch and gate level the differential current i1 - i2 (node 1 is
``outp``) is

.. math::

   \Delta i = -\,s(v_c)\, I\, \frac{x/W}{\left(1 + |x/W|^n\right)^{1/n}} + g\, v_d

with x = vin for the track pair and x = vd for the regeneration pair. The
form is odd, monotonic and saturates at I; the knee n sets how sharply. For
the track pair g is the slope of the track current against vd at vin = 0;
for the regeneration pair g is fitted together with I. The sum current
i1 + i2 is kept as a table against vc and against x, and s(vc) is the sum
current at vc over its value at the nominal common mode. Between gate levels
every current is interpolated linearly, and so are the instance
capacitances, which add as C_track(ckt) + C_regen(ckr) - C_off.

Each switch sees its clock through a first-order lag, so the branch gate
voltages are the ideal ramps filtered with time constants tau_track and
tau_regen. The two are fitted to the edge read-out, on ln(vd) and on vc
(scaled by 50 mV) while vd stays below 40 % of the held swing, by a 1 ps grid
and a pattern search down to 0.05 ps. At tt they come out at 4.75 ps and
3.00 ps, and the rms misfit of ln(vd) and vc drops from 0.93 to 0.34.

I and g are fitted by linear least squares for every (W, n), with n from 1 to
6 and W searched on a log scale. The fit refuses a sweep in which the sum
current of a branch falls as its clock rises (a swapped or inverted clock), a
branch that does not steer with its input, an inverted output polarity, or a
residual above 5 % of the top amplitude. At tt the worst residual is 0.3 %.
Note that the degenerated track pair is nearly linear over the sweep, so its
fitted W lies beyond the sweep and only I/W, its transconductance, is well
determined.

Node equations
--------------

The paper's equations 2, 3, 8 and 9 do not read consistently in the copy we
have (equation 8, for one, gives the second node's branch currents in both
lines), so we derive them again from the circuit. With x1 and x2 the ``outp`` and
``outn`` voltages, i_t and i_r the currents that the track and regeneration
pairs draw from a node, and xi a white noise current per node, Kirchhoff's
law at each node gives

.. math::

   C \frac{dx_k}{dt} = \frac{v_{dd} - \delta - x_k}{R} - i_{t,k} - i_{r,k} + \xi_k,
   \qquad \langle \xi_j(t)\, \xi_k(t') \rangle = q^2 \delta_{jk}\, \delta(t - t')

where delta is the droop and the branches follow the lagged gate voltages.
We keep absolute voltages rather than the
deviations about a removed DC level that the paper uses. In differential and
common-mode coordinates, vd = x1 - x2 and vc = (x1 + x2)/2, each with its own
capacitance:

.. math::

   C_d \frac{dv_d}{dt} &= -\frac{v_d}{R} - \Delta i_t(v_{in}, v_d, v_c, ck_t) - \Delta i_r(v_d, v_c, ck_r) + \xi_1 - \xi_2 \\
   C_c \frac{dv_c}{dt} &= \frac{v_{dd} - \delta - v_c}{R} - \frac{\Sigma i_t + \Sigma i_r}{2} + \frac{\xi_1 + \xi_2}{2}

The sum and difference of two independent, equal noises are uncorrelated, so
the Fokker-Planck equation has no cross term:

.. math::

   \frac{\partial p}{\partial t} = -\frac{\partial (a_d p)}{\partial v_d} - \frac{\partial (a_c p)}{\partial v_c}
   + D_d \frac{\partial^2 p}{\partial v_d^2} + D_c \frac{\partial^2 p}{\partial v_c^2},
   \qquad D_d = \frac{q^2}{C_d^2}, \quad D_c = \frac{q^2}{4 C_c^2}

Here a_d and a_c are the right-hand sides above divided by their
capacitances, and each D is half the variance rate, as the Ito form of the
equation requires.

Noise, jitter and the clock edge
--------------------------------

The model assumes two figures, both written into every table file:

* 1 mV rms input-referred noise in track (the plan, section Budgets). In track
  (ckt high, ckr low) the vd equation is linear about its steady state, with
  time constant tau_t = C_d/G_d and gain A = g_m/G_d. Its stationary variance
  D_d tau_t, referred to the input through A, is set to (1 mV)^2, which fixes
  q = C_d A (1 mV)/sqrt(tau_t). The same q then acts through the whole edge
  and regeneration.
* 300 fs rms clock jitter. A timing error moves the sampled input by jitter
  times the input slope, so it is applied per decision by the second
  ``decide``. Along vin the normal quantile z of P(1) is a straight line of
  slope b, so the average of P(1) over that error is again normal, with
  quantile z/sqrt(1 + (b jitter slope)^2), and the same holds for P(0). This
  keeps the tails exact where a quadrature would have to reach far out.

The clocks are complementary linear ramps crossing at t = 0, with the high
level at vdd less the droop. Their full swing takes slew/0.8, and each switch
sees its ramp through its lag, which has a closed form. A solution
starts where ``ckt`` begins to fall, from the track steady state at the given
input (a normal density with the stationary spreads of the linearised track
equations), and ends at the time available, 62.5 ps after the crossing, when
the slave takes the decision.

The decision levels are at plus and minus half of the held swing, the stable
root of -vd/R - Delta i_r(vd) = 0 with ``ckr`` fully on (197 mV at tt).
Probability that leaves the grid there counts as a decided 1 or 0, and the
mass still inside at the end is the unresolved probability.

Solver
------

The density is held as cell averages on a grid in (vd, vc). In vd, 128 cells
run between the decision levels with faces at
v_dec sinh(beta u)/sinh(beta) for u evenly spaced in [-1, 1], where beta
makes the centre cells 0.15 of the initial vd spread at vin = 0 (0.16 mV at
tt) and the end cells about 16 mV wide. In vc, 10 even cells cover every
common-mode equilibrium along the edge with 15 % to spare, and the ends are
closed.

Each direction uses the Kurganov-Tadmor semi-discrete central scheme. For our
linear flux :math:`a(x)\,p` the local speed at a face is :math:`|a|` there, so the face flux
becomes

.. math::

   H_{i+1/2} = \frac{a}{2}\,(p^- + p^+) - \frac{|a|}{2}\,(p^+ - p^-) - D\,\frac{p_{i+1} - p_i}{x_{i+1} - x_i}

with p- and p+ the MUSCL reconstructions on either side from limited slopes.
The default limiter is the monotonized central one,
minmod(2 s_left, s_central, 2 s_right), and minmod is available. The drift
is evaluated at the faces, from current tables that are computed once per
solution at every gate level and blended in time as the clocks move. The
blend is redone only once a gate has moved by 0.2 mV, because the lagged
gates creep towards their end values for the rest of the window.

The decision levels are absorbing: the density is odd about the face, only
outward drift carries probability out, and the diffusive flux there is
D p/h. The reconstructed value at that face is clamped at zero. Without the
clamp, the odd mirror lets the MC slope take it below zero where the density
rises steeply inwards, and outward drift then moves probability back from the
decided side, so P(1) or P(0) could end slightly below zero.

Forward Euler steps advance the cell averages, each step no longer than

.. math::

   \Delta t = \left[\max_{\text{cells}} \left( \frac{|a_d|}{\mathrm{cfl}\, w_d} + \frac{|a_c|}{\mathrm{cfl}\, w_c}
   + D_d k_d + D_c k_c \right)\right]^{-1},
   \qquad k = \frac{1}{w}\left(\frac{1}{h_-} + \frac{1}{h_+}\right), \quad \mathrm{cfl} = 0.5

This keeps every step inside the CFL limit :math:`\mathrm{cfl}\,\Delta x/|a|` and the diffusion
limit dx^2/(2D) of each direction, and inside their sum as well. The
reconstructed face values can reach twice the cell average, so a forward
Euler step keeps every cell average positive only up to cfl = 0.5, and the
solver refuses a larger value. A tt solution takes about 1600 steps and
0.1 s.

Accuracy
--------

The noise-free part of the model was compared with ngspice transients of the
master and its slave at tt, driven as in the edge read-out, for inputs that
the lag fit did not use. The table gives the time after the clock crossing at
which vd reaches each level (schematic, transients run outside the sign-off
flow).

=========  ===========  ===============  ==============  =============
Input      Level        ngspice          model, lagged   model, no lag
=========  ===========  ===============  ==============  =============
0.1 mV     10 mV        18.2 ps          16.7 ps         13.7 ps
0.1 mV     197 mV       27.7 ps          26.2 ps         23.2 ps
1 mV       10 mV        11.1 ps          10.7 ps         7.8 ps
1 mV       197 mV       20.7 ps          20.3 ps         17.2 ps
10 mV      100 mV       11.2 ps          11.1 ps         8.2 ps
10 mV      197 mV       14.0 ps          14.3 ps         11.2 ps
=========  ===========  ===============  ==============  =============

From 1 mV up the lagged model stays within 0.8 ps, and the regeneration
itself (10 mV to 197 mV) takes the same 9.5 ps in both. At 0.1 mV the model
starts 1.5 to 1.9 ps early, for a reason not found yet (the lags were fitted
at 2 mV). The model also does not show a dip in vd just after the crossing,
while neither pair conducts and the outputs relax through the loads.

The grid was checked at tt against a reference with 768 vd cells and centre
cells of 0.04 of the spread (schematic sweep at tt, ``latch_tables`` run
outside the sign-off flow). The normal quantile of P(0) is within 0.001 of
the reference at 1 mV, 0.015 at 3 mV and 0.08 at 5 mV, always on the side of
a wider tail. The error grows with the input because the piecewise-linear
reconstruction follows the steep exponential of a normal tail poorly, so it
acts like extra diffusion there, and it only falls in proportion to the cell
width. A uniform core of the same cell count does no better. Since the table
extends its tails along the line through its last two points, the input for
P(0) = 1e-12 at tt comes out at 6.22 mV against 6.11 mV on the reference
grid, so the tails beyond the table are pessimistic by about 2 %.

The unresolved probability near vin = 0 depends on the vc cells, because the
common mode is almost deterministic and only a few cells hold it. At tt it is
5.6e-8 with the default 10 cells and 7.7e-8 with 32, so the default is about
30 % low. With the early start at small inputs above, the unresolved
probability of the tables should be read as low by a factor of up to about
three.

Tables
------

=======  =====================================================================
Axis     Points
=======  =====================================================================
vin      0, +-0.25, +-0.5, +-0.75, +-1, +-1.5, +-2, +-2.5, +-3, +-4, +-5 mV
slew     8, 15, 25 ps
droop    0, 20, 40 mV
=======  =====================================================================

The vin points are multiples of the assumed input noise, so they move with
it. P(1) and P(0) are interpolated as normal quantiles, which are straight
in vin for a normal decision, and the unresolved probability linearly; the
three are then scaled to sum to one. Slew and droop beyond their axes are
held at the nearest end. Beyond +-5 mV the quantiles of P(1) and P(0)
continue on the line through the last two points. We do this rather than
solve further out, because the solver's tails would be set by its numerical
diffusion there, while the decision of a latch whose noise is normal keeps a
normal tail. The unresolved probability beyond the axis falls geometrically by
the ratio of its last two points. Held at its end value, it left a floor of
about 2e-9 coin-flip decisions at any input in the link simulator. A lookup takes about 0.2 us, or 1.2 us with jitter.

The table file is plain text: a version line, the assumptions (noise,
jitter, time available, decision fraction and level), the three axes, then
one row per point with droop, slew, vin, P(1), P(0) and the unresolved
probability. A row out of order, a bad number or probabilities that do not
sum to one make the loader throw.

Results
-------

All figures below are from the schematic: ``latch_sweep_deck`` on
``spice/rx_slicer.sp``, run in ngspice with the corner's models outside the
sign-off flow, then ``latch_tables``. The noise and jitter are the assumed
1 mV and 300 fs, the slew is 15 ps and there is no droop. The width is the
rms of the normal curve that P(1) follows against vin, and the last row is
the input at which P(0) falls to 1e-12, before jitter.

=============================  ========  ========  ========  ========
Figure                         tt        ss_hot    ss_cold   ff_cold
=============================  ========  ========  ========  ========
load R (ohm)                   1000      1150      1150      850
track gain                     1.08      1.01      1.07      1.12
track tau (ps)                 5.0       5.6       5.4       4.5
C_d in track (fF)              5.11      4.82      4.81      5.41
held swing (mV)                394       346       368       434
track lag (ps)                 4.75      6.19      6.44      3.56
regeneration lag (ps)          3.00      4.00      3.87      2.25
transition width, rms (mV)     0.87      0.95      0.95      0.82
unresolved at vin = 0          5.6e-8    1.5e-4    8.5e-8    5.6e-10
input for P(0) = 1e-12 (mV)    6.2       6.8       6.8       5.9
ngspice CPU (s)                9.7       8.0       6.3       6.5
table CPU (s)                  22        20        18        19
=============================  ========  ========  ========  ========

The CPU times were taken on a shared machine and vary by about a third from
run to run.

The transition width comes out a little below the assumed 1 mV, because
while both switches conduct during the edge, the regeneration pair already
adds gain to the input that the track pair is still applying. A slower edge
lengthens that overlap, so at tt the width falls from 0.93 mV at 8 ps to
0.80 mV at 25 ps. Droop does the opposite: 40 mV widens it by 5 % (ff_cold)
to 11 % (ss_cold) and raises the unresolved probability at ss_hot from
1.5e-4 to 1.6e-3.

Tests
-----

``model/test/fpe_test.cpp`` holds the solver's tests. Most of them build a
small latch in the test itself from a handful of numbers (two gate levels,
one node capacitance, branch sums that fall linearly with the common mode),
so that every expected value has a closed form and nothing is taken from the
code under test:

* pure diffusion grows the variance by 2Dt in each direction, to 1 %, and
  the vd marginal matches the normal cell masses;
* between absorbing levels, pure diffusion keeps the mass that the image
  series gives, to 0.2 %, and splits what leaves evenly;
* a steep density driven onto an absorbing level leaves no negative absorbed
  total, and a cfl above 0.5 is refused with its message;
* a linear latch (regeneration knee far beyond the decision level), through
  ``LatchModel::drift``, grows its mean with C/(g_m - 1/R) to 1 % (5 ps,
  against 0.83 ps for C/g_m), and its track phase has tau = CR and gain
  g_m R;
* the same latch, solved through a 10 fs clock edge, gives P(1) and P(0) of
  the closed form below within 1e-3 at 62.5 ps, where it has decided, and
  within 3e-3 at 22 ps, where about a third is still unresolved;
* its held swing and decision level match the closed form to 1 uV;
* a latch whose branch currents fall with the common mode (to 0.625 of their
  nominal value at the track common mode) holds the stationary track variance
  at (gain x 1 mV)^2 to 2 % and the track mean at gain x vin to 0.5 %;
* P(1) + P(0) + unresolved is one within 1e-6 on ``synthetic_latch``, at five
  inputs, two slews and two droops;
* a sweep whose switches conduct with their clock low fails with the fit's own
  message, and a sweep with a bad number, a short row, a missing block or a
  missing column fails;
* an Euler-Maruyama run (4000 paths, fixed seed, 25 fs steps) of the latch
  equations, written out again in the test with saturating regeneration,
  common-mode dependent currents and lagged switches, agrees with the solver
  on P(1) within three standard errors plus 0.005 (0.667 +- 0.007 against
  0.673).

For the linear latch, vd is a linear function of its start and of the noise,
so it stays normal. After the switch it grows as e^{t/tau}:

.. math::

   m(t) = A v_{in}\, e^{t/\tau}, \qquad
   \sigma^2(t) = e^{2t/\tau} \left( \sigma_0^2 + D_d \tau \left(1 - e^{-2t/\tau}\right) \right), \qquad
   P(1) = \Phi\!\left(\frac{m - v_{dec}}{\sigma}\right)

with sigma_0 = A x 1 mV from the track phase. A path that reaches a decision
level does not come back, because the drift there exceeds the noise by many
orders, and once the latch has decided P(1) reduces to Phi(m/sigma). At 22 ps
the solver on its default grid is off by up to 1.7e-3, which is why that case
has the looser bound.

Each test was run against a deliberate error, applied as a patch to a copy
of the code and reverted afterwards. These are the tests that failed:

==============================================  =====================================================
Deliberate error                                Tests that failed
==============================================  =====================================================
C_d doubled in ``LatchModel::cd``               LinearLatchGrowsWithTimeConstantCOverGm,
                                                LinearLatchDecidesAsItsClosedForm,
                                                TrackVarianceIsGainTimesInputNoise, and two latch fit
                                                and table tests
q off by sqrt(2) in the noise calibration       LinearLatchDecidesAsItsClosedForm,
                                                TrackVarianceIsGainTimesInputNoise,
                                                MonteCarloOfTheLatchEquationsAgreesOnP1, and one
                                                table test
diffusive flux at the decision levels doubled   AbsorbingLevelsKeepTheImageSeries
decision level halved                           LatchHoldsItsClosedFormSwing,
                                                LinearLatchDecidesAsItsClosedForm
common-mode scale dropped from the branch       TrackVarianceIsGainTimesInputNoise,
currents                                        LinearLatchGrowsWithTimeConstantCOverGm,
                                                LinearLatchDecidesAsItsClosedForm,
                                                LatchHoldsItsClosedFormSwing,
                                                MonteCarloOfTheLatchEquationsAgreesOnP1
swapped-clock message reworded                  SwappedClockSenseFailsTheFit
boundary face value no longer clamped           AbsorbedMassIsNeverNegative
cfl up to 1 accepted                            CflAboveHalfIsRefused
==============================================  =====================================================

Without an error the same copy passed all 93 unit tests. The solver's tests
together take about 12 s of CPU on a busy machine.

``latch_fit_test.cpp`` checks that the fit reproduces the synthetic sweep in
``tests/cases/latch/synthetic_sweep.txt`` (written by ``latch_tables
synthetic``) to 0.5 % of the top current and finds its lags of 2 ps and 3 ps
to 0.1 ps, that the deck runs single-threaded and names no OSDI file or kit
folder, and that it refuses a latch with ``ckt`` and ``ckr`` swapped.
``latch_table_test.cpp`` covers lookup at and between the points, the tail
extension, the jitter average, the file round trip and garbled files.

Not modelled
------------

* The offset current and the drain capacitance of the offset mirror in
  ``rx_slicer``: the sweep has the latch and its slave only.
* Mismatch. The model latch is symmetric, so an offset, from the DAC or from
  mismatch, enters the lookup as a shift of vin.
* An input that moves during the edge, other than through the jitter
  average. The table holds the input constant from the start of the edge.
* Memory of the previous decision. The track time constant is below 6 ps at
  every corner, so the track phase settles to within about e^-10 of its
  steady state and the solution starts there.
* The shape of the real clock edges: a crossing away from vdd/2, curved
  edges, and the coupling of the clock into the outputs through the switch
  and pair capacitances.
* The lags are fitted at one slew (15 ps) and one input (2 mV), and used at
  every slew of the table.
* Charge terms from capacitances that change with the clock (dC/dt), and
  noise other than white noise.
* The slave's own resolution. The table gives the state of the master when
  the slave samples it.
