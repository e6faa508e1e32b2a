.. ---------------------------------------------------------------------------
.. model.rst  --  real-number model of the loop and its block runs
.. ---------------------------------------------------------------------------

Loop model notes
================

The loop model is real-number SystemVerilog in ``model/`` that runs in
Icarus (``iverilog -g2012``). It holds the reference, the three-state PFD
with its reset pulse, the pump, the third-order filter, the hold switches,
the VCO with its dividers and ``rtl/cal_ctrl.sv`` itself as the calibration.
The command bench ``model`` (``benches/model.tcl``) simulates the blocks at
its corner through the configuration's netlists, writes their figures as the
model's parameters and runs the model over a grid of starting phases. Every
figure below is a model figure, with parameters from block runs of the
extracted VCO core and of the schematic pump, filter, hold switches, PFD and
dividers.

1 Design
--------

1.1 VCO and dividers (vco_div_rnm)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The VCO frequency is read from a band table, linear in vctrl between the
band's points and held beyond its ends. A phase accumulator counts VCO
cycles. When the band or vctrl changes, the phase so far is settled at the
old frequency and the new one applies from then on, so no phase is lost.
Only every second VCO edge is scheduled, because ``div2`` is never reset and
its output clocks the first ``div5``. Each ``div5`` is cleared by
``div_rst`` at once and released on a clock edge. Its output rises on the
5th clock edge after the release and on every 5th after that, high for one
clock period, as in the divider notes. The module is shared with the logic
bench, and its ports and parameters are listed below.

==============  =========  ===================================================
name            kind       use
==============  =========  ===================================================
band[3:0]       input      band code, unknown bits read as band 0
vctrl_bits      input      ``$realtobits`` of vctrl in volts, unknown reads 0 V
div_rst         input      holds both divide-by-5 stages
div10           output     VCO/10, clocks the calibration counter
fb              output     VCO/50, to the PFD
TABLE           parameter  band table, lines ``band vctrl_V freq_Hz``
PHASE0          parameter  VCO phase at time 0 in cycles (0 to 1)
==============  =========  ===================================================

A table line that is not three numbers, a band code outside 0 to 15 or a
vctrl that does not ascend stops the simulation with ``$fatal``, and so
does a band without points when it is selected. A band of one point runs at
that frequency for every vctrl, which serves the bands that the search only
tries at vcal.

1.2 Loop (pll_rnm)
~~~~~~~~~~~~~~~~~~

The reference rises at 105 ns and every 20 ns after that, and ``rst_n``
rises after 20 reference cycles, as in ``loop_tran``. The outputs of
``cal_ctrl`` reach the VCO, PFD and hold after the logic delay. The first
``div5`` samples ``div_rst`` on its own clock, which lags the VCO by the
latency of ``div2`` and ``cml2cmos``, while the model's divider samples it
on the VCO edge. The logic therefore runs on a copy of the reference that
leads by that clock latency, and every output but ``div_rst`` is delayed by
it again. The feedback reaches the PFD after the latency of the whole
divider chain.

The PFD sets ``up`` on a reference edge and ``dn`` on a feedback edge. When
both are set, both clear after the reset pulse. While ``hold`` is high the
PFD stays cleared and vctrl, ``vc2`` and ``vcp`` are held at vcal.

The pump drives the up current while ``up`` is set and sinks the down
current while ``dn`` is set, each read from the DC table at the voltage of
``vcp`` and held beyond the table's ends. When a reset pulse ends, the pump
adds the charge per cycle that it delivers at zero phase error, less the
charge of the two currents during the overlap, which the model already
counts. At zero error the model therefore delivers exactly the measured
charge.

The filter is C1 at ``vcp``, R1 in series with C2 to ground, and R2 into C3
plus the VCO's control input. With the node voltages x = (vcp, vc2, vctrl)
it is C dx/dt = -G x + (1, 0, 0) i. The network has no DC path, so one pole
is at zero with the mode (1, 1, 1), and the other two are real and negative.
The model finds the modes once in closed form and advances them exactly
under a constant current over each step. A step ends every 1 ns and at each
PFD event. After each step the VCO is given the mean vctrl of the next 1 ns
at the present current, and the mean of vctrl over each reference period is
integrated exactly for the lock rule.

For each case the model prints the calibrated band and the cycle count when
``hold`` falls, and after that every reference and feedback edge at the PFD
and the mean of vctrl over each reference period.

1.3 Cases
~~~~~~~~~

``model/pll_cases.sv`` runs 16 x 16 loops side by side. Case 16 w + p
delays the reference by w sixteenths of one ``div10`` period of band 0 at
vcal, the band in which the VCO runs through reset, so the count windows of
the search move over one ``div10`` period. It starts the VCO at p/16 of a
cycle, so the VCO phase at the divider release moves over one cycle.

The bench runs the grid one window phase at a time, 16 cases to a vvp run,
because vvp's time per case grows with the cases in a run. With the model
of commit 3ed9778 at typical a case took 0.11 s alone, 0.125 s in a run of
16 and 0.25 s in the run of 256 that the bench made before.

The bench runs the grid on three tables. The first is the measured one. In
the second, every frequency is moved so that band b, the highest code at or
above 2.5 GHz at 0.55 V, runs 1.5/16 of a count above 2.5 GHz less one count
(31.25 MHz). It reads 80 in one or two of the 16 window phases, which then
keep it at the low end of its window. In the third, band b + 1 runs 1.5/16
of a count below 2.5 GHz. It reads 79 in one or two window phases, which
then keep band b at one spacing above that. The bench fails if a moved table
keeps band b in no case.

2 Parameters
------------

Every parameter comes from a run at the bench's corner. The decks are in
``benches/model/``, each composed under the corner's header and netlist, and
they run one thread each and one at a time. ``signoff`` gives every bench
run one core and runs the model's four corners beside the four loop runs,
so the bench starts no second simulation in CI. ``MODEL_JOBS=2`` or ``3``
runs more at once by hand. The runs are listed below.

============  ===========================================================
deck          measures
============  ===========================================================
vco_band      one band, vctrl held at 0.30 V for 120 ns, then 50 mV steps
              every 14 ns to 0.80 V. The frequency is read over seven
              periods in the last 4 ns of each step, and the control input
              as the charge of each step over its size.
vco_point     one band at vcal alone, vctrl held 50 mV below it for 60 ns
              and then stepped to it as in ``vco_band``, read over seven
              periods in the last 4 ns of the 14 ns step
pump_dc       up and down currents from 0.1 V to 0.1 V under vdd, with the
              switches held by a stand-in as in ``cp_dc``
pump_zero     the circuit of ``cp_charge`` with the feedback edges on the
              reference edges at the PFD, at 0.3, 0.55 and 0.8 V. It gives
              the charge per cycle and the overlap of ``up`` and ``dn`` at
              half supply, which is the reset pulse.
filter_ac     admittances of the three filter nodes at 1 MHz, with the idle
              pump on ``vcp`` and the open hold switches on ``vc2`` and
              ``vctrl``, all at 0.55 V. R1 and R2 are -1/Re Y from ``vcp``
              to ``vc2`` and ``vctrl``, each capacitance is Im Y of its node
              over w.
div_latency   the chain of ``div_range`` at 2.5 GHz, released through the
              ``sg13g2_buf_2`` that ``pll_core`` puts on ``div_rst``. It
              gives the latency from the LO crossing to ``fb``, the clock
              latency to the first ``div5`` and the buffer's delay.
============  ===========================================================

The logic delay is the buffer's delay plus 85 ps, which is the ADC bridge
(10 ps), ``d_cosim`` (50 ps) and half the DAC bridge's 50 ps edge of
``loop_tran``. The control input of the model is that of band b at the vctrl
where it runs at 2.5 GHz. The values at each corner are listed below, from
the runs of section 4.

========================  ======  ======  ======  ======
parameter                 tt      slow    cold    fast
========================  ======  ======  ======  ======
R1 (kohm)                 5.583   6.204   6.081   4.982
R2 (kohm)                 0.998   1.104   1.086   0.895
C1 (pF)                   0.742   0.821   0.820   0.673
C2 (pF)                   85.15   93.67   93.62   76.63
C3 (pF)                   1.609   1.765   1.764   1.453
control input (pF)        2.575   2.100   1.851   2.964
reset pulse (ps)          239.8   376.9   376.9   162.9
zero-error charge (fC)    -0.44   -2.58   -1.44   0.49
chain latency (ps)        593.0   898.4   898.7   420.1
clock latency (ps)        260.1   360.4   349.7   200.8
logic delay (ps)          151.3   181.3   182.6   132.3
========================  ======  ======  ======  ======

C1 and C3 include the pump's output and the hold switches, which is why they
exceed the drawn 0.6 and 1.5 pF. The zero-error charge is given at 0.55 V.

A vctrl step settles to 95% in 12 ns at slow, with a tail of about 10 ns.
This was found in a hand run of the step deck with 40 ns steps, reading the
frequency every 5 ns. The frequency and the step charge are therefore read
14 ns after each step, and the charge counts about 97% of the settled
control capacitance. At typical the tables read about 1 MHz above those of
``vco_bands``, whose 8 ns steps end earlier in the settling.

The search reads a band only at vcal, where ``hold`` keeps vctrl, and the
loop runs only in the band that the search keeps, so the bench simulates
no other band. Bands 0 (in which the VCO runs through reset) and 8 (the
first trial) get a point run. With 1/f^2 taken as linear in the code,
they give a first guess of band b, and the guess and its two neighbours are
swept. Then each round repeats the search of ``cal_ctrl`` on the points
known so far. The exact search (keep a bit at or above 2.5 GHz) gives band
b, whose sweep and that of b + 1 set the shifts of the two moved tables.
On each of the three tables every path of the search is then followed. A
count is the floor or the ceiling of f / 31.25 MHz, so both branches are
followed where a band lies less than one count below 2.5 GHz, a range
widened by 0.1 MHz at each end. A
trial band without a point gets a point run and a band that a path keeps
without a sweep gets a sweep, and the rounds end when neither is left. The
table holds each swept band's curve and each other band's point. A case
that keeps a band without a sweep stops the bench, and so does a window
phase that printed fewer than its 16 cases. The bench prints the number of
sweeps and point runs as ``vco_sweeps`` and ``vco_points``.

The sweeps, point runs, ``div_latency`` and ``pump_zero`` use KLU. The
sweep of band 5 at typical took 25.3 s with it against 29.3 s without, and
``div_latency`` 13.2 s against 15 s, with every printed value the same.

The bench checks what it reads. Each swept band must run from 0.30 to
0.80 V and rise with vctrl. The conductances seen from
``vc2`` and ``vctrl`` must agree within 1% with the resistors read from
``vcp``, and every capacitance must be positive. Both pump currents must be
positive over 0.3 to 0.8 V.

3 Figures
---------

Lock is counted by the rule of the whole-loop run. It is the first
reference cycle after calibration from which every feedback edge lies
within 100 ps of its reference edge and every period mean of vctrl lies
within 5 mV of the mean of the last five. Cycles are counted from 1 at the
first reference edge after ``hold`` falls, and the run ends 220 reference
cycles after time 0, as ``loop_tran`` does. A case still out of lock at the
end leaves the lock figures unprinted, and the bench exits non-zero.

The phase margin is that of Icp Z(f) Kvco / (N j 2 pi f) exp(-j pi f Tref),
which holds the half-period sampling delay of the PFD. Z is the
transimpedance of the filter elements with the control input added to C3.
It is taken for each band that a case of the measured table calibrates to,
with Kvco the steepest local slope of that band over 0.3 to 0.8 V, and Icp
(the mean of the up and down currents) and the control input both at the
vctrl where the band runs at 2.5 GHz. The smallest margin is printed.

The bench prints the figures below.

=====================  ======  ==========================================================
figure                 unit    meaning
=====================  ======  ==========================================================
cal_lock_cycles        cycles  worst calibration plus lock over every case (model_cal_lock)
lock_cycles            cycles  worst lock of the typical band's cases (model_lock)
lock_band              code    typical band, the one most cases of the measured table keep
lock_band_cases                number of those cases, of 256
lock_cycles_worst      cycles  worst lock over every case
pm_deg                 deg     least margin over the calibrated bands (loop_pm)
lock_cycles_nominal    cycles  worst lock on the measured table
lock_cycles_low_end    cycles  worst lock of the cases that keep band b at the low end
lock_cycles_high_end   cycles  worst lock of the cases that keep band b at the high end
end_low_mhz            MHz     f(0.55 V) of band b less 2.5 GHz at the low end
end_high_mhz           MHz     the same at the high end
band                   code    band b
band_first, band_last  code    calibrated bands of the measured table
vctrl_low_v, _high_v   V       range of the final vctrl over every case
first_error_min_ns     ns      range of the first phase error after the release
crossover_mhz          MHz     crossover of the band with the least margin
kvco_max_mhz_v         MHz/V   its steepest local Kvco
icp_ua, cin_pf                 its pump current and control input
vco_sweeps                     bands swept from 0.30 to 0.80 V
vco_points                     bands run at vcal alone
=====================  ======  ==========================================================

4 Results
---------

The results below come from ``MODEL_JOBS=2 signoff sim signoff/pll.toml
model --corner C --out build/model/C`` for each corner, on the circuits of
commit d934198. The parameters come from the extracted VCO core and the
schematic pump, filter, hold switches, PFD and dividers. Each run simulated
768 cases.

========================  =======  =======  =======  =======  =======
figure                    limit    tt       slow     cold     fast
========================  =======  =======  =======  =======  =======
model_cal_lock (cycles)   200      134      147      142      135
model_lock (cycles)       100      60       73       68       61
loop_pm (deg)             50       57.1     58.3     59.3     54.7
lock, measured table               58       67       66       59
lock, low end                      59       70       68       59
lock, high end                     60       73       68       60
window end, low (MHz)              -28.3    -28.3    -28.3    -28.3
window end, high (MHz)             27.4     31.4     28.1     25.4
band b                             5        6        7        4
calibrated bands                   5, 6     6, 7     7, 8     4, 5
final vctrl (V)                    0.417    0.419    0.440    0.421
                                   to       to       to       to
                                   0.673    0.663    0.681    0.723
first error (ns)                   -0.52    -0.23    -0.18    -0.63
                                   to 0.70  to 0.81  to 0.94  to 0.42
crossover (MHz)                    1.29     1.39     1.36     1.18
steepest Kvco (MHz/V)              260.0    259.6    259.2    253.0
Icp (uA)                           295.2    288.9    285.7    300.4
wall time (min)                    7.7      8.4      8.5      8.6
========================  =======  =======  =======  =======  =======

Every row is met at every corner. The worst lock is always a case at one
end of the search's window, where vctrl must travel furthest from vcal.
The model_lock row of this table is the worst over every case, as the bench
took it before section 6.8. With the typical band the CI run of commit
7660a16 gave 49, 52, 48 and 60 cycles at tt, slow, cold and fast (bands 6,
7, 7 and 5), and worst cases of 61, 73, 68 and 61 cycles. The
wall times were taken with two runs at once on a machine that ran three to
eight other simulations.

The whole-loop runs of ``loop_tran`` on the same circuits (transistors,
extracted core) are set against the model's cases of the same band and
first phase error below. The transistor figures come from ``signoff sim
signoff/pll.toml loop_tran --corner C`` runs made at the same time from the
same netlists.

======  ============  ============  ==============  ===========  ============
corner  band          transistors,  transistors,    model, same  model,
        (from vctrl)  lock          first error     band, lock   final vctrl
======  ============  ============  ==============  ===========  ============
tt      5             56            -0.445 ns       53 to 54     0.446 V
slow    7             47            0.251 ns        50 to 51     0.597 V
cold    8             62            0.285 ns        64 to 65     0.657 V
fast    5             54            0.241 ns        52           0.610 V
======  ============  ============  ==============  ===========  ============

The transistors settled at 0.435, 0.594, 0.649 and 0.597 V. At typical the
worst case of the model (60 cycles) lies 7.1% above the transistors'
56 cycles, inside the 25% of the agreement goal. The model was not fitted
to that figure.

The first attempt sampled ``div_rst`` on the VCO edge without the clock
latency and took a logic delay of 50 ps plus the buffer. It gave 61, 73 (a
rerun after the band fix of section 6.2), 70 and 61 cycles of worst lock
and 57.1, 58.3, 59.3 and 54.7 deg at tt, slow, cold and fast. Its first
errors at typical ran from -0.28 to 0.93 ns and did not reach the
transistors' -0.445 ns, which led to the change.

4.1 Reduced runs
~~~~~~~~~~~~~~~~

The bench of commit 3ed9778 swept all 16 bands and ran each table's 256
cases in one vvp run, three runs at once. The present bench sweeps three
bands and points three more at each of the two corners run, and runs one
simulation at a time. Both were run with ``signoff sim signoff/pll.toml
model --corner C --out /work/runs/runtime/NAME`` on the same netlists
(extracted VCO core, schematic pump, filter, hold switches, PFD and
dividers), the earlier one from an export of 3ed9778. The times are listed
below, CPU being user plus system time of the whole command. The runs
shared the eight cores with two to six other simulations.

=====================  ==========  ==========  ===========  ==========
run                    tt before   tt after    slow before  slow after
=====================  ==========  ==========  ===========  ==========
folder                 base_tt     final_tt    base_slow    final_slow
runs at once           3           1           3            1
wall time (s)          250         193         263          189
CPU time (s)           699         191         747          187
bands swept            16          3           16           3
bands at vcal alone    0           3           0            3
=====================  ==========  ==========  ===========  ==========

At typical the present run spent 20 s on the three point runs (bands 0, 8
and 7), 70 s on the three sweeps (bands 4 to 6), 25 s on the pump, filter
and divider runs and 75 s on the 48 vvp runs with their compilation. Before,
the 16 sweeps took about 430 CPU seconds and the three vvp runs 64 s each.
The printed figures at typical are the same as before except those below,
which moved with the point runs, the window step that band 0 sets and the
shorter ``pump_zero`` runs (pump notes).

=====================  ==========  =========
figure                 before      after
=====================  ==========  =========
lock_band_cases        182         180
worst_case             678         650
lock_cycles_low_end    59          60
first_error_min_ns     -0.522      -0.507
first_error_max_ns     0.698       0.713
vctrl_low_v            0.41758     0.41753
vctrl_high_v           0.67338     0.67339
zero_charge_fc         0.813       0.836
reset_ps               249.71      249.75
=====================  ==========  =========

At slow every row figure is the same as before, and the figures that moved
are ``worst_case`` (618 to 588), ``first_error_min_ns`` (-0.231 to
-0.243), ``first_error_max_ns`` (0.806 to 0.793), the final vctrl range
(0.4187 to 0.6625 V before, 0.4187 to 0.6624 V after) and
``zero_charge_fc`` (-1.759 to -1.753). The bench swept bands 5 to 7 and
pointed bands 0, 4 and 8 there.

The fast corner was run once with the reduced bench (``final_fast``, with
one or two other simulations on the machine) and took 313 s of wall time
and 309 s of CPU, over the 4 minutes. Band 6 runs 26.2 MHz below band 5
there, less than the 28.4 MHz (one count less 1.5/16 of a count, plus the
0.1 MHz guard) that keeps band b + 2 out of the high-end table. On the
low-end table band 3 lies 0.95 MHz under 2.5 GHz, so band 2 is kept where
band 3 reads 79. The bench therefore swept bands 2 to 6 and pointed bands
0, 2, 6, 7 and 8. Band 6 was
kept by 18 cases of the high-end table, one of which is the worst case (61
cycles), and band 2 by none. The vvp runs took 104 s there against 75 s at
typical. The row figures were those of the earlier runs: 135 and 61 cycles
(60 for the typical band 5) and 54.74 deg. Cold was not run with the
reduced bench.

5 Planted fault
---------------

``tests/faults/lpf_r2_length.patch`` draws R2 of the loop filter 74.5 um
long instead of 7.45 um, so it is about 10 kohm. The pole of R2 with C3 and
the control input falls from about 38 MHz to about 4 MHz, near the 1.3 MHz
crossover. It was applied to a copy of the project (``cp -a``, ``patch
-p1``, ``make netlist``, which rebuilt only ``lpf``), and the bench was run
there with ``MODEL_JOBS=2 signoff sim signoff/pll.toml model --corner tt``.
The figures are listed below.

================  =====  ========  ============
figure            limit  design    fault
================  =====  ========  ============
loop_pm (deg)     50     57.1      43.8
model_lock        100    60        57
model_cal_lock    200    134       131
R2 (kohm)                0.998     9.662
================  =====  ========  ============

``loop_pm`` misses its limit by 6.2 deg, so the row catches the fault. The
crossover moved from 1.29 to 1.21 MHz. Lock became shorter (57 cycles
against 60), so ``model_lock`` alone would not catch this slip. The entry for the
configuration is ``[[fault]]`` with name ``lpf_r2_length``, this patch,
``build = "make netlist"`` and ``fails = "spec:loop_pm"``. Only the typical
corner was simulated with the fault. The margin of each other corner,
recomputed from that corner's printed parameters with R2 scaled by the same
9.68, falls to 44.5 deg at slow, 46.3 deg at cold and 42.5 deg at fast.

The fault was applied again to a copy of the tree for the reduced bench
(``cp -a``, ``patch -p1``, ``make netlist``), and ``signoff sim
signoff/pll.toml model --corner tt --out /work/runs/runtime/fault_tt`` was
run there. ``loop_pm`` read 43.77 deg against 57.11 deg without the fault,
R2 9.662 kohm, crossover 1.209 MHz, ``model_lock`` 44 and
``model_cal_lock`` 131 cycles, and the command exited non-zero with the row
missed. The run took 195 s of wall time and 193 s of CPU, with the two
corner runs of section 4.1 beside it. The other corners were not run with
the fault.

6 Design failures
-----------------

6.1 VCO edges rescheduled by fork
    Cause: the first VCO moved its pending edge on every change of vctrl
    with ``fork``, ``join_any`` and ``disable fork``. 200 ns of one VCO
    took 65 s in vvp, most of it system time. Fix: the pending edge stays,
    and the phase is carried across it, so no phase is lost and one edge
    moves by at most the step over a period.

6.2 Band without its 0.30 V point
    Cause: the first slow run read eight periods in the last 4 ns of each
    step. At 2.25 GHz, band 14 needs 3.6 ns for them, and with the wait for
    the first crossing they did not fit before the end of the 0.30 V hold,
    so the bench stopped on a band that was not swept from 0.30 V. Fix:
    seven periods.

6.3 AC drive that stayed at zero
    Cause: ``alter @vcp[acmag] = 1`` left the AC source at zero without a
    message, and every admittance of a hand run read 0. Fix: ``alter vcp ac
    = 1``. The bench also fails where a filter resistor does not conduct.

6.4 Simulator message in the case records
    Cause: ``$finish`` printed its own line among the records, which the
    case reader refuses. Fix: ``$finish(0)``.

6.5 Error pattern that could not match
    Cause: the pattern that finds an error in a run's log used ``\b``,
    which is a backspace in Tcl, so an ``Error:`` line passed. A test of a
    log with such a line found it. Fix: ``\y``.

6.6 Edge 10 fs late
    Cause: an edge fired only within 1e-9 cycles of its phase, below the
    1 fs time step, so many edges waited a further 10 fs. The known-answer
    test of the divider read a period 10 fs long. Fix: 1e-5 cycles and a
    1 fs least wait.

6.7 Release sampled on the VCO edge
    Cause: the first attempt released the dividers at the VCO edge, 260 ps
    (tt) to 360 ps (slow) before the first ``div5`` sees that edge, so its
    first errors at typical missed the transistors' -0.445 ns. Fix: the
    clock latency of section 1.2, measured by ``div_latency``.

6.8 Agreement taken against the other band
    Cause: ``lock_cycles`` was the worst over all 768 cases. At typical
    band 6 counts about 79.7 in the window, so 182 of the 256 cases of the
    measured table keep band 6 and lock in 37 to 49 cycles, and 74 keep
    band 5 and lock in 54 to 59. The cases at the ends of the window lock
    in up to 61. In the CI run of commit 7669fb5 the transistors took band
    6 and locked in 46 cycles, and the agreement goal read 32.6% against
    the worst case of 61, which belongs to band 5. Fix: ``lock_cycles`` is
    the worst over the cases of the band that most cases keep, as the
    plan's lock figure is the worst over the VCO's starting phases at the
    release. The worst over every case is printed as ``lock_cycles_worst``
    and still bounds ``cal_lock_cycles``.

6.9 Point runs read above the sweeps
    Cause: the first point run held vctrl at vcal from the start and read
    the frequency after 60 ns. At typical it read 1.9 MHz above the sweep
    of ``vco_band`` at 0.55 V (1.4 MHz for band 0, 1.1 MHz after 120 ns),
    because the sweep reads each step 14 ns after it, in the varactor's
    bias tail. On the high-end table band 7 then came 0.1 MHz inside one
    count below 2.5 GHz, so the bench swept it as well, and the run took
    295 s at one run at a time. Fix: the point run holds vctrl 50 mV below
    vcal for 60 ns and reads the last step as the sweep does. It reads 1.1
    MHz above the sweep at 74 ns, and band 7 is no longer swept.

6.10 Cases of a table in one vvp run
    Cause: vvp's time per case grew from 0.11 s alone to 0.25 s in the run
    of 256 cases, and the three tables took 64 s each. Fix: one window
    phase, 16 cases, to a run.

6.11 Calls in the model's inner loops
    Cause: vvp runs every function and task call as a new thread, and each
    filter step made five calls (the node voltage, the step, the mean ahead
    with its own step and copies of the modes) while every divider edge
    called the count. Fix: ``evolve`` takes a commit flag and returns the
    mean ahead without touching the modes, the node voltage and the count
    are written out in place, and ``$realtime`` is read once a block. A
    16-case run took 1.5 s against 2.2 s, with the same records to the
    last digit.

7 Open points
-------------

- The bank is switched at once. The settling of a newly set bit (2.8 MHz
  over the count window at cold, design review DR-22) is not modelled.
- The pump delivers its current times the pulse width plus the zero-error
  charge. The gain error of ``cp_charge`` (up to 10% at some corners) is
  not modelled.
- The control input is one capacitance, that of band b near 2.5 GHz. It
  runs from about 1.5 to 2.8 pF over 0.3 to 0.8 V.
- The VCO follows vctrl at once. The varactor bias tail of about 10 ns
  after a vctrl step is not modelled.
- The hold switches are ideal, so every filter node starts at exactly vcal.
- The divider latency is taken with the 600 ohm stand-in of ``div_range``,
  not with ``vco_buf``.
- The bench takes about 3.2 minutes at tt and slow but 5.2 minutes at
  fast, where five bands are swept (section 4.1). A band that a case can
  keep only through a count read in less than one window phase (band 2 at
  fast) could be swept only when a case keeps it, at the cost of running
  its table again. A point run is also wasted when its band is swept
  later (bands 2 and 6 at fast). Cold was not run.
