Pump, filter, hold and bias notes
=================================

Every figure below comes from the schematic netlists with estimated wire
loads. Corners are typical (tt, 1.20 V, 27 C), slow (ss, 1.08 V, 85 C), cold
(ss, 1.08 V, -40 C) and fast (ff, 1.32 V, -40 C).

1 Charge pump (cp)
------------------

The pump steers two 300 uA sources, the PMOS up source M6 and the NMOS down
sink M11, either to ``out`` or to the steering node ``dummy``. A replica
branch at one fifth scale (M12 to M15, 60 uA) copies both sources and their
switches, held on. The amplifier compares the replica node with ``out`` and
drives the gates of both sinks (``vbn``), so the down current equals the up
current at the output voltage. The up current is set by ``ib`` through a
self-cascode NMOS mirror (M1 to M4) and the PMOS reference M5, scaled 15 to 1.

The amplifier has complementary input pairs (M18 and M19, M27 and M28, each
with a 10 uA tail) so that it works over 0.3 to 0.8 V at 1.08 V. Their
currents are summed at ``vbn`` through mirrors, and the replica sink M15 is
its second stage. C1 (1.95 pF) with R2 (5 kohm) from ``vbn`` to the replica
node is the Miller compensation. R1 (1 kohm) between ``replica`` and
``sense`` carries no current and is the injection point of the loop-gain
testbench.

``dummy`` is held at ``out`` by a unity-gain follower and a 5 pF reservoir
(C2 to C5, four cap_cmim of 28.8 um, under the 30 um side that the kit's MIM
generator draws). While only one switch pair is on, ``dummy`` carries the
whole pump current, which the reservoir supplies (60 mV for a 1 ns pulse),
and the follower recharges it within the cycle. The follower is two
five-transistor amplifiers in parallel with their outputs on ``dummy``, an
NMOS pair (M33, M34, 40 uA tail M31 and M32 from ``ib``) with a PMOS mirror
(M35, M36) and a PMOS pair (M38, M39, 40 uA tail M37 from ``vbp``) with an
NMOS mirror (M40, M41). Each side can move ``dummy`` by 40 uA. The reservoir
is its only compensation, so its loop has one dominant pole. R3 (1 kohm)
between ``dummy`` and ``dummy_sense`` is the follower's injection point.
The follower's loop gain is only about 15 dB at low frequency, because the
idle up source and down sink load ``dummy`` with about 16 kohm. Its offset
is therefore 4 to 6 mV at ``out`` of 0.3 V and -6 to -11 mV at 0.8 V.

The PMOS mirror of the follower is 24u/1u so that its output device stays
saturated with ``dummy`` at 0.8 V and a 1.08 V supply. The pump draws about
0.47 mA at tt with both switches off, against 0.40 mA before the follower.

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

1.1 PFD output drivers
~~~~~~~~~~~~~~~~~~~~~~

The PFD drives the pump's switch gates, about 50 fF on ``up`` and ``upb``
(PMOS 20u/0.13u, ng 5) and 25 fF on ``dn`` and ``dnb`` (NMOS 10u/0.13u).
The up and upb drivers are now 2u/4u with a 1u/2u inverter and a 1u pass
gate before them. The PMOS of the upb driver (M36) is 2u, so the end of the
up pulse is slowed, and the down drivers are 0.7u/1.4u. These two sizes
trim the charge at zero phase error. The reset NAND pull-downs (M19, M20)
are 0.9u so that the reset pulse stays near its former values. pfd_reset now
loads the detector with the pump itself.

1.2 Results
~~~~~~~~~~~

The results below come from ``signoff sim signoff/pll.toml BENCH --corner
X`` on the schematic netlists, with cp_charge run with ``--samples 0`` at
each corner. Icp and the idle supply current are from cp_dc, the margins
from cp_stab (least over ``out`` at 0.3, 0.55 and 0.8 V), and the gain
error and zero-error charge from cp_charge.

======  ========  ============  ========  ========  ========  ==========  ========  =========
corner  Icp (uA)  mismatch (%)  idd (uA)  PM (deg)  follower  gain error  Q0 (fC)   reset
                                                    PM (deg)  (%)                   (ps)
======  ========  ============  ========  ========  ========  ==========  ========  =========
tt      294.3     0.048         474.4     87.3      90.2      9.85        1.96      240.4
cold    284.9     0.053         431.6     94.5      88.5      8.50        -0.64     381.0
slow    287.4     0.075         442.1     86.7      91.5      7.23        -3.27     380.1
fast    299.7     0.054         488.6     86.3      85.4      13.78       2.94      160.4
======  ========  ============  ========  ========  ========  ==========  ========  =========

Two rows are missed: ``cp_gain_error`` at fast (13.78% against 10%) and
``cp_zero_charge`` at slow (3.27 fC against 3 fC). In every corner the worst
gain error is the 100 ps case, where the zero-error charge alone is up to 11%
of Icp times the error. The charge at zero error depends on the output
voltage: at 0.3 and 0.55 V it stays within -1.5 to +1.4 fC over the corners,
at 0.8 V it runs from -3.27 fC (slow) to +2.94 fC (fast). With ``dummy``
forced to ``out`` by an ideal source it was +4.3 fC at fast and 0.8 V, so the
follower's offset is not its cause. Note that the gain error is taken
against Icp times the phase error without removing the zero-error charge.
With it removed, the worst case at slow is 7.3% (1 ns at 0.8 V).

Over 30 mismatch samples cp_dc gives a worst mismatch of 1.78% at tt (1.96%
at cold, 1.43% at slow and 2.21% at fast). Over the same number of samples
at tt (``--samples 30``), cp_charge misses both of its rows. The zero-error
charge runs from -5.44 to +6.57 fC with a standard deviation of 2.97 fC, and
14 samples exceed 3 fC. The gain error runs from 6.0 to 27.4%, and 21
samples exceed 10%. Icp spreads from 284.0 to 298.0 uA. Mismatch therefore
costs far more than the corners, and its share between the detector, its
drivers and the switches was not separated.

Icp is 2.4% under 15 times 20 uA because the 1 Mohm of the testbench's
current source draws about 0.47 uA from ``ib``.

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
again, and cp_charge then gives a gain error of 93.1% and a zero-error
charge of 5.11 fC at fast.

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
a down current of 275 uA at 0.8 V. The long pulse now lags in the third cycle
alone and is read 1.5 to 2.5 ns after it starts. Note that an ngspice element
whose name starts with ``f`` is a current-controlled source, which broke the
first follower injection in cp_stab.

7 Runs
------

Each bench was run through the sign-off command at tt, cold, slow and fast,
cp_charge with ``--samples 0``. cp_dc also ran its 30 mismatch samples at
every corner. The PFD driver trims and the follower offsets were found with
a scratch zero-error deck at all four corners, and the ideal holder of
section 1.2 was a scratch run. The planted fault was applied to a copy of
the tree and cp_charge run there at fast only. The crossings of section 5
and the hand runs below were made before the follower was added and were
not repeated.

Before the follower, the crossings, the loop gain at 0.3 and 0.8 V, the
pulse transients, the hold release and a supply ramp of the bias and pump
together (settled within 1 us) were hand runs. No layout exists and nothing
here is extracted. The pump was not run inside the whole loop.
