.. ---------------------------------------------------------------------------
.. noise_check.rst  --  VCO noise estimate against a noise transient
.. ---------------------------------------------------------------------------

VCO noise check
===============

The budget's VCO term is a Leeson estimate built from small-signal runs of
the drawn core. This check drives the same oscillating VCO with a seeded
noise current in a transient and reads the phase noise from its zero
crossings. Every figure below comes from the slow corner (ss, 1.08 V, 85 C)
with the VCO core simulated from its merged extraction, the lumped inductor
and the schematic buffer. The circuits are those of commit d934198.

1 Method
--------

``make noise-check`` adds a command bench ``noise_check`` to a copy of
``signoff/pll.toml`` under ``build/noise_check`` and runs it with ``signoff
sim ... --corner slow --samples 0``. The bench first calls ``vco::estimate``
exactly as the budget does. It then runs ``benches/noise_check/noise_tran.sp``,
which is the amp_tran circuit in the band that the search picked, with a
Gaussian current from ``trrandom`` across ``outp`` and ``outn``.

The current is white with the density that the estimate assumes across the
tank, F 4kT/Rp. This is the tank loss plus the core's white noise at f0
from pair_noise (``.noise``). A new value is drawn every 100 ps, which
passes 0.81 of the low-frequency density at f0 (sinc squared), and sigma is
set so that the density at f0 is the intended one. The draw is seeded in
the deck with ``setseed``, because the header's ``.option seed`` comes first
and cannot be overridden by a later one.

The transient starts to record after 300 ns, when the band's bias nodes
have settled, and runs for ``NOISE_LENGTH`` (20 us). It uses trapezoidal
steps of 20 ps with reltol 1e-3 to fit the run into about 20 minutes at one
thread. The rising zero crossings of ``v(outp) - v(outn)`` give the phase
as the deviation from a straight line through all edges. The first
difference of the phase is transformed without a window and divided by
``|1 - exp(-jw)|^2``, so that a steep spectrum does not leak into the bins
from below (``noise::phase_density``). The level at an offset is the power mean
over the bins from half to twice the offset, each moved to the offset along
the 1/f^2 slope of the white term. A 20 us record has three bins in the
100 kHz band and 30 in the 1 MHz band.

The run settings are make variables.

================  =======  =================================================
variable          default  use
================  =======  =================================================
NOISE_LENGTH      20e-6    recorded length in seconds
NOISE_SCALE       3000     injected noise power over F 4kT/Rp, 0 for a floor
NOISE_SEED        1        ``setseed`` of the noise draw
================  =======  =================================================

2 Integration error and scaling
-------------------------------

A transient without injected noise is not free of phase noise. The 20 ps
grid falls on each 398 ps period at another place, so the period moves by
155 fs rms in a fixed pattern that repeats every 1310 periods. Read as phase
noise the pattern is a 1/f^2 line with no scatter between bins, and its
level falls with the record length, so it is not a noise density. In a 4 us
record (hand run ``build/plots/try/fA``) it read -106.4 dBc/Hz at 1 MHz,
13 dB above the -119.6 dBc/Hz that the injected noise should produce, and a
4 us run at 0.79 of the true density (``build/plots/try/fB``) read the
pattern, not the noise. In a 20 us record (run
``build/noise_check/scale_0_seed_1``, scale 0) it read -119.9 dBc/Hz at
1 MHz and -99.9 dBc/Hz at 100 kHz, level with the white term.

The injected noise power is therefore raised 3000 times (34.8 dB), and every
figure is lowered by the same amount. In a 20 us record the grid pattern
then lies 35 dB below the scaled noise at both offsets and adds less than
0.01 dB. The scaled current (80.6 uA rms in 100 ps steps) puts the tank's
noise voltage about 41 dB below its 0.76 V peak by a kT/C estimate, so the
oscillator should stay linear in its response. Hand runs of 4 us at 100 and
1000 times the density (``build/plots/try/fD`` and ``fC``) gave -120.1 and
-119.7 dBc/Hz at 1 MHz after the correction (eight bins from 0.25 to
2 MHz), which agree within their scatter.

3 Results
---------

Both runs below picked band 6. The estimate's f0 is 2.524 GHz from the 5 ps
amp_tran run, and the 20 ps transient oscillates at 2.5105 GHz (0.5% lower)
with a peak of 0.763 V against the estimate's 0.748 V. The white term is the
estimate with its flicker corner set to zero, which is the part that a white
current across the tank exercises.

The table below compares the transient with both forms of the estimate, in
dBc/Hz.

===========  =======  ==========  ==========  ==========  ==========  ==========
offset       bins     budget VCO  white term  seed 1      seed 2      mean
===========  =======  ==========  ==========  ==========  ==========  ==========
100 kHz      3 + 3    -84.6       -99.6       -95.5       -96.6       -96.0
1 MHz        30 + 30  -113.5      -119.6      -120.0      -118.0      -118.9
===========  =======  ==========  ==========  ==========  ==========  ==========

The seed 1 run is ``build/noise_check/run`` (made before the seed argument,
with the header's draw, which ``setseed 1`` repeats) and the seed 2 run is
``build/noise_check/scale_3000_seed_2``. The mean is taken in power.

At 1 MHz the transient lies 0.7 dB above the white term, and the 90%
interval of a 60-bin mean is -1.0 to +0.9 dB. The white part of the
estimate, with its Q from the biased tank's susceptance slope, its Rp from
the pair-off tank and the 2FkT/Ps floor, agrees with the transient within
its scatter. The FkT/2Ps form would read 6 dB below the transient.

At 100 kHz the transient lies 3.6 dB above the white term, against a 90%
interval of -3.6 to +2.4 dB for six bins. Over 50 to 500 kHz both seeds read
2.2 and 2.3 dB above it (ten bins each). A small excess below 1 MHz is
therefore likely. The floor run of section 2 rules out the integration
error, and the cause is not shown. More seeds or a longer record would
narrow the 100 kHz figure.

Against the whole budget VCO term the transient reads 5.4 dB lower at 1 MHz
and 11.4 dB lower at 100 kHz. The flicker factor (1 + fc/f) with fc
3.10 MHz makes up 6.1 and 15.1 dB of the estimate at these offsets, and this
check does not exercise it (section 4).

4 Limits
--------

* The flicker term is not checked. A current across the tank at 100 kHz
  flows through the inductor and does not reach the pair, so the
  upconversion of the pair's 1/f noise needs sources at the devices
  themselves, with each device's gate-referred noise taken from ``.noise``.
  Until then the budget's VCO term holds the 1/f^3 part only as the
  Leeson assumption.
* Noise on the tail current and its bias is not injected. It is common
  mode at the tank and moves the frequency through the amplitude and the
  varactors, a path that the estimate leaves out as well.
* The core's noise is injected as stationary. The cyclostationary noise of
  the switching pair is not modelled, as in the estimate.
* Each run took 21 to 22 minutes on the shared machine (8 cores with up to
  seven other simulations), of which 37 s is the estimate and 17 s the
  analysis.

5 Runs and failures
-------------------

The table below lists every run of the check and its hand trials, all at
slow.

=====================================  ======  ======  =====  ===========================
run                                    length  scale   seed   result at 1 MHz (dBc/Hz)
=====================================  ======  ======  =====  ===========================
build/plots/try/fA                     4 us    0       1      -106.4, grid pattern
build/plots/try/fB                     4 us    0.79    1      about -107, grid pattern
build/plots/try/fD                     4 us    100     1      -120.1 after correction
build/plots/try/fC                     4 us    1000    1      -119.7 after correction
build/noise_check/scale_0_seed_1       20 us   0       1      -119.9, grid pattern
build/noise_check/run                  20 us   3000    1      -120.0
build/noise_check/scale_3000_seed_2    20 us   3000    2      -118.0
=====================================  ======  ======  =====  ===========================

The hand trials ran ``noise_tran.sp`` through ``runs::simulate`` with the
header and cells of the budget run ``build/plots/budget_slow``, with 1.3 uA
for fB (0.79 of the density), 14.7 uA for fD and 46.4 uA for fC.

5.1 Integration error at the true density
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first trial injected the true density and read about -107 dBc/Hz at
1 MHz, 12 dB above the white term. The noise-free run fA read the same
level with no scatter, which showed that the grid pattern set it. The
injected power is now scaled as in section 2.

5.2 Seed given to signoff
~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim --seed 2`` left ``.option seed=1`` in the header, and a second
``.option seed`` in the deck is ignored with a warning, so the draw did not
change. That run was stopped after its estimate. The deck now seeds the draw
with ``setseed`` in its ``.control`` block, and a 60 ns trial gave the
header's draw for seed 1 and another draw for seed 2.
