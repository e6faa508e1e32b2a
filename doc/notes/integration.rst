.. ---------------------------------------------------------------------------
.. integration.rst  --  top level, logic, benches and budget notes
.. ---------------------------------------------------------------------------

Integration notes
=================

The top level ``spice/pll_core.spice`` joins the leaf cells as in the block
diagram. The calibration logic runs in Icarus through d_cosim, and its six
outputs reach the analog blocks through ``sg13g2_buf_2`` cells inside
``pll_core``. The figures below come from the schematic netlists.

1 Whole-loop run
----------------

``loop_tran`` starts with every node at 0 V on a 100 ns supply ramp, holds
reset for 20 reference cycles and runs 220 cycles in all.

The CI run of ``signoff run signoff/pll.toml`` on a clean clone of commit
7660a16 (extracted VCO core, the pump of attempt 5 in the pump notes, 10 ps
step limit) gave the whole-loop figures below at every corner.

=====================  ===========  ===========  ===========  ===========
figure                 tt           slow         cold         fast
=====================  ===========  ===========  ===========  ===========
cal_cycles             74           74           74           74
vctrl_v                0.588        0.594        0.649        0.597
first_error_ns         -0.039       0.251        0.287        0.241
lock_cycles            46           47           62           54
fout_mhz               2499.997     2500.020     2500.016     2499.965
spur_dbc               -78.6        -69.3        -70.8        -82.3
wall time (min)        50.3         48.9         50.1         51.0
=====================  ===========  ===========  ===========  ===========

At typical this run kept band 6, where the CI run of ed4bceb and the runs
of the pump of attempt 4b kept band 5 (vctrl 0.435, 56 and 57 cycles). The
bench's ``minutes = 96`` is 1.5 times an estimate of the slowest corner
made before the CI run of ed4bceb (47.5 minutes at typical on a loaded
machine, times the 1.36 of the slowest corner over typical in the CI run of
e354112). The run of 7660a16 took at most 51.0 minutes.

1.1 Integration accuracy
~~~~~~~~~~~~~~~~~~~~~~~~

The trapezoidal rule reads an LC oscillator slow by about (w h)^2 / 12 for a
step h, and gear reads it slower. The VCO alone was run at tt on the merged
extraction (band 8, vctrl at 0.55 V, 80 fF on the buffer outputs, frequency
over 200 periods from the 100th) with the settings below. The errors are
against the 1 ps run. The scratch decks are ``build/la/vcoconv`` of this
session and are not kept.

=============================  ===========  ========  ================  =======
setting                        f (MHz)      error     points in 130 ns  CPU (s)
=============================  ===========  ========  ================  =======
trap, reltol 1e-5, 1 ps        2419.43      0         130072            89
gear, reltol 1e-4, 2 ps        2418.77      -0.03%    65048
trap, reltol 5e-4, 5 ps        2418.34      -0.05%    26020             14.1
trap, reltol 5e-4, 7 ps        2417.24      -0.09%    18592             10.3
trap, reltol 5e-4, 10 ps       2414.93      -0.19%    13021             8.2
gear, reltol 1e-4, 10 ps       2411.13      -0.34%    17704
gear, reltol 1e-4, 25 ps       2409.87      -0.40%    16273             13.4
trap, reltol 5e-4, 20 ps       2404.90      -0.60%    7010              5.2
=============================  ===========  ========  ================  =======

The CPU time of the 1 ps run is band 0's. At band 0 and 0.8 V the 1 ps run
gave 2747.9 MHz, trap at 5 ps 2746.3 MHz and gear at 25 ps 2737.9 MHz
(-0.36%). With trap the step limit alone sets the points, so reltol costs
nothing there. ``vco_bands``, the transient of ``vco_noise`` and the tuning
run of ``budget`` used gear with steps up to 25 ps and now use trap with a
5 ps limit at the same cost. ``loop_tran`` used trap with the 20 ps step of
its print interval, 0.6% slow, which is a fifth of a count of the band
search. It now holds the step to 10 ps.

The whole loop was then run at typical on the same circuits (extracted core,
the pump with its follower, commit ce7c33b) with four settings. The 20 ps
column is the CI run of e354112, the others are hand runs of the deck that
``signoff sim`` composed, measured by the bench's post script. Wall times
were taken with seven other simulations sharing the eight cores.

=====================  =========  =========  ===========  =========
figure                 20 ps      10 ps      gear, 10 ps  5 ps
=====================  =========  =========  ===========  =========
band chosen            not kept   4          5            5
vctrl_v                           0.436      0.618        0.587
first_error_ns                    -0.409     -0.007       -0.152
lock_cycles            55         61         53           49
fout_mhz               2500.016   2500.020   2500.006     2499.992
spur_dbc                          -78.4      -74.3        -84.0
wall time (min)        49.4       47.5       93.6         75.9
=====================  =========  =========  ===========  =========

The band is read from ``vctrl_v`` against a band table of ``signoff sim
signoff/pll.toml vco_bands --corner tt`` taken early in this session. It was
not recorded whether that run saw the first drawing of the core or an early
edit of the redrawn one. The output frequency agrees within 0.03 MHz in every run. Lock does
not agree, for a reason that no integration setting removes. At tt band 5
runs at 2487 MHz at 0.55 V, 13 MHz under 2.5 GHz, so its trial count is
79.6 on average and reads 79 or 80 by the VCO's phase in the window. The
10 ps run read 80 and kept the bit. Both bands lie inside the window that
the search allows (2.5 GHz less one count to 2.5 GHz plus one spacing), and
the loop locks in 49 to 61 cycles from either. The 5 ps and gear runs,
which both chose band 5, differ by 4 cycles. The band of the 20 ps run was
not kept.
``make loop-accuracy`` now sets the 10 ps run of ``make lock`` against the
5 ps run. The item stays in ``signoff/pending`` until the two agree on the
band or the comparison is taken over the count's phase, which is the
model's worst case.

The band table of the CI run of 7669fb5 (``vco_bands`` at tt on the
extracted core, trapezoidal with a 5 ps limit) puts band 5 at 2520.0 MHz and band 6 at 2489.7 MHz at
0.55 V, and each reaches 2.5 GHz at 0.45 and 0.60 V. Read against it, the
runs above chose band 5 (vctrl 0.436) and band 6 (0.587 and 0.618), one
band higher than the earlier table gave, and band 6 is the one whose count
sits near 79.7.

A third attempt ran ``make lock`` and ``make loop-accuracy`` on the circuits
of commit 69289d4 (the pump and PFD of attempt 4b), both started together,
with up to nine other simulations on the eight cores. Their figures are
listed below.

=====================  =========  =========
figure                 10 ps      5 ps
=====================  =========  =========
band chosen            5          6
vctrl_v                0.435      0.569
first_error_ns         -0.445     0.484
lock_cycles            56         28
fout_mhz               2500.007   2499.999
spur_dbc               -80.5      -82.3
power_mw               6.446      6.447
wall time (min)        65.9       123.8
=====================  =========  =========

The frequency agrees within 0.01 MHz and lock differs by 28 cycles, for the
same reason as before. Both runs count the same 74 calibration cycles, and
the 5 ps run again kept bit 1. After three attempts the item stays in
``signoff/pending`` with these figures. CI keeps the 10 ps limit, because
the 5 ps run took 1.9 times as long and the difference is the band that a
count of 79.7 reads, which the model covers over the count's phase.

1.2 Cost per reference cycle
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The whole-loop run costs about 9 CPU seconds a reference cycle at typical
in the slices below, and 13.6 in the CI run of 7660a16 (50 minutes for 220
cycles on a loaded machine). The cost follows the number of MOS devices,
because the 10 ps step limit sets the time points and the PSP evaluation
dominates each point.
Four 12-cycle slices of ``loop_tran`` were run at tt with ``signoff sim``
from copies of the deck in ``/work/runs/runtime/slices`` (``a.sp`` to
``d.sp``), each removing one more group of blocks. The VCO core is the
merged extraction and every other block the schematic. The slices cover
the supply ramp and the first cycles of reset, so the PFD is held. Slices
a, b and c ran side by side, and d beside a and b, with three to five other
simulations on the eight cores. The CPU seconds are ngspice's analysis
time, and the devices are the MOS devices of the blocks removed at each
step (the VCO core also holds 52 MIM capacitors and 22 rppd resistors).

=====  ===============================================  =======  =====  ======  =========
slice  circuit                                          CPU (s)  share  MOS     time points
=====  ===============================================  =======  =====  ======  =========
a      whole loop, logic in d_cosim                     110.6                   24161
b      band, hold and div_rst from sources              95.5     14%    0       24157
c      also ``fb`` and ``div10`` from ideal pulses      51.3     40%    143     24569
d      also without the PFD and pump                    23.3     25%    94      24587
=====  ===============================================  =======  =====  ======  =========

The share of each step is the CPU time that it removed, over slice a. The
dividers (``div2``, ``cml2cmos`` and two ``div5``) take 40%, the PFD and
pump 25% and the co-simulated logic with its bridges 14%. The remaining
21% is the VCO core, its buffer, the reference buffer, bias, hold switches,
filter and the six logic buffers (73 MOS devices). Every slice needed
about 24,000 time points, so each removed MOS device saved about 0.3 CPU
seconds over 12 cycles, whichever block it sat in.

The four loop runs take about 200 core-minutes at 220 cycles (50 minutes
each in the CI run of 7660a16), so on a machine of two cores they alone
take 100 minutes of CI's 120, and the other benches do not fit beside them.
CI on two cores needs the loop's cost per cycle halved, which is about 155
fewer MOS devices at the same step. A divide-by-5 of about 40 devices in
place of 60 (design review DR-36) would remove about 11% of the cost, so
the rest must come from a smaller PFD and pump, a cheaper logic path or
fewer time points per cycle.

1.3 Scheduling of the benches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff run`` makes one job of every bench at every corner and mismatch
sample and runs up to ``-j`` of them at once, by default one for each core
of the machine. Each job takes one core whatever it starts, so a command
bench that runs three simulations still counts as one. The jobs start in
the order of the rows that need them, the locked rows first, which puts
``vco_bands``, ``vco_noise``, ``cp_dc`` and ``cp_stab`` ahead of the four
``loop_tran`` runs and the four corners of ``model`` right after them.
This was read from the scheduler in signoff's own source and agrees with
the CI run of 6844e87, where the model's corners ran beside the four loop
runs at a load of 15.8. With eight cores the loop runs leave four, and the
model's four corners fill them, so the model bench runs one simulation at a
time (model notes, section 2). The planted faults are checked last, side
by side, each in its own copy of the project, and each reruns its row's
benches at every corner. The filter fault therefore costs one model run of
about 3.2 minutes at each corner, beside the pump fault's four
``cp_charge`` runs.

1.4 CI run time
~~~~~~~~~~~~~~~

Four clean-clone runs of ``.ci/run`` with an empty HOME on eight cores gave
the times below. The loop runs hold reset for 14 cycles instead of 20, run
on the packaged supply of section 2, and no longer share their cores with
three model simulations a corner. The second run shared the machine from
its 12th minute to its end with ``make crossings`` (three simulations at
once).

==========================  ==============  ==============  ==============  ==============
figure                      093a57f         7981eee         7671c11         b38cea5
==========================  ==============  ==============  ==============  ==============
wall time (min)             47              55              100             118
CPU time (min)              272.2           291.9           587.0           695.0
loop_tran tt, slow (min)    36.4, 35.5      42.4, 41.7      stopped at 75   93.7, 91.4
loop_tran cold, fast (min)  36.5, 37.5      42.5, 43.9      stopped at 75   94.3, 95.7
faults stage (min)          8.5             9.7             22.3            19.0
model bench (min)           3.9 to 4.7      4.1 to 5.3      7.8 to 9.3      12.4 to 14.1
==========================  ==============  ==============  ==============  ==============

The loop runs set CI's length, and the faults stage follows them. The 272
CPU minutes of the first run would take about 2.3 hours on two cores,
against CI's limit of 120 minutes, so the two-core case still waits for
fewer devices in the dividers and PFD (section 1.2).

The run of 7671c11 changed documents alone against aa56a81, whose run
took 51 minutes. Its model bench figures are the spans of each corner's
file times, since the bench prints no time of its own. After it, the deck
of its typical loop run, cut to 12 cycles, took 245 s of wall time alone
and 230 to 250 s with eight copies at once (scratch folders ``/tmp/speed``,
not kept). That is about 20 s a cycle, against the 9 of slice a in section
1.2, so the machine ran the same work about 2.2 times slower and the load
of the other jobs added little. With the ratio of 1.29 between the CI run
of 7981eee and slice a, a whole 220-cycle run takes about 95 minutes here,
and ``minutes`` of ``loop_tran`` is 140. The run of b38cea5, with that
time-out, was green in 118 minutes with the loop runs at 91.4 to 95.7
minutes, 2 minutes inside CI's 120-minute stop, and gave the figures of
the datasheet. Its model bench ran beside the loop runs, so its spans are
longer than those of 7671c11, where the loop runs had stopped.

2 Supply
--------

``loop_tran`` feeds the IP's ``vdd`` from its ramped ideal source through a
bond wire of 1 nH in series with 0.5 ohm. The ``decap`` cell inside
``pll_core`` holds the ripple. The bench prints ``power_mw`` as the supply
power at the ideal source, wire loss included, and ``vdd_ripple_mv`` as the
peak-to-peak ripple on the IP's ``vdd`` over the last 20 reference cycles.

2.1 Decoupling cell
~~~~~~~~~~~~~~~~~~~

The wire resonates with any plain capacitor on the die. A bare 405 pF
peaks at 250 MHz (the first divide-by-5's rate) with a Q of about 3, and
16 pF at 1.25 GHz with a Q of about 16. ``decap`` therefore holds a large
MOS bank behind a damping resistor near sqrt(L/C), with a smaller bank
straight across the supply for the GHz currents. Its devices are listed
below.

======  ============  ===================================  ========  ==========
device  kit device    size                                 value     area (um²)
======  ============  ===================================  ========  ==========
M1      sg13_lv_nmos  W 100 um, L 2 um, 10 fingers, m 190   480 pF    38,000
R1      rppd          w 50 um, l 1 um, m 5                 1.3 ohm   250
M2      sg13_lv_nmos  W 100 um, L 1 um, 20 fingers, m 80    100 pF    8,000
======  ============  ===================================  ========  ==========

Both banks are NMOS in inversion with the gate on the supply side, at
12.6 fF/um² (AC run of one device at tt). The area is the sum of gate and
resistor bodies, 46,250 um², without wells, contacts or spacing. R1 in
series with M1 was chosen for the lowest peak of the supply impedance over
30 MHz to 5 GHz. That peak falls only as 1/sqrt(C), so a larger M1 buys
little. M2 resonates with the wire near 500 MHz, and R1 damps that
resonance too. The kit's PSP model gives the MOS capacitor no channel
resistance in AC, so the fingers are kept at 1 and 2 um, where the
channel would add about 0.05 ohm.

At 50 MHz the impedance is the wire's own (0.61 ohm), because an on-chip
capacitor would need about 10 nF to shunt it there. The ripple at the
reference rate is therefore set by the IP's own current at that rate, not
by the cell.

2.2 Supply impedance
~~~~~~~~~~~~~~~~~~~~

The magnitude of the impedance seen by the IP, wire and ``decap`` alone
(schematic), is listed below at every corner. It comes from an AC scratch
deck run through ``signoff sim`` in ``/work/runs/supply/zac/out``.

=============  ======  ======  ======  ======
f (MHz)        tt      slow    cold    fast
=============  ======  ======  ======  ======
50             0.61    0.61    0.61    0.61
100            0.91    0.91    0.91    0.92
150            1.33    1.32    1.31    1.34
200            1.67    1.68    1.66    1.66
250            1.78    1.83    1.81    1.72
300            1.72    1.81    1.79    1.63
1250           0.91    0.98    0.97    0.85
2500           0.57    0.60    0.59    0.53
5000           0.31    0.32    0.32    0.29
peak           1.78    1.84    1.81    1.73
peak at (MHz)  251     266     266     237
=============  ======  ======  ======  ======

All values are in ohm. The peak moves by less than 7% over the corners.

2.3 Ripple and spur
~~~~~~~~~~~~~~~~~~~

A 30-cycle slice at tt (band 6 fixed, vctrl started at 0.588 V, dividers
restarted after 15 cycles of hold, schematic with the extracted VCO core,
``/work/runs/supply/slice/tt``) gave 0.028 mV of 50 MHz ripple on ``vdd``
and 0.23 mV at 50 MHz on vctrl over its last 20 cycles, while the loop was
still settling (2501.0 MHz). At the largest pushing of the core (345 MHz/V)
that ripple alone gives a reference spur of about -80 dBc, 20 dB inside the
limit. The largest tones of the ripple (1.87 mV peak to peak) lie at
250 MHz (0.16 mV) and 5 GHz (0.12 mV), where they make no reference
sideband.

``signoff sim signoff/pll.toml loop_tran --corner CORNER`` was run at the
corners below on the packaged supply (schematic, extracted VCO core,
10 ps step limit). Each column names its run folder under
``/work/runs/supply``.

=====================  ===========  ===========  ===========  ===========
figure                 tt           slow         cold         fast
=====================  ===========  ===========  ===========  ===========
run folder             loop_tt      loop_slow    loop_cold    loop_fast
cal_cycles             74           74           74           74
vctrl_v                0.432        0.450        0.645        0.594
lock_cycles            60           69           57           56
fout_mhz               2500.005     2499.944     2500.003     2499.957
spur_dbc               -80.3        -69.6        -73.8        -80.5
vdd_ripple_mv          1.85         1.30         1.33         2.28
power_mw               6.46         5.36         5.19         7.70
wall time (min)        40.0         40.5         41.9         39.4
=====================  ===========  ===========  ===========  ===========

Every loop row is met at every corner on the packaged supply, and the
worst spur is -69.6 dBc at slow. The CI run of 7660a16 on the ideal supply
gave -78.6, -69.3, -70.8 and -82.3 dBc (tt, slow, cold, fast), but it kept
band 6 at tt where this run kept band 5, so the two sets compare only
loosely. A reference run of the same deck at slow with the wire shorted
(``/work/runs/supply/ideal/slow``, schematic, extracted VCO core) gave
-69.3 dBc, so the slow spur is the control path's and the packaged supply
adds nothing measurable to it. That run kept a different band (vctrl
0.594 V, lock in 47 cycles, 2500.020 MHz, 5.37 mW, 36.3 minutes). The
wire lowers the IP's supply by about 2.7 mV and adds its ripple, but the
cause of the other choice was not traced. Both bands lie inside the
search's window. Only slow was run on the ideal supply.

3 Design failures
-----------------

3.1 Whole-loop run past its time-out
    Cause: ngspice lowers trtol from 7 to 1 as soon as an XSPICE device is
    present, and the first deck also held reltol at 1e-4 with gear, so the
    run at typical passed 60 minutes and was stopped. Fix: ``set
    xtrtol=7`` in the deck and trapezoidal integration with reltol 5e-4.
    Over a 400 ns slice the VCO frequency moved by 0.23% against a run with
    reltol 1e-4, and the run at typical took 30 minutes.

3.2 Band of the noise estimate chosen from the unbiased tank
    Cause: with the pair switched off its gate capacitance leaves the tank,
    which then resonates 14 to 26% above the running oscillator, so the
    band nearest 2.5 GHz by resonance was band 15, which runs near 2.2 GHz.
    Fix: the band is searched as the calibration searches it, from the
    oscillation frequency of short transients, and Q and the loss are taken
    from that band's tank.

3.3 Noise factor read from a bias-network plateau
    Cause: the pair's short-circuit noise current has a plateau from 1 to
    10 MHz and a roll-off to its floor near 300 MHz. A fit over 1 kHz to
    100 MHz took the plateau as the white floor and gave F = 24. Fix: the fit
    uses the flicker region (up to 100 kHz) and the band from 0.4 to 1.6
    times f0, where the tank folds the white noise down.

3.4 Reference-buffer edge noise counted twice
    Cause: with both inverters of ``refbuf`` at their switching point, the
    first stage's noise reached the output through the second stage's gain
    and gave 33 mV rms, or 2.5 ps an edge. Fix: each stage's input is held
    at its own switching point, and the stage jitters add in quadrature.

3.5 Integrated noise taken as a power
    Cause: ngspice 45 reports ``onoise_total`` as an rms voltage, and the
    first budget deck took its square root. Fix: the value is used as it
    comes.

3.6 d_cosim vector order
    Cause: d_cosim maps the first node of a vector to its most significant
    bit, so a deck that listed the logic inputs LSB first fed ``rst_n`` to
    the reference clock pin. Fix: the vectors are written MSB first, as the
    comment in ``loop_tran`` says.

3.7 Loop not settled at fast
    Cause: in the CI run at fast the phase error after the divider restart
    swings from -0.84 ns to +0.23 ns and back over about 200 reference
    cycles and is still 0.17 ns at the end, so the LO reads 2500.416 MHz,
    outside its 0.25 MHz window. The per-period mean of vctrl jumps by 4 mV
    within four cycles where the error changes sign, which points at the
    charge that the pump delivers on the short pulses near lock rather than
    at the linear loop. A run of the reference buffer, PFD and pump at
    fast confirmed it: with ``dummy`` floating, short pulses delivered 30
    to 51% of their charge. Fix: a follower and a 5 pF reservoir hold
    ``dummy`` at ``out`` (pump notes). Hand runs of ``signoff sim
    signoff/pll.toml loop_tran --corner tt`` and ``--corner fast`` on the
    new pump, with the VCO schematic, gave 2500.005 and 2499.95 MHz and
    locked in 54 and 59 cycles.

3.8 Whole-loop time-out
    Cause: the pump's follower adds devices, and the same hand runs took
    36.4 and 36.6 minutes with eight other simulations on the machine. The
    clean-clone ``.ci/run`` of commit e354112, on the extracted core and
    with the crossings run sharing the machine, took 45.1 to 49.4 minutes a
    corner against the 44-minute time-out of the first loop. Fix: the
    bench's ``minutes`` was set to 74, 1.5 times the slowest of those
    corners, and the 10 ps step later raised it to 96 (section 1).

3.9 Tight trapezoidal run stopped
    Cause: the first 5 ps reference run also set reltol to 1e-4 and stopped
    at 1.485 us with "timestep too small" on the branch of the vss source,
    during the band search. The cause was not traced further. Fix: the
    reference keeps reltol 5e-4 and tightens only the step limit, which sets
    the VCO's accuracy (section 1.1).

3.10 Impedance figures missing from the scratch deck
    Cause: the first AC deck for section 2.2 named its measurements after
    their frequency (``z_1.25e9``), and ngspice printed nothing for the
    names holding a second dot, without an error. Fix: the measurements
    are named by whole MHz (``z1250m``).

3.11 Filter row without a supply
    Cause: ``lpf_crossover`` first ran in the CI of 093a57f, where signoff
    stopped it because ``lpf_ac`` never uses ``{vdd}``, which the corners
    set. Fix: the row's reason states that the filter is passive and its
    corners set R, C and temperature.

3.12 Agreement goal missed after the reset cut
    Cause: with reset held 14 cycles on the packaged supply, the typical
    run locked in 40 cycles, and the model's worst case of the typical band
    is 51, so ``model_agreement_pct`` read 27.5% (CI of 093a57f). The run at
    20 cycles of reset on an ideal supply gave 46 against 49. Fix: none yet.
    The goal stands in ``signoff/pending`` with these figures.

3.13 CPU time read in a subshell
    Cause: the first ``.ci/run`` read ``times`` through a process
    substitution, whose subshell counts only its own children, and printed
    zero. Fix: ``times`` writes to a file in the script's own shell, and
    the figure is read from there.

3.14 Whole-loop time-out on a slower machine
    Cause: the clean-clone ``.ci/run`` of 7671c11, a change of documents
    alone, stopped all four loop runs at their 75-minute time-out, and its
    faults stage took 22.3 minutes against 8.5 to 9.7 for the same circuits
    before. A cut of the same deck ran about 2.2 times slower than slice a
    (section 1.4). Every other row gave the figures of the earlier runs,
    and ``signoff run signoff/vco_core.toml`` ended SIGNOFF PASS. Fix: the
    time-out was set from the measured cost (140 minutes). CI then misses
    its 60-minute aim on this machine, which stands in ``signoff/pending``
    until the loop's cost per cycle falls (section 1.2).
