.. ---------------------------------------------------------------------------
.. datasheet.rst  --  S-band integer-N PLL datasheet
.. ---------------------------------------------------------------------------

S-band integer-N PLL, IHP SG13G2
================================

1 Description
-------------

The IP is an integer-N charge-pump PLL for a satellite-link radio. It
multiplies a 50 MHz CMOS reference by 50 to a 2.5 GHz differential local
oscillator, using the 1.2 V core devices of IHP SG13G2 alone. At reset
release a binary search, held in synthesisable SystemVerilog, picks one of
16 capacitor bands of the VCO with the control voltage held at 0.55 V. It
then restarts the feedback dividers on the reference edge where the loop
closes, so that the first phase error is short and the pump stays in
compliance.

Every analog block is a transistor schematic of kit devices. The VCO core
is drawn in Magic and simulated from its extraction. The phase noise is an
estimate from a superposed budget of each block's ``.noise`` spectrum,
because ngspice has no periodic noise analysis.

The signal path is shown below.

.. code-block:: text

    ref_in ─► refbuf ─► pfd ─► cp ─► lpf ─┬─► vctrl ─► vco_core + vco_ind ─► vco_buf ─► lo_p, lo_n
                         ▲                │ vhold (vcal, 0.55 V)                │
                         │                                                      ▼
                         └──── div5 ◄──── div5 ◄──── cml2cmos ◄──── div2 ◄──────┘
                               (fb)         │ div10 (VCO/10, 250 MHz)
                                            ▼
               ref_ck ─────────────► cal_ctrl (SystemVerilog) ─► band[3:0], hold, div_rst

2 Ports
-------

The top level ``pll_core`` (``spice/pll_core.spice``) has the ports below.
The calibration logic ``cal_ctrl`` (``rtl/cal_ctrl.sv``) connects to
``ref_ck``, ``div10``, ``band``, ``hold`` and ``div_rst``, and its outputs
reach the analog blocks through ``sg13g2_buf_2`` cells.

==========  =========  ============================================================
port        direction  description
==========  =========  ============================================================
vdd, vss    supply     1.08 to 1.32 V, one supply, decoupled inside by ``decap``
ref_in      input      50 MHz CMOS reference
ibias       input      20 uA bias current into the IP
vcal        input      0.55 V calibration reference, 200 ohm source at most
rst_n       input      to the logic; calibration starts at its release
lo_p, lo_n  output     2.5 GHz differential LO, 50 fF load each
ref_ck      output     buffered reference for the logic
div10       output     VCO/10 from the first divide-by-5, clocks the band counter
band[3:0]   input      capacitor band; a set bit adds capacitance
hold        input      forces vctrl and the C2 node to vcal, keeps the PFD in reset
div_rst     input      holds both divide-by-5 stages in reset
==========  =========  ============================================================

3 Operating conditions
----------------------

Every figure of this datasheet is taken at one of the four corners below,
where the specification names them. The benches drive ``ref_in`` from
50 ohm with 100 ps edges and ``ibias`` from 20 uA in parallel with 1 Mohm.
The whole-loop bench feeds ``vdd`` through a bond wire of 1 nH in series
with 0.5 ohm, and the block benches feed it from an ideal source.

=======  ===========  ======  =====  ========
corner   transistors  vdd     temp   passives
=======  ===========  ======  =====  ========
tt       typical      1.20 V  27 C   typical
slow     ss           1.08 V  85 C   wcs
cold     ss           1.08 V  -40 C  wcs
fast     ff           1.32 V  -40 C  bcs
=======  ===========  ======  =====  ========

The short benches were also run once at five crossings of these ranges
(fast transistors at 1.08 V and 85 C, at 1.32 V and 85 C, and with wcs
passives at -40 C; slow transistors with bcs passives at -40 C, and at
1.32 V and 85 C). Their table is in the crossings notes.

4 Characteristics
-----------------

The table below holds the figures of the CI run named in section 11. The
source column says where each figure comes from: the extracted layout of
the VCO core, the schematics of the other blocks, or the real-number model
with its parameters from block runs at the same corner. Ranges cover the
corners that the limit names, and the whole-loop figures are taken on the
packaged supply of section 7.

========================  ===========================  ===========================  ==========  ==========================
row                       limit                        figure                       source      bench, corners
========================  ===========================  ===========================  ==========  ==========================
lo_freq_tt                2500 MHz within 0.25 MHz     2499.998 MHz                 schematic   loop_tran, tt
lo_freq                   2500 MHz within 0.25 MHz     2499.981 to 2500.014 MHz     schematic   loop_tran, all four
cal_cycles                80 cycles or fewer           74                           schematic   loop_tran, all four
cal_vctrl                 0.3 to 0.8 V                 0.443 to 0.592 V             schematic   loop_tran, all four
lock_cycles               100 cycles or fewer          40                           schematic   loop_tran, tt
power                     12 mW or less                6.41 mW                      schematic   loop_tran, tt
ref_spur (stretch)        -60 dBc or lower             -82.7 to -71.2 dBc           schematic   loop_tran, all four
band_overlap              2 or more                    2.93 to 3.26                 extracted   vco_bands, all four
band_low                  2.40 GHz or lower            2.214 to 2.231 GHz           extracted   vco_bands, all four
band_high                 2.60 GHz or higher           2.687 to 2.829 GHz           extracted   vco_bands, all four
vco_noise                 -108 dBc/Hz or lower         -113.5 dBc/Hz, Leeson        extracted   vco_noise, slow
vco_noise (stretch)       -112 dBc/Hz or lower         -113.5 dBc/Hz, Leeson        extracted   vco_noise, slow
cp_mismatch               5% or less                   0.052 to 0.078%              schematic   cp_dc, all four
cp_mismatch_mc            5% or less, 30 samples       1.62% worst                  schematic   cp_dc, tt
cp_amp_pm                 45 deg or more               93.3 to 101.5 deg            schematic   cp_stab, all four
model_cal_lock            200 cycles or fewer          135 to 148                   model       model, all four
loop_pm                   50 deg or more               54.8 to 59.9 deg             model       model, all four
model_lock                100 cycles or fewer          51                           model       model, tt
model_agreement_pct       25% or less                  27.5% (open)                 model       model and loop_tran, tt
jitter                    3 ps or less                 0.586 ps, Leeson             model       budget, slow
logic_failures            0                            0                            RTL         logic
logic_reset_unknown       0                            0                            RTL         logic
flow_violations           0                            0                            layout      flow
flow_setup_slow, _fast    0 ns or more                 2.312, 3.240 ns              layout      flow
flow_hold_slow, _fast     0 ns or more                 0.371, 0.095 ns              layout      flow
========================  ===========================  ===========================  ==========  ==========================

A figure marked Leeson is the VCO estimate of section 6, or a budget
built on it. The model's lock figure is the worst of 256 phase cases in
the typical band, and the transistor run is one such case, so the
agreement goal is open (section 10).

The project's own rows are listed below. The pump rows come from
``cp_charge`` through the reference buffer, PFD and pump on their
schematics, ``vco_push`` and ``bank_step`` run on the extracted core, and
the others on schematics.

====================  =====================  ======================  ===============
row                   limit                  figure                  corners
====================  =====================  ======================  ===============
cp_gain_error         10% or less            5.80 to 9.25%           all four
cp_zero_charge        3 fC or less           1.03 to 2.05 fC         all four
cp_gain_error_mc      10% or less            20.9% worst (open)      tt, 30 samples
cp_zero_charge_mc     3 fC or less           5.25 fC worst (open)    tt, 30 samples
spur_packaged         -60 dBc or lower       -82.7 to -71.2 dBc      all four
vco_push_50m          -50 to 50 MHz/V        -295 to -176 (open)     all four
bank_settling         within 7.8 MHz         0.26 to 2.46 MHz        all four
lpf_crossover         4880 to 5940 ohm       4905 to 5891 ohm        all four
bias_supply           100 uA or less         87.9 to 91.4 uA         all four
bias_spread           5% or less             1.95 to 3.81%           all four
====================  =====================  ======================  ===============

5 Calibration and lock
----------------------

At the release of ``rst_n`` the search sets bit 3 of the band, waits one
reference cycle, counts ``div10`` edges over 16 cycles and keeps the bit
when the count is 80 or more. The bits follow from the MSB down, 18 cycles
each. ``div_rst`` then holds both divide-by-5 stages, and on the 74th cycle
``hold`` falls and ``div_rst`` is released on the same reference edge, so the
first feedback edge lands within a nanosecond of a reference edge. The
sequence is listed below.

=================  ==================  =========================================
reference cycle    signal              event
=================  ==================  =========================================
0                  rst_n rises         bit 3 is set, ``hold`` high
1 to 72            band[3:0]           four trials of 18 cycles
73                 div_rst rises       dividers held after the last count
74                 hold, div_rst fall  loop closes, ``done`` rises
=================  ==================  =========================================

The lock figures are listed below. The transistor runs start from 0 V on a
supply ramp and hold reset for 14 reference cycles. The model runs 768
cases at each corner: 16 VCO phases at the divider release times 16 phases
of the count window against ``div10``, on the measured band table and on two
tables moved so that the chosen band sits at each end of its allowed range.
Its lock figure is the worst over the cases of the band that most count
phases choose (the typical band), and the worst over every case is given
beside it.

=========  ============  ============  ==============  ==============  ==============  ==========
corner     calibration   lock after    first error     model lock,     model lock,     model
           (cycles)      calibration   after restart   typical band    every case      phase
                         (cycles)      (ns)            (cycles)        (cycles)        margin
=========  ============  ============  ==============  ==============  ==============  ==========
tt         74            40            0.218           51              61              57.4 deg
slow       74            40            0.543           56              74              58.4 deg
cold       74            51            0.342           45              69              59.9 deg
fast       74            60            0.026           60              62              54.8 deg
=========  ============  ============  ==============  ==============  ==============  ==========

The calibration, lock and first-error columns are transistor figures of
``loop_tran``, and the last three are model figures of ``model``. At
typical the search keeps band 6 or band 5 by the VCO's phase in the
window, and the model keeps band 6 in 173 of its 256 cases on the measured
table. The model's total of calibration and lock is 135 to 148 cycles
against 200. The lock transient at typical is
plotted in ``doc/loop_lock.png``.

6 Phase-noise budget
--------------------

The budget superposes each block's ``.noise`` spectrum, fitted to the
Leeson form and weighted by the loop's transfer functions: the reference
(a -150 dBc/Hz floor), the dividers and the pump by \|H\|², the VCO by
\|1-H\|², and R1 and R2 through the filter. Every figure is an estimate,
because ngspice has no periodic noise analysis. The VCO term takes Q from
the extracted tank and F from ``.noise`` of the extracted pair biased
across it. The contributions at the slow corner, from the budget bench of
the CI run of section 11, are listed below.

===========  ===========  ==========
source       jitter (ps)  share (%)
===========  ===========  ==========
reference    0.252        18.4
divider      0.159        7.4
pump         0.399        46.4
VCO          0.237        16.4
resistors    0.198        11.4
total        0.586        100
===========  ===========  ==========

The shares are each source's integrated phase variance over the total,
from 10 kHz to 10 MHz. The curves are plotted in
``doc/noise_budget.png``.

The VCO alone reaches -113.5 dBc/Hz at 1 MHz. This is the Leeson estimate
of the specification, and it leaves out the noise of the tail current and
its bias, which the core turns into FM through the oscillation amplitude
and the MOS varactors. An estimate outside the project's benches that adds
this path at the core's own sensitivity to tail current finds that the
VCO's noise at 1 MHz at the slow corner then misses -108 dBc/Hz and that
the jitter is several times larger, though still under 3 ps.

A seeded time-domain check of the VCO estimate at the slow corner (``make
noise-check`` on the extracted core of commit d934198, before the varactor
bias filter of section 7) agreed within 1 dB with its white part at 1 MHz
and read 3.6 dB above it at 100 kHz. It tests neither the flicker term nor
noise on the tail current and its bias (noise check notes, section 4).

7 Supply
--------

7.1 Packaged supply
~~~~~~~~~~~~~~~~~~~

The whole-loop bench feeds ``vdd`` through 1 nH in series with 0.5 ohm.
The ``decap`` cell holds 480 pF of NMOS capacitance behind 1.3 ohm of rppd,
which damps the wire's resonance to a Q of about 0.8, beside 100 pF
undamped. The supply impedance that the IP sees peaks at 1.73 to 1.84 ohm
near 250 MHz, against 5.2 ohm for a bare 405 pF, and is 0.61 ohm at the
reference rate, where it is the wire's own (AC runs of the wire and the
cell's schematic at the four corners, integration notes, section 2). The ripple and
spur on the packaged supply, from the CI run of section 11 (schematics
with the extracted VCO core), are listed below.

=======  ===============  ===========  ==========  ===========
corner   vdd ripple (mV)  spur (dBc)   power (mW)  lock after
                                                   calibration
=======  ===============  ===========  ==========  ===========
tt       1.83             -82.7        6.41        40
slow     1.29             -71.2        5.32        40
cold     1.38             -71.8        5.15        51
fast     2.29             -73.3        7.62        60
=======  ===============  ===========  ==========  ===========

The ripple is peak to peak over the last 20 reference cycles, and its
largest tones lie at 250 MHz and 5 GHz, where they make no reference
sideband. The power is taken at the ideal source, wire loss included.

7.2 Supply pushing
~~~~~~~~~~~~~~~~~~

``vco_push`` runs band 6 with vctrl at 0.55 V on the extracted core. DC
pushing moves vdd by 10 mV either way. The core's share is taken with the
four varactor bias nodes held at their operating points, and the ladder's
share is the rest. Pushing at 50 MHz is the in-phase part of the FM that a
10 mV, 50 MHz tone on vdd makes, read from the VCO's period-by-period
frequency. The figures of the CI run of section 11 are listed below.

=======  ========  ========  ========  ============  ==============
corner   DC        ladder    core      50 MHz        core at 50 MHz
         (MHz/V)   (MHz/V)   (MHz/V)   (MHz/V)       (MHz/V)
=======  ========  ========  ========  ============  ==============
tt       -150      -132      -18       -176.2        -182.4
slow     -274      -184.5    -89.5     -177.6        -187.1
cold     -342.5    -196.5    -146      -295.3        -304.5
fast     -157.5    -103      -54.5     -229.7        -232.8
=======  ========  ========  ========  ============  ==============

The ladder and the top varactor section's bias are filtered by RC sections
of 10 to 14 ns that keep vdd as their DC reference, so the ladder passes
less than 10 MHz/V at 50 MHz. The core's own part is larger at 50 MHz than
at DC, because the tail's gate lags vdd above the bias diode's bandwidth,
and the row of -50 to 50 MHz/V at 50 MHz is not met (section 10). To keep
the VCO term within 1 dB of its -113.5 dBc/Hz at 1 MHz at the slow corner,
the supply noise must stay under 5.5 nV/√Hz at 1 MHz, taken with the DC
pushing of 274 MHz/V because pushing at 1 MHz was not measured. The
-113.5 dBc/Hz that this bound protects is the Leeson estimate of section 6
without the tail-current path, so the bound does not keep the VCO's total
noise within 1 dB.

8 Area
------

Only the VCO core and the calibration logic are drawn. Their sizes are
listed below, the core's from the GDS that ``make layout`` writes and the
logic's from the die area of the flow's configuration. The other blocks are
schematics. The decoupling cell is not drawn yet, so its entry is the sum of
its MOS gate and resistor bodies, without wells, contacts or spacing.

==============  ========================  ====================================
block           size                      source
==============  ========================  ====================================
vco_core        226 x 394 um, 88,900 um²  Magic script ``layout/vco_core.tcl``
cal_ctrl        150 x 150 um die          ORFS flow ``flow/run.tcl``
decap           46,250 um² of bodies      schematic ``cells/decap.sch``
==============  ========================  ====================================

The layout of the VCO core is shown in ``doc/vco_core_layout.png``.

9 Plots
-------

Each plot is written by a make target from a bench's own output, and its
title names the run folder that it was drawn from.

=========================  ===============  =================================================
file                       target           content
=========================  ===============  =================================================
doc/vco_bands.png          plot-bands       f against vctrl of all 16 bands at four corners
doc/noise_budget.png       plot-budget      phase noise of each source and the total, slow
doc/cp_charge.png          plot-charge      pump charge per cycle against phase error, tt
doc/loop_lock.png          plot-lock        phase error and per-period vctrl through lock, tt
doc/vco_core_layout.png    layout-png       the drawn VCO core
=========================  ===============  =================================================

10 Open items
-------------

The items below stand in ``signoff/pending``, which CI prints. The three
rows and the agreement goal are run and printed by every CI run. The other
items are the project's own.

==========================  ==============================================================
item                        state
==========================  ==============================================================
cp_gain_error_mc            3.3 to 20.9% over 30 samples at tt, 7 over the 10% limit
cp_zero_charge_mc           0.37 to 5.25 fC in magnitude over 30 samples at tt, 4 over 3 fC
loop_accuracy               the 10 ps and 5 ps whole-loop runs at tt agree on frequency
                            within 0.01 MHz but keep bands 5 and 6 and lock in 56 and 28
                            cycles (integration notes)
crossing_vco_noise          at ff, 1.32 V, -40 C with wcs passives the noise estimate
                            refuses the tank read, 5.2% above the oscillation
model_agreement_pct         27.5% at tt against 25%: the transistor run locked in 40 cycles
                            and the model's worst case of the typical band in 51
vco_push_50m                -176 to -295 MHz/V at 50 MHz against -50 to 50, after three
                            attempts (VCO notes, sections 8.17, 8.18 and 8.21)
model_bench_time            the model bench takes 3.9 to 5.3 minutes a corner in CI
                            against the 4-minute aim, because four or five bands are swept
noise_check_flicker         the noise check tests neither the flicker term of the VCO
                            estimate nor noise on the tail current and its bias
                            (design review DR-31 and DR-38)
relock_preset               the fast relock and the lock detector are not built yet
                            (design review DR-37)
ci_time                     the clean-clone CI of b38cea5 took 118 minutes on this
                            machine against the 60-minute aim, because a loop run costs
                            about 20 s a cycle here (integration notes, section 1.4)
==========================  ==============================================================

Both mismatch rows come from a zero-error charge whose spread over the
samples is 1.4 to 1.6 fC, from the PFD flops and the pump's sources (pump
notes, sections 1.3 and 1.4).

11 Runs
-------

Every figure of sections 4 to 7, unless its text names another run, comes
from one run of ``.ci/run`` on a clean clone of commit 7981eee with an
empty HOME, on this machine's eight cores. It took 55 minutes of wall
time and 291.9 minutes of CPU time (user plus system of every child), and
ended with 280 tests passed and none failed. ``signoff run signoff/pll.toml`` ended ``SIGNOFF OPEN``
with the rows of section 10 open, and its three planted faults (the pump
without its steering servo, the loop filter's R2 drawn ten times long, and
the logic without its divider restart) were each caught in a faults stage
of 9.7 minutes. ``signoff run signoff/vco_core.toml`` ended ``SIGNOFF
PASS``, with zero DRC errors, an LVS match and its planted layout fault
caught. The whole-loop run took 42.4, 41.7, 42.5 and 43.9 minutes at tt, slow, cold and fast,
and the model bench 4.1 to 5.3 minutes a corner beside them, while ``make
crossings`` shared the machine (3.9 to 4.7 minutes in the run of 093a57f). A CI run of
the same circuits at commit 093a57f gave the same figures and failed only
on the filter row's missing supply reason and on the agreement goal, which
commit 7981eee states and lists as open. Later commits change documents and
one Tcl solver shared by the pushing fit. A last clean-clone CI run at
commit aa56a81, alone on the machine, gave the same figures in 51 minutes
(282.8 CPU minutes, loop runs 39.6 to 41.1 minutes, faults stage 9.2
minutes, 280 tests passed). The plots of
section 9, except the layout, are those of the CI run of 7660a16 and were
not redrawn.
