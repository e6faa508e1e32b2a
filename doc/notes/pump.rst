Pump, filter, hold and bias notes
=================================

Every figure below comes from the schematic netlists with estimated wire
loads. Corners are typical (tt, 1.20 V, 27 C), slow (ss, 1.08 V, 85 C), cold
(ss, 1.08 V, -40 C) and fast (ff, 1.32 V, -40 C).

1 Charge pump (cp)
------------------

The pump steers two 300 uA sources, the PMOS up source M6 and the NMOS down
sink M11, either to ``out`` or to the steering node ``dummy``. A replica
branch at two fifths scale (M12 to M15, 120 uA) copies both sources and their
switches, held on. The amplifier compares the replica node with ``out`` and
drives the gates of both sinks (``vbn``), so the down current equals the up
current at the output voltage. The up current is set by ``ib`` through a
self-cascode NMOS mirror (M1 to M4) and the PMOS reference M5, scaled 15 to 1.
The replica was doubled from one fifth because the ratio of M11 to M15 sets
the up and down currents of the idle pump, and their difference flows into
``out`` for the whole reset pulse.

The amplifier has complementary input pairs (M18 and M19, M27 and M28, each
with a 10 uA tail) so that it works over 0.3 to 0.8 V at 1.08 V. Their
currents are summed at ``vbn`` through mirrors, and the replica sink M15 is
its second stage. C1 (1.95 pF) with R2 (5 kohm) from ``vbn`` to the replica
node is the Miller compensation. R1 (1 kohm) between ``replica`` and
``sense`` carries no current and is the injection point of the loop-gain
testbench.

``dummy`` is held at ``out`` by a two-stage unity-gain amplifier (the servo)
and a 10 pF reservoir (C2 to C5 and C7 to C10, eight cap_cmim of 28.8 um,
under the 30 um side that the kit's MIM generator draws). While only one
switch pair is on, ``dummy`` carries the whole pump current, which the
reservoir supplies (28 mV after 1 ns at fast and 0.8 V), and the servo
recharges it within the cycle. The servo's
first stage is an NMOS pair (M33, M34, 16u/2u) whose drains both go into PMOS
diodes (M35, M37), so both halves of the pair see the same drain voltage. M36
copies one half into ``dx`` and M38 with the NMOS mirror M39 and M40 takes
the other half out. The tail (M31, M32) is 5 uA from ``ib``. The pair runs in
weak inversion and works down to ``out`` of 0.3 V, where its tail is starved
but the second stage still gives enough gain. The second stage is the NMOS
sink M41 (60u/1u) against the fixed 150 uA source M42 from ``vbp``. C6
(2.1 pF) from ``dx`` in series with R4 (3 kohm) to ``dummy`` is the Miller
compensation. R3 (1 kohm) between ``dummy`` and ``dummy_sense`` is the
servo's injection point.

Every charge error of the pump scales with the voltage step that ``up_drain``
and ``down_drain`` take between the two switch states. They carry about
260 fF and 150 fF, mostly the drains of M6 and M11, so an offset of
``dummy`` against ``out`` of 1 mV costs up to 0.26 fC per cycle. The servo's
systematic offset is 1.0 to 2.9 mV over 0.3 to 0.8 V and the four corners,
against -11 to +6 mV for the single-stage follower it replaces.

Note that R4 must sit on the ``dummy`` side of C6. With the resistor on the
``dx`` side, the node between them had no DC path but R4 into the high-gain
node, and the operating point failed at cold with the detector attached.

The pump draws 0.62 mA at tt with both switches off (cp_dc), against 0.47 mA
before the servo and the larger replica.

The ports are listed below.

======  =========  ==========================================================
port    direction  use
======  =========  ==========================================================
up      input      up request, active high, full swing, gate of M8 (20u/0.13u)
upb     input      complement of up, gate of M7 (20u/0.13u)
dn      input      down request, active high, gate of M9 (10u/0.13u)
dnb     input      complement of dn, gate of M10 (10u/0.13u)
out     output     pump current into the filter node vcp
ib      input      20 uA sourced into the pin, self-cascode NMOS diode (0.47 V)
vdd     supply     1.08 to 1.32 V
vss     supply     ground
======  =========  ==========================================================

1.1 Phase detector and its drivers
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each flop ends its pulse through a NOR of its own state and ``reset``
(M7, M8, M45, M46 for up, M16, M17, M47, M48 for down), so the end of both
pulses is one gate after the common ``reset`` edge. Before, the end went
through three stages of each flop, and those small devices set most of the
mismatch of the pulse widths. Two inverters (M49 to M52, L 0.2 um) delay
``reset`` inside the loop, so that the reset pulse stays over 150 ps at fast
and each flop has cleared before ``reset`` falls. The keepers M9 and M18 have their
gates on ``vss``. They pull ``up_low`` and ``dn_low`` up at all times, which
the set devices (M5, M6, M14, M15, 3u each) overcome. With the former keepers
a flop could sit set at the operating point, and the pump then started each
run with ``dummy`` drawn down to 0.05 V.

The PFD drives the pump's switch gates, about 50 fF on ``up`` and ``upb``
(PMOS 20u/0.13u, ng 5) and 25 fF on ``dn`` and ``dnb`` (NMOS 10u/0.13u).
Each switch pair changes over make before break. The up drivers pull down
harder than they pull up, so ``up`` and ``upb`` cross low and both PMOS
switches conduct at the change, and the down drivers pull up harder, so
``dn`` and ``dnb`` cross high. With both switches of a pair briefly off, the
source node between them ran away by up to 100 mV and returned that charge
to ``out`` (section 6.13). The
sizes are listed below.

==========  ============================  ===========================
output      stages                        NMOS/PMOS (um), L 0.13 um
==========  ============================  ===========================
up          inverter, inverter            1/3.4, 4/3
upb         pass gate, inverter           0.7/0.7, 3.5/1.2
dn          inverter, inverter            0.5/1, 0.55/1.6
dnb         pass gate, inverter           0.5/0.5, 0.55/1.6
reset       nand, two inverters, nand     0.9/0.8, 0.4/1 (L 0.2), 0.4/1 (L 0.2), 2/3
==========  ============================  ===========================

1.2 Results
~~~~~~~~~~~

The results below come from ``signoff sim signoff/pll.toml BENCH --corner
X --samples 0`` on the schematic netlists of commit 7669fb5, and the CI
run of 7660a16 gave the same figures. Icp, the mismatch and the idle
supply current are from cp_dc, the margins from cp_stab (least over ``out``
at 0.3, 0.55 and 0.8 V), the gain error and zero-error charge from cp_charge
and the reset pulse from pfd_reset.

======  ========  ============  ========  ========  ========  ==========  ========  =========
corner  Icp (uA)  mismatch (%)  idd (uA)  PM (deg)  servo     gain error  Q0 (fC)   reset
                                                    PM (deg)  (%)                   (ps)
======  ========  ============  ========  ========  ========  ==========  ========  =========
tt      294.3     0.052         617.1     97.5      68.3      7.13        1.23      241.5
cold    284.9     0.055         593.9     101.5     71.6      6.00        -1.24     355.6
slow    287.4     0.078         601.3     93.3      71.2      5.17        -1.20     376.3
fast    299.7     0.060         628.0     97.1      63.8      9.39        2.05      162.7
======  ========  ============  ========  ========  ========  ==========  ========  =========

Every row is met at the four corners. The gain error is largest at fast
(9.39% at +100 ps and 0.3 V), where the zero-error charge of 2.05 fC is
already 7% of Icp times the error. The same rows at the five corner
crossings are in the crossings notes (9.23% or less).

Over 30 mismatch samples at tt (``--samples 30 -j 3``) cp_charge still misses
both of its rows. The largest zero-error charge of a sample runs from -2.35
to +5.23 fC and 4 samples exceed 3 fC, against -3.69 to +4.60 fC and 7
samples with attempt 4b and -5.44 to +6.57 fC and 14 samples with the first
design. Per output voltage its mean is 0.8 to 1.2 fC and its standard
deviation 1.4 to 1.6 fC, which the drivers of attempt 5 left as they were.
The gain error runs from 3.4 to 21.0% and 7 samples exceed 10%, against 5.2
to 19.6% and 15 samples with 4b. Sample 6 is the worst of both rows. Over 30
samples cp_dc gives a worst mismatch of 1.62% at tt, against 1.48% with 4b.
The pump is the same at DC, so the added capacitors changed the draws of
the same seeds, and the samples of the two designs do not pair up.

The whole loop was run on the pump and PFD of attempt 4b (section 1.4)
with the extracted VCO core (``signoff sim signoff/pll.toml loop_tran
--corner X``). Every loop row held at the four corners, as listed below.
The datasheet gives the CI run on the present design.

======  ===========  ===========  ==========  =========  ==========  ========
corner  fout (MHz)   lock (cyc)   vctrl (V)   first      spur (dBc)  wall
                                              error (ns)             (min)
======  ===========  ===========  ==========  =========  ==========  ========
tt      2500.007     56           0.435       -0.445     -80.5       45.1
cold    2500.027     62           0.649       0.285      -71.3       45.7
slow    2500.022     47           0.594       0.251      -71.5       44.3
fast    2499.964     54           0.597       0.241      -82.4       45.4
======  ===========  ===========  ==========  =========  ==========  ========

The power at tt was 6.45 mW, against 6.25 mW with the first pump.

Icp is 2% under 15 times 20 uA because the 1 Mohm of the testbench's current
source draws about 0.47 uA from ``ib``.

1.3 Sources of the zero-error charge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The charge at zero error is the up current times the up pulse less the down
current times the down pulse, plus the charge that the switch nodes exchange
with ``out``. To find its spread, mismatch was confined to one cell or one
group of devices at a time (``mm_ok=0`` on every other device of the kit's
mismatch models) in a scratch copy of cp_charge reduced to the zero-error
case. It used the same 30 seeds at tt as the sign-off command, and with every
device varying it gave the same charges as the signoff run. The standard
deviations of the first design, over the three output voltages, are listed
below.

=================================  ================
mismatch confined to               sigma Q0 (fC)
=================================  ================
every device                       2.12 to 2.56
reference buffer                   0.10 to 0.11
PFD                                1.64 to 1.71
PFD flops (M1 to M18)              1.54 to 1.86
PFD up drivers                     0.50 to 0.53
PFD down drivers                   0.49 to 0.58
PFD reset gates                    0.06 to 0.08
pump                               1.27 to 1.72
pump sources and replica           0.78 to 1.36
pump switches                      0.80 to 0.86
follower                           0.15 to 0.30
replica amplifier                  0.08 to 0.20
=================================  ================

In the flops the end of the pulse varied most (4.7 ps standard deviation
between up and down), because it ran through three small stages in each flop.
Every device there has the minimum length, and the kit draws one length error
of 2 nm for a whole multi-finger device. A PMOS at 0.13 um therefore varies
by 2.5 to 3% in current whatever its width, against 0.8% at 0.26 um. The
pump's sources acted mostly through the follower. Their up and down mismatch
of about 0.5% had to be carried by the follower, whose low transconductance
turned it into an offset of ``dummy``. With an ideal holder the same devices
gave 0.42 fC. The switches act through the step of their source node, which
is their threshold mismatch times the node's capacitance.

In the final design the same runs give 0.88 to 0.94 fC from the PFD and
0.90 to 1.11 fC from the pump, so both halves must shrink again to hold
every sample within 3 fC.

1.4 Attempts on the charge rows
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Five designs were tried. The figures are listed below, each from
``signoff sim signoff/pll.toml cp_charge --corner X --samples 0`` on the
schematic unless marked scratch.

=======  ===================================  ==========================  ===========================
attempt  change                               gain error (%)              Q0 (fC)
                                              tt, cold, slow, fast        tt, cold, slow, fast
=======  ===================================  ==========================  ===========================
1        follower and trimmed drivers         9.85, 8.50, 7.23, 13.78     1.96, -0.64, -3.27, 2.94
2        complementary servo, replica 2/5,    24.28, 28.44, 22.34, --     1.04, -1.90, -2.13, --
         NOR-ended flops, drivers set on Q0
3        L 0.2 um switches, drivers set on    scratch, not taken          -4.15 at slow (scratch)
         Q0 and +-100 ps
4a       NMOS-input servo, drivers set on     6.87, 8.09, 10.96, 10.93    1.03, -2.52, -3.36, 2.42
         Q0 and +-100 ps
4b       4a with the upb pass gate 0.7 um     8.57, 5.97, 7.31, 11.74     1.47, -1.36, -2.50, 2.65
5        4b with make-before-break drivers,   7.13, 6.00, 5.17, 9.39      1.23, -1.24, -1.20, 2.05
         reset delay L 0.2 um, 10 pF
         reservoir
=======  ===================================  ==========================  ===========================

Attempt 2 met the zero-error charge at tt, cold and slow, but its driver
search had only looked at zero error. It chose a 16 um pull-down for
``upb``, which added 7 to 10 fC to every pulse that the up side leads, so the
gain error rose to 22 to 28%. Fast was not run. The same design, in the
scratch deck over 30 seeds, gave a zero-error charge from -3.26 to +4.12 fC
with a standard deviation of 1.4 to 1.6 fC per output voltage, of which the
PFD gave 1.2 to 1.3 fC and the pump 1.0 to 1.1 fC.

Attempt 3 lengthened the four switches to 0.2 um (20u each, the replica
switches scaled), which had brought the pump's own spread from 1.3 to 1.8 fC
down to 0.6 to 0.8 fC with ideal drive. Its driver search at the four
corners stopped at -4.15 fC at slow and 0.8 V, because the longer up switch
takes the up source's headroom at 1.08 V, and it was not taken further.

Attempt 4 replaced the complementary input of the servo by the NMOS pair
alone, which also lets the operating point converge, and searched the drivers
on the zero-error charge and on +100 and -100 ps at the three output voltages
and four corners. The final design is 4b. Its remaining error is a tilt over
the corners, negative at slow and positive at fast and 0.8 V. The pump
itself is flat within 1 fC over the corners and output voltages when driven
by ideal 30 ps edges, so the tilt comes from the drivers' edges, and no
driver size tried moved slow and fast together.

Attempt 5 started from a transient of 4b at fast and 0.8 V with the switch
nodes probed, in a scratch copy of the deck that ``signoff sim
signoff/pll.toml cp_charge --corner fast`` composed, on the schematics. Two mechanisms stood out. First, the final inverters were
balanced, so ``dn`` and ``dnb`` crossed at 0.76 V while ``down_drain`` sat at
0.61 V, and for about 30 ps neither NMOS switch conducted. ``down_drain``
fell to 0.51 V, ``up_drain`` rose from 0.85 to 0.89 V in the same way, and
``out`` paid the charge back. Second, during a one-sided pulse the reservoir
of 5 pF carried the whole pump current, so ``dummy`` rose 46 mV in the first
nanosecond and 105 mV over a 4 ns pulse. The idle side's switch node follows
``dummy`` through its switch in triode, and when the pulse ended it returned
the difference to ``out`` (11.4 fC at -1000 ps, about 4%).

The drivers now pull harder towards the state that turns their switch on
(up side 4u/3u and 3.5u/1.2u, down side 0.55u/1.6u, NMOS/PMOS), so every
pair changes over make before break. That shortened ``up`` at half supply, and
the reset pulse at fast fell to 134 ps, so the two delay inverters of the
reset path were lengthened to 0.2 um (163 ps at fast, 376 ps at slow). The
reservoir was doubled to 10 pF, which in the same scratch transient holds
``dummy`` within 28 mV after 1 ns and 84 mV at the peak, and leaves the
servo 63.8 deg of margin at fast (cp_stab).
In the scratch decks at fast the -1000 ps case at 0.8 V fell from 11.4
to 5.5 fC and the zero-error charge at 0.8 V from 2.65 to 1.65 fC. The driver widths were
chosen from eleven variants, each run at the four corners on scratch copies
of the composed cp_charge decks, the last six also at ff_low_hot and
ff_wcs_cold.

2 Loop filter (lpf)
-------------------

The filter is R1 and C2 in series across C1 at ``vcp``, followed by R2 into
C3 at ``vctrl``. It has no supply, and the substrate of both resistors is
``vss``. The elements are listed below.

=======  ========  ====================================
element  value     device
=======  ========  ====================================
R1       5.6 kohm  rppd, w 2 um, l 42.93 um
C1       0.6 pF    cap_cmim, 20 x 19.9 um
C2       85 pF     cap_cmim, 75 x 75.5 um, m 10
R2       1.0 kohm  rppd, w 2 um, l 7.45 um
C3       1.5 pF    cap_cmim, 31.6 x 31.6 um
=======  ========  ====================================

lpf_ac writes the transimpedance into ``vctrl`` for 0.5, 1 and 2 pF of VCO
input. Its magnitude at 1.3 MHz with 2 pF is 5.39 kohm at tt, 5.79 kohm at
cold, 5.89 kohm at slow and 4.90 kohm at fast.

3 Hold switches (vhold)
-----------------------

Each path is a transmission gate of a 60u/1u NMOS and a 60u/0.13u PMOS from
``vcal`` to ``vctrl`` or ``vc2``. An internal inverter makes ``holdb``. Note
that the ``hold`` pin drives about 1 pF of gates.

The results below come from hold_ron, over 0.3 to 0.8 V on both paths, with
the off leakage taken with ``hold`` low and both outputs at 0.3 to 0.8 V.

======  ================  ================
corner  Ron max (ohm)     leakage (nA)
======  ================  ================
tt      107.7             0.030
cold    303.9             0.003
slow    222.6             0.249
fast    55.5              0.074
======  ================  ================

A scratch transient at tt and cold started the filter at 0 V with ``vcal``
behind 200 ohm and 1 pF on ``vctrl``. Both ``vctrl`` and ``vc2`` were within
0.2 mV of ``vcal`` after 290 ns. When ``hold`` falls, channel charge pulls
``vctrl`` down by 55 mV (tt) for a few nanoseconds, and the filter settles
3.5 mV low at tt and 1.2 mV low at cold.

4 Bias (bias)
-------------

The ``ibias`` diode is a self-cascode NMOS pair (M1, M2) at about 0.4 V. The
same pair, copied, sinks ``ib_vco`` and holds its bottom device's drain
still from 0.3 to 0.9 V. A half-size copy feeds the PMOS reference M7 at
10 uA, which four 2:1 PMOS mirrors copy to ``ib_buf``, ``ib_div2``, ``ib_cml``
and ``ib_cp``. Both gate lines carry a 2 pF filter capacitor.

The results below come from bias_dc. The currents are taken with diode loads
near mid-range, and the spread is the worst deviation from 20 uA of a copy
whose outputs are forced over 0.4 to 0.7 V (sources) and 0.4 to 0.8 V under
vdd (sink).

======  ============  =============  ===========  ==========
corner  ib_vco (uA)   sources (uA)   spread (%)   idd (uA)
======  ============  =============  ===========  ==========
tt      19.83         20.04          1.95         90.1
cold    19.53         19.53          3.81         87.9
slow    19.61         19.71          3.36         88.7
fast    19.97         20.36          2.15         91.4
======  ============  =============  ===========  ==========

About 2% of the spread is the 1 Mohm source resistance of the testbench's
reference, which draws 0.4 uA from ``ibias``.

5 Crossings
-----------

The shortest benches were also run by hand at three crossings of the
specification's ranges. The results are listed below.

==============================  ============  =========  ==========  ========
crossing                        mismatch (%)  Ron (ohm)  spread (%)  PM (deg)
==============================  ============  =========  ==========  ========
ff, 1.08 V, 85 C, R and C bcs   0.019         116.1      2.22        64.2
ss, 1.08 V, 85 C, R and C bcs   0.075         222.6      3.36        66.3
ff, 1.32 V, -40 C, R and C wcs  0.051         55.5       2.15        85.3
==============================  ============  =========  ==========  ========

6 Design failures
-----------------

6.1 Pump current 18% high
~~~~~~~~~~~~~~~~~~~~~~~~~

The first pump gave 355 uA at tt. The plain NMOS mirror that feeds the PMOS
reference sat 0.3 V higher than its diode, and the kit's NMOS current changes
by about 10% per 0.3 V of drain voltage even at L of 4 um. The mirror was made
self-cascode (2u-long bottom device, ten times wider 0.5u top device), which
holds the error near 1% from 0.3 to 0.9 V. The bias block uses the same pair.

6.2 Systematic mismatch of 0.85%
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The main switches had fingers of 5 um and 2.5 um against 4 um and 2 um in the
replica, and the mismatch was 0.85% at 0.8 V (tt). With equal finger widths
it fell to 0.035%.

6.3 Replica loop margin of 48 deg
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Lengthening the sources to 2 um for matching put about 4 pF of gate on
``vbn``, and plain Miller compensation left 48 deg at tt with the second pole
near 15 MHz. A 5 kohm resistor in series with the Miller capacitor gave 75 deg.

6.4 Testbench traps
~~~~~~~~~~~~~~~~~~~

In ngspice ``let`` lines, ``<`` and ``>`` are taken as redirections, so a
comparison there was replaced by ``(a + b + abs(a - b)) / 2``. A vector made
before a later analysis belongs to the earlier plot and is reached as
``ac1.name``.

6.5 Steering node dragged to a rail
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With ``dummy`` floating, the idle source drove its own drain towards a rail
and returned that charge with the opposite sign when its switch closed
(30 to 51% of Icp times the error at fast). A follower alone falls short
because ``dummy`` carries the whole pump current during a one-sided pulse.
The follower and the 5 pF reservoir of section 1 hold it within 60 mV for
1 ns. The planted fault ``tests/faults/cp_no_follower.patch`` removes both
again (with the servo of section 1 it removes the servo), and cp_charge then
gives a gain error of 99.7% and a zero-error charge of 5.07 fC at tt, and
89.6% and 3.79 fC at fast.

6.6 Zero-error charge of -5.6 fC
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the drivers sized for 25 fF, the upb pulse was 20 ps shorter than the
dn pulse at tt and the zero-error charge at 0.55 V was -5.6 fC at tt, -4.5
fC at fast, -5.0 fC at cold and -9.0 fC at slow. Doubling the up side alone
gave -6.8 to -1.9 fC. The charge moves with the strength of every stage
and not in one direction, so the drivers were trimmed by runs of a
zero-error transient at all four corners. The attempts at 0.55 V and 0.8 V
are listed below.

==============================================  =================  =================
drivers (up, upb PMOS, down, pass gate)         Q0 at 0.55 V (fC)  Q0 at 0.8 V (fC)
==============================================  =================  =================
2u/4u, 4u, 1u/2u, 1u                            -6.8 to -1.9       not run
3u/6u, 6u, 1u/2u, 1.5u                          -8.4 to -2.8       not run
2u/4u, 4u, 0.7u/1.4u, 1u                        -5.9 to -1.6       not run
2u/4u, 2u, 0.7u/1.4u, 1u (chosen)               -1.8 to 1.2        -3.3 to 2.9
2u/4u, 1.5u, 0.7u/1.4u, 1u                      0.4 to 2.3         -0.1 to 4.3
2u/4u, 1u, 1.2u/2.4u, 1u                        3.5 to 4.1         4.4 to 6.4
2u/4u, 4u, 1u/2u, 0.5u                          -4.8 to -0.1       -12.3 to 0.0
2u/4u, 4u, 1u/2u, 2u                            -10.9 to -3.4      -13.3 to -2.1
==============================================  =================  =================

The chosen set has the least magnitude found. A weak upb pull-up narrows the
spread over the corners but moves every corner positive, and no size tried
moved the corners back together. The spread at 0.8 V is what misses the two
rows.

6.7 Follower offset of -26 mV
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first follower had a 16u/2u PMOS mirror. At 0.8 V and 1.08 V its output
device left saturation, and ``dummy`` sat 26 mV under ``out`` at slow, which
gave -7.6 fC at zero error. Doubling the tail made it -68 mV. A 24u/1u
mirror brought the offset to -10 mV.

6.8 Charge testbench
~~~~~~~~~~~~~~~~~~~~

The first deck ran 3 minutes 39 s at tt because a 2 ps print step also
limits ngspice's internal step. A 50 ps step changed no charge by more than
0.3 fC and brought it to 67 s. Its 8 ns long-pulse cases lagged in every
cycle, so the follower lost ``dummy`` to a rail, and the swing of the up
source's drain moved ``vbp`` through its gate-drain capacitance, which read
a down current of 275 uA at 0.8 V. The long pulse now lags in the measured
cycle alone and is read 1.5 to 2.5 ns after it starts. Note that an ngspice element
whose name starts with ``f`` is a current-controlled source, which broke the
first follower injection in cp_stab.

6.9 Follower offset set the charge against output voltage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Driven by ideal 30 ps edges, the pump of attempt 1 gave +0.65 fC at
``out`` of 0.3 V and -1.03 fC at 0.8 V at tt, and -3.18 fC at 0.8 V at slow.
With ``dummy`` forced to ``out`` a pump of the same kind stayed within -1.2
to +0.5 fC at every corner. The single-stage follower had a systematic
offset of +4 to +6 mV at 0.3 V and -6 to -11 mV at 0.8 V. Longer mirrors, a
symmetrical current-mirror follower and wider or narrower pairs each left it
at 5 mV or more, because at 0.8 V and 1.08 V the NMOS pair's drains sit under
its gates and its devices leave saturation. The servo of section 1 holds the
offset to 1.0 to 2.9 mV.

6.10 Detector set at the operating point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In a third to half of the mismatch samples of a scratch run, ``dummy``
moved by 30 to 240 mV during the measured cycle. The operating point had put
the up flop in its set state, which is valid at DC because ``up_low`` floats
while ``up_int`` is high. The pump then sourced into ``out`` and sank from
``dummy``, and drew ``dummy`` down to 0.05 V before the first edges cleared
the flop.
The keepers now have their gates on ``vss``, so the reset state is the only
DC solution, and every later sample started in it.

6.11 Servo operating point
~~~~~~~~~~~~~~~~~~~~~~~~~~

With R4 between ``dx`` and C6, and with complementary input pairs in the
servo, the operating point failed at cold for some driver sizes, once with
every node at NaN, which voids the bench. Either change alone, R4 moved to the
``dummy`` side or the PMOS pair removed, made the dynamic gmin stepping
converge again. Both were taken.

6.12 One-sided charge of a strong upb pull-down
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first driver search of attempt 2 minimised the zero-error charge alone
and ended with a 16 um pull-down for ``upb``. Each pulse that the up side
leads then carried 7 to 10 fC more than Icp times its width, so the gain
error reached 24% at tt. The later search weighs the charge at +100 and
-100 ps as well.

6.13 Switch pairs off at the change-over
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With balanced final inverters, ``dn`` and ``dnb`` crossed at 0.76 V at fast
while ``down_drain`` sat at 0.61 V, so neither NMOS switch conducted for
about 30 ps. ``down_drain`` fell to 0.51 V, ``up_drain`` rose by 40 mV in
the same way, and ``out`` paid the charge back, which added to the
zero-error charge at 0.8 V (2.65 fC at fast). The final stages now pull
harder towards the state that turns their switch on, so each pair changes
over make before break (section 1.1).

6.14 Reservoir drift during one-sided pulses
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With 5 pF, ``dummy`` rose 105 mV over a 4 ns down pulse at fast and 0.8 V,
and the idle up side's switch node, which follows it, returned the
difference to ``out`` when the pulse ended (11.4 fC at -1000 ps). The
reservoir is now 10 pF (84 mV peak, 5.5 fC).

6.15 Reset pulse shortened by the skewed drivers
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The make-before-break drivers make ``up`` rise later and fall earlier at
half supply, and pfd_reset at fast read 134 ps against its 150 ps limit.
The two delay inverters of the reset path were lengthened from 0.13 to
0.2 um (163 ps at fast, 376 ps at slow against 400 ps).

6.16 Planted fault no longer applying
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The second row of reservoir capacitors changed the lines that
``cp_no_follower.patch`` removes, so the patch failed to apply. It was
written again from the new sheet, and still takes the servo and every
reservoir capacitor out.

6.17 Charge runs shortened
~~~~~~~~~~~~~~~~~~~~~~~~~~

cp_charge ran 34 times in CI (four corners and 30 mismatch samples) at 1.4
to 1.9 minutes a run. Each of its 33 cases ran three reference cycles and
read the third. The first cycle now serves only to leave the operating
point, and the charge of the second one is read, so every case runs 38 ns
instead of 58 ns and the buffer-delay run 30 ns instead of 50 ns. The model
bench's ``pump_zero`` deck was cut the same way. Both decks were run with
``signoff sim signoff/pll.toml cp_charge --corner X --samples 0``, the
two-cycle deck as a copy in ``/work/runs/runtime/charge``, at tt and slow
on the schematic netlists of commit 3ed9778. The figures are listed below,
with the wall time of each run on a machine running five to seven other
simulations.

======  =====================  =====================  ==================  =========
corner  deck                   gain error (%)         Q0 at worst (fC)    wall (s)
======  =====================  =====================  ==================  =========
tt      three cycles           7.131 (0.3 V, +100)    1.233               70.4
tt      two cycles             6.887 (0.3 V, +100)    1.245               53.4
slow    three cycles           5.174 (0.55 V, -100)   -1.197              70.3
slow    two cycles             5.797 (0.55 V, -100)   -1.032              54.4
======  =====================  =====================  ==================  =========

The worst case stays at the same output voltage and lag. The gain error
moves by 0.24 and 0.62 points against its 10% limit and the zero-error
charge by 0.01 and 0.17 fC against 3 fC, so the second cycle is not quite
the settled one at slow. A three-cycle run with a 200 ps step limit took
50 s but moved the zero-error charge by 0.11 fC at tt and 0.34 fC at slow,
more than the shorter run, and was not kept.

6.18 Mismatch samples started by a hand run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/pll.toml cp_charge --corner tt`` without
``--samples 0`` starts the 30 mismatch samples of the ``_mc`` rows beside
the corner run, 16 simulations at once on a shared machine. The first
timing runs of section 6.17 did that and were stopped. Hand runs of this
bench take ``--samples 0``.

7 Runs
------

Each bench was run through the sign-off command at tt, cold, slow and fast
on the design of attempt 5 (commit 7669fb5): cp_dc, cp_stab, cp_charge and
pfd_reset with ``--samples 0``, and cp_charge and cp_dc over 30 mismatch
samples at tt. ``tclsh benches/crossings.tcl cp_charge cp_dc cp_stab
pfd_reset hold_ron`` ran the pump rows at the five crossings (crossings
notes). The planted fault was applied to a copy of the tree and cp_charge
run there at tt (105% gain error). The attempts of section 1.4 ran
cp_charge at the corners listed there. The driver searches, the confined
mismatch runs, the follower offsets, the switch-node probes and the ideal
holder and ideal drives of sections 1.3, 1.4, 6.9 and 6.11 are scratch runs
of composed or zero-error decks with the project's cells and the kit's
corner and mismatch models. The whole loop with this pump ran in the CI
run of commit 7660a16, whose figures are in the datasheet (6.45 mW at tt).

The crossings of section 5, the loop gain at 0.3 and 0.8 V, the pulse
transients, the hold release and a supply ramp of the bias and pump
together (settled within 1 us) were hand runs made before the follower was
added and were not repeated. No layout of the pump exists and nothing here
is extracted.
