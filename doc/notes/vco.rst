.. ---------------------------------------------------------------------------
.. vco.rst  --  design notes of the VCO, tank inductor and buffer
.. ---------------------------------------------------------------------------

VCO notes
=========

Sections 4 and 5 and the operating point and noise figures of section 6 come
from the drawn core, simulated from the merged extraction that ``make
layout`` writes, with the schematic buffer and the lumped inductor around
it. The other figures were simulated on the schematic netlists with
estimated wire loads, before the layout, through ``signoff sim ...
--schematic`` or by hand with the corner headers. Corners are typical (tt,
1.20 V, 27 C), slow (ss, 1.08 V, 85 C), cold (ss, 1.08 V, -40 C) and fast
(ff, 1.32 V, -40 C). The five crossings are those of the crossings notes.
The crossing named fasthot is ff at 1.08 V and 85 C with res and cap bcs,
run by hand.

1 Core (vco_core)
-----------------

The core is a complementary cross-coupled LC oscillator. The NMOS pair MN1
and MN2 (150/0.4 um each) is cross-coupled directly, and its drains set the
tank common mode near 0.45 V. The PMOS pair MP1 and MP2 (240/0.4 um) is
cross-coupled through CC1 and CC2 (2.4 pF each). Its gates sit at ``vbp``, a
third of the tank common mode, taken by RS1 and RS2 (10 kohm) and RB
(2.6 kohm) and fed to the gates through RG1 and RG2 (2.6 kohm). The PMOS
tail, two halves MT1 and MT2 of 58 x 10/0.26 um, mirrors the diode MD
(2 x 4/0.26 um) at ``ib``, so the 20 uA that the bias block sinks from ``ib``
becomes 3.0 mA of tail current. Both pairs use L = 0.4 um because their
flicker noise sets the 1/f^3 corner of the estimate, and the longer channel
quarters it.

The tank holds the inductor between ``outp`` and ``outn``, the band bank and
three varactor sections. Each bank bit i holds 2^i units of 124 fF per side
in series with an NMOS switch of 2^i x 15 um. The bit is inverted inside the
cell, and 10 kohm resistors take the switch nodes to the inverted bit, so an
off switch is held at vdd and its junctions are reverse biased. A high bit
turns its switch on and adds capacitance. An off unit still adds about
15 fF a side through the switch's junctions and the switch nodes' wiring
(with the earlier 20 um switch), the largest fixed load of band 0, so the
switch is kept as small as start-up allows (section 5). Its on-branch Q at
2.5 GHz is about 16 at slow, against 21 with 20 um and 10 with 10 um, from a
hand AC of one unit with its bias resistors.

The varactors are inversion-mode NMOS devices with drain and source on
``vctrl`` and the gate AC-coupled to the tank. The three sections hold 57,
38 and 45 devices of 2/0.5 um per side, coupled through 0.87, 0.91 and
0.95 pF, 1.6 to 2.5 times their inverted capacitance. Raising ``vctrl``
depletes them, so the frequency rises with ``vctrl``. The sections are
biased at about 0.46 vdd, 0.76 vdd and vdd. In large signal each section
gives a dome-shaped Kvco over about 0.5 V of ``vctrl``, and the staggered
domes add up to a flat one. A section turns over near its gate bias less a
threshold, so at ff and 85 C the top section turns over above 0.8 V and the
middle one carries the tuning above 0.55 V, while at ss the top section
carries it. The two lower biases (``vb1`` and ``vb2``) come from a 24 kohm
ladder (50 uA) with 2.4 pF on each tap, which gives 10 to 14 ns at the taps.
The top section's bias (``vb3p`` and ``vb3n``, one a side) comes from vdd
through RF3p and RF3n (10 kohm) with CF3p and CF3n (1.2 pF), a 12.5 ns pole,
so every section keeps vdd as its DC reference and the supply reaches the
varactor gates attenuated at 50 MHz (section 6). Every gate resistor is
5.2 kohm. Low source resistance matters here. The gate nodes move whenever the amplitude, the
band or ``vctrl`` changes, and the frequency follows them until they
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

The cell draws 3.0 mA at typical, of which 2.9 mA is the tail, 50 uA the
varactor ladder and 20 uA the diode. With the earlier sections of 57, 29
and 57 devices (2% more gate area than now) the control input loaded the
filter with 1.4 pF at 0.8 V, 1.9 pF at 0.55 V and 3.0 pF at 0.3 V while
oscillating (band 4, tt, charge of a 50 mV step of ``vctrl``), and 0.9 to
3.4 pF at the operating point without oscillation, the most at fast and
0.3 V.

The sheet ``cells/vco_core.sch`` is drawn as the circuit: the tail and its
mirror at the top, the two cross-coupled pairs with CC1, CC2 and the ``vbp``
divider between them, the ladder and the three sections on the right, and
the four bank bits along the bottom, each with its inverter, plates, switch
and bias resistors. Only supplies and ports are labels, apart from ``tail``,
which the benches probe as ``xcore.tail``, and the four varactor bias nodes
``vb1``, ``vb2``, ``vb3p`` and ``vb3n``, which vco_push holds. The layout
labels them as well, so the extraction keeps the names.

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
substrate and the PMOS row in its own n-well at ``tail``. The contacts cover
the middle half of each NMOS finger and the middle 60% of each PMOS finger.
Over that span the two tank buses run on Metal3, 0.6 um wide, at its two
ends, and the source bus (``vss`` or ``tail``) runs on Metal2 between them,
so the Metal1 stripes beside the gates are short and no supply bus faces a
tank bus on its own level. The diffusion beyond the contacts is silicided,
and its resistance is not extracted. The varactor sections are rows of
1/0.5 um fingers (three rows of 38, two of 38 and three of 30), the bank has
one unit a row with its 4 x 3.75/0.13 um switch on the axis between its two
plates, and each bit's bias resistors lie in the gap above its first row.
RF3p and RF3n lie outside the varactor sections, between the ties of
sections 2 and 3, and CF3p and CF3n (two 20 um units a side) stand below
them beside section 1, with their bottom plates on the vss rails.

The schematic follows the drawing. The tail is two halves, each 40 um
capacitor (CC1, CC2, CL1, CL2) is four 20 um units (m = 4 on the sheet)
because the kit's MIM generator draws no side over 30 um, the diode has two
fingers, and the bank inverters are 2 and 1 um wide so that their diffusions
take contacts. The estimated wire loads CWP, CWN and CWC and the fixed pair
CX1 and CX2 were removed when the core was drawn, since the extraction
replaces the first and the drawn wiring paid for the second.

The check of the drawing is ``signoff run signoff/vco_core.toml``, which
ended SIGNOFF PASS with zero DRC errors, an LVS match, the planted layout
fault caught by LVS and the VCO noise estimate of the extracted core at
-113.1 dBc/Hz at the slow corner (section 6). Magic extracts one device a
finger, so ``layout/merge_fingers.tcl`` writes the netlist that is
simulated, with the fingers of each device merged into one device of summed
width, finger count and junction areas. All 926 fingers become 24 devices,
the four shorted dummies are dropped and every capacitor is kept. In a
band 0 transient at tt of the earlier drawing, the merged netlist ran in
12 s at 2716.3 MHz and Magic's own netlist in 187 s at 2724.8 MHz.

The extracted capacitance of the drawn wiring, as ``make layout`` prints it,
is given below with its parts, counted by net in a hand extraction of the
same GDS with the commands of ``signoff extract``. The last column is the
part that lies across a capacitor of the same branch (bank switch nodes,
varactor gates and ``gp2``), which barely moves the frequency. ``vctrl``
carries 151.1 fF, of which 56.1 fF is to vss and the rest to the varactor
gates.

======  ==========  ========  =========  ==========  ==============
net     wiring      to vss    to tail    to outn     across a cap
======  ==========  ========  =========  ==========  ==============
outp    133.7 fF    57.6 fF   17.5 fF    16.9 fF     35.7 fF
outn    130.4 fF    53.0 fF   17.2 fF    16.9 fF     similar
======  ==========  ========  =========  ==========  ==============

By region, ``outp`` has 71.8 fF in the pair rows, 16.1 fF over the coupling
capacitors, 13.6 fF over the varactor sections and 32.2 fF over the bank
(the same GDS cut after each region). The load that the tank sees, to vss
and tail, twice that to ``outn`` and the 3.6 fF to ``gp1``, is 112 fF a
side against 131 fF in the earlier drawing, whose wiring read 153.7 fF on
``outp``. Both stay over the 100 fF a side of the design review (DR-21), and
section 5 pays for the rest in the tank.

5 Bands of the drawn core
-------------------------

The earlier drawing missed two rows at the crossings: ``band_high`` at
ff_wcs_cold (band 0 at 0.8 V, 2588 MHz) and ``band_tune_up`` at ff_hot
(band 15, 29.67 MHz above 0.55 V), both read with the gear integration that
vco_bands then used. The pair rows of section 4 alone moved them by 6.7 and
0.23 MHz, so the tank was rebalanced as well. The bank switch went from 20
to 15 um a unit, which takes capacitance out of every off unit, and the
middle varactor section grew from 29 to 38 devices while the top one shrank
from 57 to 45, each coupling capacitor scaled with its section. At ff the
top section adds its inverted capacitance at 0.8 V and little tuning
(section 1), so moving devices from it to the middle section raises band 0
and the tuning above 0.55 V together. At ss the top section carries that
tuning, and there it had 37 to 45 MHz against 31.25 MHz.

The attempts are listed below. Row 0 is the earlier drawing and row 1 that
of section 4. Rows 2 to 10 are edits of the merged extraction of row 1,
tried before they were drawn, and rows A and B were drawn. Each figure is a
hand run of the vco_bands deck cut to the band named, with the corner's
model lines and, at a crossing, its passives include. Frequencies are in
MHz, and every run used the trapezoidal integration of the present deck.
Rows A and B read the same in the crossings run.

=====  ==============================================  ===========  =========  ===========
row    change                                          band 0,      band 15    band 15,
                                                       0.8 V,       above      0.3 V,
                                                       ff_wcs_cold  0.55 V,    ss_bcs_cold
                                                                    ff_hot
=====  ==============================================  ===========  =========  ===========
0      earlier drawing                                 2593.7       28.97      not run
1      pair rows of section 4                          2600.4       29.20      not run
2      1, switch 10 um                                 2618.1       29.53      not run
3      1, bank unit 8.5 um                             2602.8       31.24      not run
4      2, bank unit 8.5 um                             2619.9       31.41      not run
5      4, section 2 x 1.5                              2601.5       40.88      2362.3
6      2, bank unit 8.0 um                             2621.6       33.00      2422.8
7      4, section 2 x 1.3                              2608.9       37.19      2370.8
8      2, section 2 x 1.3, section 3 x 0.8             2634.2       34.78      2344.3
9      2, section 2 x 1.2, section 3 x 0.85            2631.1       32.94      2343.4
10     2, section 2 x 1.3, section 3 x 0.7             2647.8       34.54      2354.5
A      8 drawn as 38 and 45 devices, switch 10 um      2662.9       34.81      2346.9
B      A with a 15 um switch                           2638.9       34.26      2336.3
=====  ==============================================  ===========  =========  ===========

Row 6 lifts band 15 above the 2.40 GHz of ``band_low`` at ss_bcs_cold, and
row 10 left 33.3 MHz of tuning above 0.55 V in band 15 at cold (37.1 MHz in
row 8), so row 8 was drawn. Drawn with the 10 um switch (row A), it read
29 MHz above row 8 in band 0, because the smaller switch also shrank its
drawn switch nodes, which the edit of row 2 left as they were. Row A cut
the start-up margin (section 8.16), so the drawn switch is 15 um (row B).

``signoff sim signoff/pll.toml vco_bands --corner C --samples 0`` on the
extracted core of row B gave the figures below. The tuning columns are the
least over all 16 bands, and Kvco is the local slope at 2.5 GHz.

======  =======  =======  =======  =========  =========  ==========  ==========
corner  overlap  fmin     fmax     down min   up min     down over   Kvco at
        (x)      (GHz)    (GHz)    (MHz)      (MHz)      spacing     2.5 GHz
======  =======  =======  =======  =========  =========  ==========  ==========
tt      3.38     2.218    2.764    35.5       43.9       1.55        210 to 243
slow    3.16     2.214    2.823    40.7       41.7       1.61        150 to 245
cold    3.01     2.231    2.831    43.5       35.7       1.70        175 to 259
fast    3.20     2.223    2.693    31.5       35.8       1.52        153 to 238
======  =======  =======  =======  =========  =========  ==========  ==========

``tclsh benches/crossings.tcl vco_bands`` gave the crossing figures below,
on the same netlists.

==============  ======  ==========  ======  ===========  ===========  ===========
row             unit    ff_low_hot  ff_hot  ff_wcs_cold  ss_bcs_cold  ss_high_hot
==============  ======  ==========  ======  ===========  ===========  ===========
band_overlap    x       3.951       3.161   2.866        3.396        2.757
band_low        GHz     2.246       2.220   2.122        2.336        2.182
band_high       GHz     2.762       2.695   2.639        2.882        2.756
band_tune_down  x       1.821       1.498   1.386        1.901        1.322
band_tune_up    MHz     47.44       34.26   34.49        37.01        37.13
==============  ======  ==========  ======  ===========  ===========  ===========

Every band row holds at every crossing. The least margins are 39 MHz over
``band_high`` at ff_wcs_cold, 3.0 MHz over ``band_tune_up`` at ff_hot and
64 MHz under ``band_low`` at ss_bcs_cold.

6 Operating point, noise and pushing
------------------------------------

The operating point and start-up come from vco_op in band 15. The margin
is the tail's Vsd less its Vdsat at the operating point, the current is
averaged while oscillating, and the start-up runs from a 1 mV kick to 90%
of the final amplitude. ``signoff sim signoff/pll.toml vco_op --corner C
--samples 0`` on the extracted core gave the figures below.

========  ============  ==========  ==========  =================
corner    margin (mV)   core (mA)   start (ns)  amplitude (V pk)
========  ============  ==========  ==========  =================
tt        274           2.98        6.3         0.70
slow      100           2.80        8.5         0.64
cold      120           2.69        5.4         0.73
fast      459           3.16        4.9         0.73
========  ============  ==========  ==========  =================

At fasthot the schematic before the layout gave 210 mV, 3.14 mA, 7.0 ns and
0.64 V (hand run).

The gm margin in band 15 is (gm_n + gm_p) Rp / 2, with gm from the
operating point and Rp from tank_ac at 2.19 GHz, where that band
oscillates. On the schematic before the layout it was 3.2 at tt, 2.6 at
slow, 3.3 at cold and 4.0 at fast. Rp of band 15 at slow, as 1/Re Y of a
hand tank_ac run on the extracted core, is 229 ohm for the earlier drawing
and 218 ohm now, which scales the slow margin to about 2.5.

The vco_noise command reads the tank's loss as Re Y of the pair-off sweep at
the oscillation frequency f0, and Q from the susceptance slope of the tank
with the pair biased but not oscillating. The bench fails where the two
frequencies differ by more than 5%. In ``signoff run
signoff/vco_core.toml`` on the extracted core it gave -113.5 dBc/Hz at
1 MHz at slow, in band 6 (f0 2.524 GHz, biased tank resonance 2.592 GHz,
2.7% above f0, Q 8.8, Rp 290.7 ohm, F 5.1, 1/f corner 3.10 MHz, 0.75 V
peak), against -113.8 dBc/Hz for the earlier drawing.
On the schematic before the layout it gave -113.6 dBc/Hz in band 6 (Q 9.0,
Rp 300.6 ohm, F 5.3, 1/f corner 3.15 MHz, 0.77 V peak), and a first
reading at the pair-off resonance gave -112.6 dBc/Hz from Rp 364 ohm and
Q 9.6. The 1/f term is the largest, and the PMOS pair leads it, ahead of
the NMOS pair and RG1 and RG2 (hand runs of pair_noise).

6.1 Supply pushing
~~~~~~~~~~~~~~~~~~

Supply pushing comes from ``vco_push`` in band 6 with vctrl at 0.55 V.
DC pushing is the frequency difference between runs at vdd + 10 mV and
vdd - 10 mV. The core's share is the same difference with ``vb1``, ``vb2``,
``vb3p`` and ``vb3n`` held by ideal sources at their operating points, and
the ladder's share is the rest. The 50 MHz figure comes from a 10 mV, 50 MHz
tone on vdd. The instantaneous frequency is taken from the zero-crossing
periods over four tone cycles after 60 ns of tone, and a 50 MHz sine and
cosine and a ramp are fitted to it by least squares. The figure is the
magnitude of the tone's deviation per volt with the sign of its in-phase
part, and the in-phase and quadrature parts are printed beside it. The
bench prints the same figure with the bias nodes held (``core_50m_mhz_v``).

``signoff sim signoff/pll.toml vco_push --corner C`` on the extracted core
of commit 67b2a3d gave the figures below (run folders
``/work/runs/vco/push_C``). All figures are in MHz/V.

========  ======  ======  ======  ============  ==================
corner    DC      ladder  core    50 MHz        core at 50 MHz
========  ======  ======  ======  ============  ==================
tt        -150    -132    -18     -176.2        -182.4
slow      -274    -184.5  -89.5   -177.6        -187.1
cold      -342.5  -196.5  -146    -295.3        -304.5
fast      -157.5  -103    -54.5   -229.7        -232.8
========  ======  ======  ======  ============  ==================

The row of pushing within 50 MHz/V at 50 MHz is missed at every corner.
The ladder and top-section filters leave under 10 MHz/V of the ladder's
part at 50 MHz, and the core's own part is larger at 50 MHz than at DC.
Before this change the same bench gave -325.4 MHz/V at 50 MHz at cold
(-303.9 MHz/V with the nodes held), on the extracted core of 3ed9778.

The core's part was split by hand runs of the bench at cold on the
extracted netlist of 3ed9778, each with one element replaced by an ideal
one, as listed below (MHz/V).

==================================================  ======  =======  ======  =============
case                                                DC      core DC  50 MHz  core at 50 MHz
==================================================  ======  =======  ======  =============
as drawn                                            -344.5  -147     -325.4  -303.9
tail replaced by an ideal 2.56 mA source            -237.5  -44.5    -88.3   -48.5
as above, with b1 and b2 from a quiet source        -189.5  3.5      -54.9   -13.1
tail gate from an ideal source at vdd less its Vsg  -335    -135.5   -159.3  -126.7
10 pF from the tail gate to vdd                     -342    -144     -216.4  -185.2
10 pF from vbp to vdd                               -343.5  -148.5   -283.5  -273.3
tail and diode at L = 0.5 um, W doubled, 10 pF      -306    -98      -211.1  -176.0
==================================================  ======  =======  ======  =============

At 50 MHz the tail gate does not follow vdd. Its node is driven by the
diode's 1/gm (about 4 kohm at 20 uA) and the tail's gate capacitance, and a
few percent of lag gives gm times that in current, against a gds that is
only 1/24 of gm at cold. That part is -155 MHz/V at cold. The tail's output
conductance gives about -100 MHz/V, and the band bits, whose high level is
vdd, 35 to 48 MHz/V. Holding the gate to vdd with a capacitor works but
slows the bias start-up (section 8.18). The PMOS gate bias held to vdd
gains little, because CC1 and CC2 hold the gates to the tank at 50 MHz.
With 40 pF on the tail gate and the filters of this change, the 50 MHz
figure read -41, -80, -140 and -76 MHz/V at tt, slow, cold and fast (hand
runs of the tone alone, ideal capacitor), so the tail's output conductance
must also fall before the row is met at slow, cold and fast.

After a supply ramp of 100 ns from 0 V at cold, with a 2 fC kick at the end
of the ramp, the frequency came within 1 MHz of its final value 157 ns after
the end of the ramp, and ``vb1`` and ``vb2`` came within 1 mV of theirs
257 ns after it. This is a hand run of vco_push's circuit over 700 ns on the
extracted core of 67b2a3d (folder ``/work/runs/vco/exp/P_final_cold``). In
the same run ``vb3p`` still drifted by 3 mV between 350 and 530 ns, from the
varactors' gate current through RF3p, which also holds ``vb3p`` and
``vb3n`` within 7 mV of vdd. The ramp was not run at the other corners or on
the core before this change.

The other rows on the same extracted core are given below, from
``signoff sim signoff/pll.toml BENCH --corner C`` (folders
``/work/runs/vco/bands_C`` and ``op_C``). The least tuning above 0.55 V fell
from 35.8 to 33.3 MHz at fast and from 43.9 to 41.6 MHz at tt.

========  =======  =====  =====  ==========  =========  =======  =====  ========
corner    overlap  fmin   fmax   down over   up min     margin   core   start
          (x)      (GHz)  (GHz)  spacing     (MHz)      (mV)     (mA)   (ns)
========  =======  =====  =====  ==========  =========  =======  =====  ========
tt        3.26     2.218  2.759  1.51        41.6       274      2.93   6.3
slow      3.07     2.214  2.819  1.53        41.5       100      2.76   8.5
cold      2.93     2.231  2.829  1.61        36.3       120      2.66   5.4
fast      3.02     2.224  2.687  1.48        33.3       459      3.10   4.9
========  =======  =====  =====  ==========  =========  =======  =====  ========

``signoff run signoff/vco_core.toml`` ended SIGNOFF PASS with the noise
estimate at -113.5 dBc/Hz at slow and the planted layout fault caught, and
bank_step gave a step error of 0.70 MHz at tt and 2.46 MHz at cold (folders
``/work/runs/vco/bank_tt`` and ``bank_cold``).

The supply-noise density at 1 MHz that keeps the VCO term within 1 dB of
its -113.5 dBc/Hz at slow makes the supply term 5.87 dB lower, -119.4 dBc/Hz.
With the DC pushing at slow (274 MHz/V) as the pushing at 1 MHz, that is
5.5 nV/sqrt(Hz). The pushing at 1 MHz was not measured, and the tail gate's
lag may already raise it there. The -113.5 dBc/Hz is the Leeson estimate,
which leaves out the noise of the tail current and its bias (datasheet,
section 6), so this bound does not keep the VCO's total noise within 1 dB.

7 Testbenches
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

8 Design failures
-----------------

8.1 Kick through .ic displaced the coupling nodes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

An initial condition of 0.8 V across the tank started the oscillation at
full amplitude, but the coupling capacitors carried the gate nodes 0.3 V
away from their bias. The frequency was 60 MHz off and took 100 ns to
settle. The benches now start from a 0.1 V offset, or a 2 fC current kick in
vco_op.

8.2 High-impedance varactor bias
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first bias legs (10 to 20 uA through NMOS diodes and up to 31 kohm)
tracked the varactor threshold, but with the gate capacitance they gave
time constants near 100 ns. A band switch left the frequency drifting by
several MHz. The legs were replaced by the 12 kohm ladder, and the gate
resistors went from 20.8 to 5.2 kohm, which costs about 3% of tank Q.

8.3 Slow PMOS gate and mirror nodes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

RG1 and RG2 at 20.8 kohm with a 42 kohm sense divider took 50 ns to settle,
and a 21 kohm RC filter on the tail gate added another. RG went to
2.6 kohm, the divider to 10 and 2.6 kohm, and the tail gate was tied to the
diode directly.

8.4 PMOS coupling capacitor too small
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A 216 fF coupling capacitor against a 0.4 pF PMOS gate gave the PMOS pair
only 30% of the tank swing. CC1 and CC2 are now about three times the gate.

8.5 Tail in triode
~~~~~~~~~~~~~~~~~~

A tail of 600 um at L = 0.13 um ran in triode at cold (Vsd 90 mV against a
Vdsat of 130 mV) and gave 1.5 mA. The tail is now 1160 um at
L = 0.26 um, and the PMOS gates sit at a third of the tank common mode,
which leaves 92 mV of margin at slow.

8.6 Single varactor section
~~~~~~~~~~~~~~~~~~~~~~~~~~~

One section gives a dome-shaped Kvco in large signal, with the slope at
0.3 and 0.8 V below half of its peak. Three staggered sections flatten it.
The top section cannot be centred above about 0.65 V at 1.08 V, because its
gate bias cannot exceed vdd, so Kvco falls near 0.8 V at slow and cold.

8.7 Flicker corner of the pair
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With L = 0.13 um pairs the 1/f corner of the pair noise was 12 MHz, and the
estimate was -108.9 dBc/Hz at slow, at the limit. Pairs at L = 0.4 um give
3.2 MHz and -112.7 dBc/Hz (both in band 15, before the command searched its
band). The larger gates took most of the fixed tank
capacitance.

8.8 Control load above 2 pF
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The kept sections load ``vctrl`` with 3.0 pF at 0.3 V while oscillating. A
variant with coupling capacitors three times the varactor (40, 20 and 40
devices) kept the tuning at tt and cut the load to 2.2 pF. At slow and cold
the larger gate swing flattened the top section's curve, so the least
tuning above 0.55 V fell to 32.3 MHz at cold and the least Kvco at slow to
125 MHz/V. The variant was not kept. With R2 of 1 kohm and C3 of 1.5 pF,
the pole moves from 45 to 35 MHz between 2 and 3 pF, which costs about
0.5 deg at a 1.3 MHz crossover.

8.9 Supply in the control language
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``.param vdd`` is not a vector in ``.control``, so ``alter`` on the band
sources failed. The band code is now a ``.param`` changed with
``alterparam`` and ``reset``, or a PWL written with ``{vdd}``.

8.10 Guard rings too close to the gates
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With gate contacts on one side only, the generator's guard ring left pSD
within 0.3 um of every gate on the other side, which gave 243 pSD.i and
698 pSD.j errors in the kit's deck. The rings are now drawn 0.13 um further
out (``set_y_to_guard 0.35``).

8.11 Metal2 gate strap on 1 um fingers
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The generator's gate strap with Metal2 on every diffusion of the 1 um
varactor fingers gave 590 M2.b errors. The varactor rows now keep Metal1
only from the generator, and the script adds the vias and Metal2 it needs.
The single-finger diode had the same fault at its gate pad and now has two
fingers.

8.12 Wiring capacitance of the pair rows
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first complete drawing had 210 fF on ``outp``, of which 37 fF to
``outn`` and 49 fF to ``tail``, and band 0 at 0.8 V fell from 2825.7 to
2638.3 MHz at tt. Metal2 on every diffusion stripe of the pairs and
``outp`` and ``outn`` buses side by side were the largest parts. The pair
stripes were left with Metal1 only, a supply bus was run between the two
tank buses of each row, and CX1 and CX2 were taken out, which gave 153.7 fF
on ``outp`` (the earlier drawing of section 4).

8.13 Checks of the drawn core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

LVS refused the schematic while it held the ideal wire loads, so they were
removed. The noise row failed while the bench listed the schematic buffer
as a cell with no layout, so the buffer is now given through the spice
includes. ``signoff extract`` refuses to run while the merged netlist named
by ``extracted`` is missing, so ``make layout`` empties that name while it
extracts.

8.14 Contacts shortened without moving the buses
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first cut of the pair contacts to half a finger left the ``outp`` bus
of the NMOS row below the shorter Metal1, so the drains of MN1 lost their
bus and the wiring read 69.6 fF on ``outp`` for the wrong reason. The
device count of the extraction showed it. The buses are now placed from the
contacted span (``row_buses``).

8.15 Bank unit too small for band_low
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A bank unit of 8.0 um (106 fF) with the halved switch raised the tuning
above 0.55 V in band 15 at ff_hot to 33.0 MHz, but band 15 at 0.3 V read
2422.8 MHz at ss_bcs_cold, over the 2.40 GHz of ``band_low`` (section 5,
row 6). The unit stays at 9.1 um, and the tuning comes from the varactor
sections instead.

8.16 Switch halved below the start-up aim
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first drawing of section 5 used a 10 um switch a unit. Band 0 read
2662.9 MHz at ff_wcs_cold, but the on-branch Q fell to 10 at slow, Rp of
band 15 at slow fell from 229 to 199.5 ohm, and the noise estimate at slow
to -113.1 dBc/Hz. The gm margin scales to about 2.3 against the 2.5 aim.
The switch is now 15 um, which keeps 39 MHz over ``band_high`` there.

8.17 Ladder filter against the core's own part
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ladder's filter was expected to carry most of the 50 MHz figure, since
the ladder is 57% of the DC pushing at cold. On the extracted core before
this change, the 50 MHz tone gave -325 MHz/V at cold, of which the core
with its bias nodes held gave -304 MHz/V, against -147 MHz/V for the
core's DC part. The RC sections at the taps and the varactor gates already
passed less than a third of the ladder's part at 50 MHz, so the filter moves
the 50 MHz figure by some 30 MHz/V and the row stays missed. The hand runs
that split the core's part are listed in section 6.

8.18 Tail gate held to vdd by a MOS capacitor
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A PMOS capacitor from the tail gate (``ib``) to vdd removes most of the
core's 50 MHz excess over its DC part: 10 pF gave -188 MHz/V at cold
against -304 MHz/V, and 40 pF gave -41 MHz/V at tt. It was drawn (two
250/2 um devices under the NMOS row, 10.4 pF) and then taken out, because
the 20 uA that the bias block sinks from ``ib`` must slew the whole
capacitance by the tail's Vsg after power-up. In a 100 ns supply ramp at
cold the frequency reached 1 MHz of its final value at 522 ns with 10 pF,
against 245 ns without it (hand runs on the extracted netlist with ideal
capacitors), which the reset hold cannot pay for. A start-up path that
discharges the gate while the supply ramps would allow the capacitor and is
left open.

8.19 First drawing of the MOS capacitor
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The Metal3 plate over the left device ran from its left edge outward, so 25
of its source and drain stripes were left open and LVS failed. With the
plate fixed, the generator's Metal2 stripes at L = 2 um came within 0.15 um
of the gate strap (52 M2.b errors), and a TopMetal1 strap of 1.6 um broke
TM1.a. The stripes' vias were cut to 80% of the finger and the strap
widened to 2 um, which passed DRC and LVS before the device was removed.

8.20 Cases named by words in the control block
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first vco_push compared its loop variable with words (``if $case =
nominal``), which ngspice reads as vector names, so every run took the
nominal branch. The cases are numbered now.

8.21 Start-up pull-down sensed at the tail
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The third attempt kept 40 pF from the tail gate to vdd and added a start-up
PMOS (2/0.13 um) from the gate to vss with its gate on ``tail``, meant to
conduct while the tail is off and to turn off once the tail node rises.
Hand runs at cold on the extracted netlist of 67b2a3d, with both parts as
top-level elements on ``ibc`` and ``xcore.tail`` (scratch runs outside
the repository), gave -140 MHz/V at 50 MHz with the
tone and no oscillation by 700 ns after a 100 ns ramp. While the tail is off
its node floats near vdd, so the pull-down never turns on, and the gate
still fell at the 20 uA of the bias alone (1.02 V at 100 ns, 0.68 V at
690 ns). The pushing row therefore stays open with the figures of section
6.1, and a tail with a lower output conductance and a start-up path that
does not depend on the tail node are left for a later step.

9 Open items
------------

The items below miss the design aims or were not run.

- Pushing at 50 MHz is -176 to -295 MHz/V (section 6.1) against the
  50 MHz/V of the design review (DR-28). The tail gate's lag behind vdd and
  the tail's output conductance dominate it. A capacitor on the tail gate
  needs a start-up path for the gate, and the output conductance a longer
  or cascoded tail, which the 100 mV of margin at slow does not yet allow.
- The pushing at 1 MHz was not measured, so the supply-noise density of
  section 6.1 rests on the DC pushing.
- vco_push and vco_bands of this change were not run at the crossings.

- The drawn wiring is 133.7 fF on ``outp`` against the 100 fF a side of the
  design review (DR-21). Without the parts that lie across a capacitor the
  tank sees 112 fF, and section 5 pays for it in the tank.
- The source and drain resistance of the partly contacted pair fingers is
  not extracted, since the extraction takes capacitance only.
- The gm margin at slow in band 15 is about 2.5, at the aim, scaled from
  the schematic margin by the extracted Rp. It was not recomputed from the
  operating point of the extracted core.
- The control input exceeds 2 pF below about 0.55 V (3.0 pF oscillating
  at tt and 3.4 pF at the fast operating point, both at 0.3 V, with the
  earlier sections).
- The least tuning below 0.55 V is 35.5 MHz at tt and 31.5 MHz at fast, and
  above it 35.8 MHz at fast and 34.3 MHz at ff_hot, under the 43 MHz aim in
  the lowest bands, though above one spacing and 31.25 MHz.
- vco_bands takes 3.5 to 4.5 minutes at one corner on an idle machine,
  against about two.
- The simulated varactor Q assumes the quasi-static PSP model, which leaves
  out channel resistance at L = 0.5 um.
- Only vco_bands was run at the crossings on the present core. The pushing
  of section 6 and the control load of section 1 come from the earlier
  sizing.
