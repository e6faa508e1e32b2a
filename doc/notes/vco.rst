.. ---------------------------------------------------------------------------
.. vco.rst  --  design notes of the VCO, tank inductor and buffer
.. ---------------------------------------------------------------------------

VCO notes
=========

Except in section 4, every figure below was simulated on the schematic
netlists with estimated wire loads, before the layout took CX1 and CX2 out, through ``signoff sim ... --schematic`` or by hand with the
corner headers. Corners are typical (tt, 1.20 V, 27 C), slow (ss, 1.08 V,
85 C), cold (ss, 1.08 V, -40 C) and fast (ff, 1.32 V, -40 C). The crossing
named fasthot is ff at 1.08 V and 85 C with res and cap bcs, run by hand.

1 Core (vco_core)
-----------------

The core is a complementary cross-coupled LC oscillator. The NMOS pair MN1
and MN2 (150/0.4 um each) is cross-coupled directly, and its drains set the
tank common mode near 0.45 V. The PMOS pair MP1 and MP2 (240/0.4 um) is
cross-coupled through CC1 and CC2 (2.4 pF each). Its gates sit at ``vbp``, a
third of the tank common mode, taken by RS1 and RS2 (10 kohm) and RB
(2.6 kohm) and fed to the gates through RG1 and RG2 (2.6 kohm). The PMOS
tail, two halves MT1 and MT2 of 58 x 10/0.26 um, mirrors the diode MD
(2 x 4/0.26 um) at ``ib``, so the 20 uA that the bias block sinks from ``ib`` becomes 3.0 mA of tail current.
Both pairs use L = 0.4 um because their flicker noise sets the 1/f^3 corner
of the estimate, and the longer channel quarters it.

The tank holds the inductor between ``outp`` and ``outn``, the band bank and
three varactor sections. The fixed MIM pair CX1 and CX2 was taken out when
the core was drawn (section 4). Each bank bit i holds 2^i units of 124 fF per side in
series with an NMOS switch of 2^i x 20 um. The bit is inverted inside the
cell, and 10 kohm resistors take the switch nodes to the inverted bit, so an
off switch is held at vdd and its junctions are reverse biased. A high bit
turns its switch on and adds capacitance.

The varactors are inversion-mode NMOS devices with drain and source on
``vctrl`` and the gate AC-coupled to the tank. The three sections hold 57,
29 and 57 devices of 2/0.5 um per side, coupled through 0.87, 0.69 and
1.2 pF, 1.6 to 2.5 times their inverted capacitance. Raising ``vctrl``
depletes them, so the frequency rises with ``vctrl``. The sections are
biased at about 0.46 vdd, 0.76 vdd and vdd. In large signal each section
gives a dome-shaped Kvco over about 0.5 V of ``vctrl``, and the staggered
domes add up to a flat one. The two lower biases come from a 12 kohm ladder
(100 uA) with 2.4 pF decoupling, and every gate resistor is 5.2 kohm. Low
source resistance matters here. The gate nodes move whenever the amplitude,
the band or ``vctrl`` changes, and the frequency follows them until they
settle.

The ports are listed below.

======  =========  ==========================================================
port    direction  use
======  =========  ==========================================================
outp    output     tank node, to vco_ind and vco_buf
outn    output     tank node, to vco_ind and vco_buf
vctrl   input      control voltage, 0.3 to 0.8 V, only varactor terminals
b0-b3   input      band code from standard-cell buffers, b3 is the MSB
ib      inout      20 uA sunk by the bias block, 0.48 to 0.57 V below vdd
vdd     supply     1.08 to 1.32 V
vss     supply     ground
======  =========  ==========================================================

The cell draws 3.1 mA at typical, of which 3.0 mA is the tail, 100 uA the
varactor ladder and 20 uA the diode. The control input loads the filter
with 1.4 pF at 0.8 V, 1.9 pF at 0.55 V and 3.0 pF at 0.3 V
while oscillating (band 4, tt, charge of a 50 mV step of ``vctrl``). At the
operating point without oscillation it is 0.9 to 3.4 pF over the corners,
the most at fast and 0.3 V.

2 Tank inductor (vco_ind)
-------------------------

The kit has no inductor model, so vco_ind is an ideal 2 nH between two
1.3 ohm resistors, which gives Q 12 at 2.5 GHz. The configuration includes
it through ``[spice] include``. Its ports are ``p`` and ``n``.

3 Buffer (vco_buf)
------------------

The buffer is an NMOS CML pair (20/0.13 um) with 375 ohm rppd loads and a
1 mA tail (50 x 4/0.5 um) mirrored from the NMOS diode at ``ib``. The
inputs are AC-coupled (216 fF) to the tank and biased at 0.8 vdd through
21 kohm, so the tank common mode does not limit the tail. The ports are
listed below.

======  =========  ==========================================================
port    direction  use
======  =========  ==========================================================
inp     input      from vco_core outp
inn     input      from vco_core outn
outp    output     to lo_p and the divide-by-2, follows inp
outn    output     to lo_n and the divide-by-2
ib      inout      20 uA sourced into the pin, NMOS diode at 0.37 to 0.46 V
vdd     supply     1.08 to 1.32 V
vss     supply     ground
======  =========  ==========================================================

With a 0.35 V sine per side at 2.9 GHz into 50 fF plus 30 fF per output,
the buffer gives the results below (hand run).

======  ================  ====================  ========
corner  swing (mV pk-pk)  common-mode drop (V)  idd (mA)
======  ================  ====================  ========
tt      425               0.199                 1.09
slow    417               0.201                 1.00
cold    407               0.186                 0.94
fast    428               0.196                 1.18
======  ================  ====================  ========

4 Layout (vco_core)
-------------------

The core is drawn by ``layout/vco_core.tcl``, a Magic script that places the
kit's own generators and draws every wire, and ``make layout`` writes
``build/layout/vco_core.gds``. The cell is 226 by 394 um (88,900 um2) and is
mirrored about the axis between ``outp`` (left) and ``outn`` (right), as
shown in ``doc/vco_core_layout.png``. From the bottom, it holds the
common-mode sense resistors, the NMOS pair, the PMOS pair with a tail half
on each side, the coupling capacitors with the varactor ladder beside them,
the three varactor sections and the bank. Each tank net is one TopMetal1
trunk, 4 um wide, from its port label at the top edge, where the lumped
inductor connects, down to the NMOS pair. The trunk runs over the top plates
of every tank capacitor and drops by via stacks onto the Metal3 buses of
the pairs, so both nets have the same length and width.

Each pair is one row of fingers that share their diffusions, 62 fingers of
5/0.4 um for the NMOS pair and 122 of 4/0.4 um for the PMOS pair, with a
dummy finger at each end whose gate is tied to its guard ring. Fingers go in
drain-sharing pairs in the order A B B A, which puts both devices on one
centroid within a thirtieth of a finger pitch. The NMOS row sits in the
substrate and the PMOS row in its own n-well at ``tail``. The varactor
sections are rows of 1/0.5 um fingers, the bank has one unit a row with the
switch on the axis between its two plates, and each bit's bias resistors lie
in the gap above its first row.

The schematic was changed to match the drawing. The tail became two halves,
each 40 um capacitor (CC1, CC2, CL1, CL2) became four 20 um units because
the kit's MIM generator draws no side over 30 um, the diode got two fingers,
and the bank inverters were widened to 2 and 1 um so that their diffusions
take contacts. The estimated wire loads CWP, CWN and CWC were removed, since
the extraction replaces them, and CX1 and CX2 were taken out to pay for the
drawn wiring.

The check of the drawing is ``signoff run signoff/vco_core.toml``, which
ended SIGNOFF PASS with zero DRC errors, an LVS match and the VCO noise
estimate of the extracted core at -113.8 dBc/Hz at the slow corner
(band 5, 2.507 GHz, tank Q 9.2, F 5.3). Magic extracts one device a finger,
so ``layout/merge_fingers.tcl`` writes the netlist that is simulated, with
the fingers of each device merged into one device of summed width, finger
count and junction areas. All 938 fingers become 24 devices, the four
shorted dummies are dropped and every capacitor is kept. In the band 0
transient below at tt, the merged netlist ran in 12 s at 2716.3 MHz and
Magic's own netlist in 187 s at 2724.8 MHz.

The extracted capacitance of the drawn wiring, as ``make layout`` prints it,
is given below.

======  ==========  ===================================================
net     wiring      largest parts
======  ==========  ===================================================
outp    153.7 fF    66 fF to vss, 29 fF to tail, 15 fF to outn
outn    151.2 fF    similar, mirrored
vctrl   153.1 fF    56 fF to vss, the rest to the varactor gates
======  ==========  ===================================================

This is over the 100 fF a side of the design review (DR-21). About 60 fF of
it is inside the pair rows, in the diffusion stripes next to their sources
and in the gates of the cross-coupled NMOS pair.

The frequency of band 0 at 0.8 V was compared by hand in a short transient
(core, vco_ind and vco_buf with 80 fF loads, frequency over 50 periods
after 60 periods), between the committed schematic before the layout (with
CX1, CX2 and the wire loads) and the merged extraction. The drop is listed
below.

========================  =========  =========  =======
corner                    schematic  extracted  drop
========================  =========  =========  =======
tt, 1.20 V, 27 C          2816.3     2716.3     100.0
fast (ff, 1.32 V, -40 C)  2733.6     2646.1      87.5
ff, 1.32 V, -40 C, wcs    2671.9     2594.0      77.9
========================  =========  =========  =======

Frequencies are in MHz. At the crossing of ff with wcs passives band 0 ends
6 MHz under the 2.60 GHz of ``band_high``, so that crossing still fails
after extraction (section 8).

The vco_bands deck was also run by hand on the merged extraction at tt and
fast, with the project's post script. Its figures are listed below.

======  =======  =======  =======  =========  =========  ==========  =============
corner  overlap  fmin     fmax     down min   up min     down over   Kvco at
        (x)      (GHz)    (GHz)    (MHz)      (MHz)      spacing     2.5 GHz
======  =======  =======  =======  =========  =========  ==========  =============
tt      3.43     2.200    2.710    31.2       43.9       1.45        178 to 246
fast    3.14     2.203    2.641    30.1       32.6       1.54        166 to 232
======  =======  =======  =======  =========  =========  ==========  =============

Both corners still cover 2.40 to 2.60 GHz, and the least tuning above
0.55 V at fast is 32.6 MHz against the 31.25 MHz of ``band_tune_up``.

5 Results
---------

The band table comes from vco_bands through the project's post script. The
tuning columns are the least over all 16 bands, and Kvco is the local slope
at 2.5 GHz.

======  =======  =======  =======  =========  =========  ==========  =============
corner  overlap  fmin     fmax     down min   up min     down over   Kvco at
        (x)      (GHz)    (GHz)    (MHz)      (MHz)      spacing     2.5 GHz
======  =======  =======  =======  =========  =========  ==========  =============
tt      2.80     2.210    2.814    34.7       47.5       1.30        184 to 263
slow    2.66     2.200    2.875    41.4       42.2       1.41        188 to 267
cold    2.78     2.217    2.889    39.4       40.2       1.44        175 to 253
fast    2.68     2.216    2.731    32.4       34.7       1.34        184 to 248
======  =======  =======  =======  =========  =========  ==========  =============

In the bands that calibration can pick (f at 0.55 V within -31 and
+33 MHz of 2.5 GHz) the tuning is at least 42.9 MHz down and 47.8 MHz up at
every corner. The least tuning of the table lies in bands 12 to 15, below
2.3 GHz.

The operating point and start-up come from vco_op in band 15. The margin
is the tail's Vsd less its Vdsat at the operating point, the current is
averaged while oscillating, and the start-up runs from a 1 mV kick to 90%
of the final amplitude.

========  ============  ==========  ==========  =================
corner    margin (mV)   core (mA)   start (ns)  amplitude (V pk)
========  ============  ==========  ==========  =================
tt        265           3.10        5.8         0.74
slow      92            2.91        8.1         0.69
cold      114           2.78        5.4         0.76
fast      450           3.31        4.5         0.76
fasthot   210           3.14        7.0         0.64
========  ============  ==========  ==========  =================

The gm margin in band 15 is (gm_n + gm_p) Rp / 2, with gm from the
operating point and Rp from tank_ac at 2.19 GHz, where that band
oscillates. It is 3.2 at tt, 2.6 at slow, 3.3 at cold and 4.0 at fast.

The vco_noise command reads the tank's loss as Re Y of the pair-off sweep at
the oscillation frequency f0, and Q from the susceptance slope of the tank
with the pair biased but not oscillating. ``signoff sim signoff/pll.toml
vco_noise --corner slow`` on the schematic before the layout gave -113.6
dBc/Hz at 1 MHz in band 6 (f0 2.537 GHz, biased tank resonance 2.622 GHz,
3.4% above f0, Q 9.0, Rp 300.6 ohm, F 5.3, 1/f corner 3.15 MHz, 0.77 V
peak). The bench fails where the two frequencies differ by more than 5%. The
first reading, at the pair-off resonance, gave -112.6 dBc/Hz from Rp 364 ohm
and Q 9.6. The 1/f term is the largest, and the PMOS pair leads it, ahead
of the NMOS pair and RG1 and RG2 (hand runs of pair_noise).

Supply pushing comes from ``vco_push``: band 6, vctrl at 0.55 V, vdd moved
by 10 mV each way. ``signoff sim signoff/pll.toml vco_push`` on the
schematic gave the figures below.

========  ===============  ========
corner    pushing (MHz/V)  f0 (MHz)
========  ===============  ========
tt        -186             2504.4
slow      -302.5           2536.9
cold      -382             2557.3
fast      -163.5           2478.9
========  ===============  ========

The ladder taps are not filtered. A hand AC at tt from vdd to the varactor
bias puts the 50 MHz pushing near 0.22 of the DC figure, so a filter on the
vdd tap (about 20 kohm and 2.4 pF) would lower a 50 MHz supply tone by about
11 dB, but it leaves the DC pushing of the table unchanged. The pushing at
cold is larger than the ladder explains, which points at the tail's
headroom at ss and 1.08 V; that is not yet shown by a run.

6 Testbenches
-------------

vco_bands loops over the 16 codes in its ``.control`` block. Each code
gets a transient of 230 ns from its own operating point, in which ``vctrl``
steps from 0.30 to 0.80 V in 50 mV steps (150 ns at the first, 8 ns at each
later one). It writes ``band vctrl_v f_hz`` to ``bands.dat``, from four
periods at the end of each step, and took about 270 s at tt. Each band
starts settled, so the spacing no longer carries the bank's settling after a
code change, and the least overlap at tt read 3.23 against 2.80 from the
earlier single transient.

bank_step sets bit 3 at 100 ns, as the search sets its trial bit, and
compares the mean frequency over 700 periods from 120 ns with the same band
started settled. It prints ``step_error_mhz`` and ``step_error_counts``.

vco_op prints ``tail_margin_mv``, ``core_ma`` and ``start_ns``, and for
information ``core_idle_ma``, ``swing_v`` and ``tail_margin_osc_mv``. It runs
in about 10 seconds.

The three bodies in ``benches/vco_noise`` expect a header with the models,
the cells and ``.param band``. tank_ac holds the pair off by tying the
pair's common source (``xcore.tail``) to vss, because ``ib`` must stay at
20 uA to bias the varactor ladder mirror and the buffer. pair_noise leaves
vco_ind out, because the inductor loss is the tank term of the estimate, and
shorts ``outp`` to ``outn`` with a 0 V source sensed by a 1 ohm CCVS. It
selects the Sparse solver. A single rppd was checked to give 4kT/R in
``.noise``. amp_tran writes the last 5 ns of a 60 ns run.

Note that the pair-off tank resonates 14% (band 15) to 26% (band 0) above
the oscillation frequency, because the pair's gate capacitance is much lower
with the pair off. The command therefore picks its band as the calibration
does, from the oscillation frequency of amp_tran runs, and takes Q and Rp
from that band's pair-off tank, which resonates above f0.

7 Design failures
-----------------

7.1 Kick through .ic displaced the coupling nodes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

An initial condition of 0.8 V across the tank started the oscillation at
full amplitude, but the coupling capacitors carried the gate nodes 0.3 V
away from their bias. The frequency was 60 MHz off and took 100 ns to
settle. The benches now start from a 0.1 V offset, or a 2 fC current kick in
vco_op.

7.2 High-impedance varactor bias
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first bias legs (10 to 20 uA through NMOS diodes and up to 31 kohm)
tracked the varactor threshold, but with the gate capacitance they gave
time constants near 100 ns. A band switch left the frequency drifting by
several MHz. The legs were replaced by the 12 kohm ladder, and the gate
resistors went from 20.8 to 5.2 kohm, which costs about 3% of tank Q.

7.3 Slow PMOS gate and mirror nodes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

RG1 and RG2 at 20.8 kohm with a 42 kohm sense divider took 50 ns to settle,
and a 21 kohm RC filter on the tail gate added another. RG went to
2.6 kohm, the divider to 10 and 2.6 kohm, and the tail gate was tied to the
diode directly.

7.4 PMOS coupling capacitor too small
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A 216 fF coupling capacitor against a 0.4 pF PMOS gate gave the PMOS pair
only 30% of the tank swing. CC1 and CC2 are now about three times the gate.

7.5 Tail in triode
~~~~~~~~~~~~~~~~~~

A tail of 600 um at L = 0.13 um ran in triode at cold (Vsd 90 mV against a
Vdsat of 130 mV) and gave 1.5 mA. The tail is now 1160 um at
L = 0.26 um, and the PMOS gates sit at a third of the tank common mode,
which leaves 92 mV of margin at slow.

7.6 Single varactor section
~~~~~~~~~~~~~~~~~~~~~~~~~~~

One section gives a dome-shaped Kvco in large signal, with the slope at
0.3 and 0.8 V below half of its peak. Three staggered sections flatten it.
The top section cannot be centred above about 0.65 V at 1.08 V, because its
gate bias cannot exceed vdd, so Kvco falls near 0.8 V at slow and cold.

7.7 Flicker corner of the pair
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With L = 0.13 um pairs the 1/f corner of the pair noise was 12 MHz, and the
estimate was -108.9 dBc/Hz at slow, at the limit. Pairs at L = 0.4 um give
3.2 MHz and -112.7 dBc/Hz (both in band 15, before the command searched its
band). The larger gates took most of the fixed tank
capacitance.

7.8 Control load above 2 pF
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The kept sections load ``vctrl`` with 3.0 pF at 0.3 V while oscillating. A
variant with coupling capacitors three times the varactor (40, 20 and 40
devices) kept the tuning at tt and cut the load to 2.2 pF. At slow and cold
the larger gate swing flattened the top section's curve, so the least
tuning above 0.55 V fell to 32.3 MHz at cold and the least Kvco at slow to
125 MHz/V. The variant was not kept. With R2 of 1 kohm and C3 of 1.5 pF,
the pole moves from 45 to 35 MHz between 2 and 3 pF, which costs about
0.5 deg at a 1.3 MHz crossover.

7.9 Supply in the control language
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``.param vdd`` is not a vector in ``.control``, so ``alter`` on the band
sources failed. The band code is now a ``.param`` changed with
``alterparam`` and ``reset``, or a PWL written with ``{vdd}``.

7.10 Guard rings too close to the gates
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With gate contacts on one side only, the generator's guard ring left pSD
within 0.3 um of every gate on the other side, which gave 243 pSD.i and
698 pSD.j errors in the kit's deck. The rings are now drawn 0.13 um further
out (``set_y_to_guard 0.35``).

7.11 Metal2 gate strap on 1 um fingers
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The generator's gate strap with Metal2 on every diffusion of the 1 um
varactor fingers gave 590 M2.b errors. The varactor rows now keep Metal1
only from the generator, and the script adds the vias and Metal2 it needs.
The single-finger diode had the same fault at its gate pad and now has two
fingers.

7.12 Wiring capacitance of the pair rows
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first complete drawing had 210 fF on ``outp``, of which 37 fF to
``outn`` and 49 fF to ``tail``, and band 0 at 0.8 V fell from 2825.7 to
2638.3 MHz at tt. Metal2 on every diffusion stripe of the pairs and
``outp`` and ``outn`` buses side by side were the largest parts. The pair
stripes now keep Metal1 only, a supply bus runs between the two tank buses
of each row, and CX1 and CX2 were taken out, which gave the figures of
section 4.

7.13 Checks of the drawn core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

LVS refused the schematic while it held the ideal wire loads, so they were
removed. The noise row failed while the bench listed the schematic buffer
as a cell with no layout, so the buffer is now given through the spice
includes. ``signoff extract`` refuses to run while the merged netlist named
by ``extracted`` is missing, so ``make layout`` empties that name while it
extracts.

8 Open items
------------

The items below miss the design aims or were not run.

- The control input exceeds 2 pF below about 0.55 V (3.0 pF oscillating
  at tt and 3.4 pF at the fast operating point, both at 0.3 V).
- The least tuning below 0.55 V is 34.7 MHz at tt and 32.4 MHz at fast
  (band 15), and above it 34.7 MHz at fast, under the 43 MHz aim in the
  lowest bands, though above one spacing and 31.25 MHz.
- vco_bands takes 3.5 to 4.5 minutes at one corner, against about two.
- The gm margin at slow in band 15 is 2.6, close to the 2.5 aim.
- The simulated varactor Q assumes the quasi-static PSP model, which leaves
  out channel resistance at L = 0.5 um.
- vco_bands was not run at the crossings. vco_op was run at fasthot and at
  cold (which is ss at 1.08 V and -40 C).
- Band 0 of the extracted core at 0.8 V is 2594.0 MHz at ff, 1.32 V,
  -40 C with wcs passives, 6 MHz under ``band_high``, and the drawn wiring
  is 153.7 fF on ``outp`` against the 100 fF budget. vco_bands ran on the
  extracted core at tt and fast only.
