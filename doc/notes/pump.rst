Pump, filter, hold and bias notes
=================================

Every figure below comes from the schematic netlists with estimated wire
loads. Corners are typical (tt, 1.20 V, 27 C), slow (ss, 1.08 V, 85 C), cold
(ss, 1.08 V, -40 C) and fast (ff, 1.32 V, -40 C).

1 Charge pump (cp)
------------------

The pump steers two 300 uA sources, the PMOS up source M6 and the NMOS down
sink M11, either to ``out`` or to a common ``dummy`` net. A replica branch at
one fifth scale (M12 to M15, 60 uA) copies both sources and their switches,
held on. The amplifier compares the replica node with ``out`` and drives the
gates of both sinks (``vbn``), so the down current equals the up current at
the output voltage. The up current is set by ``ib`` through a self-cascode
NMOS mirror (M1 to M4) and the PMOS reference M5, scaled 15 to 1.

The amplifier has complementary input pairs (M18 and M19, M27 and M28, each
with a 10 uA tail) so that it works over 0.3 to 0.8 V at 1.08 V. Their
currents are summed at ``vbn`` through mirrors, and the replica sink M15 is
its second stage. C1 (1.95 pF) with R2 (5 kohm) from ``vbn`` to the replica
node is the Miller compensation.

The ``dummy`` net floats. With both switches off it carries the up source
into the down sink, so it settles where the two currents cross, which the
replica loop places near ``out``. R1 (1 kohm) between ``replica`` and
``sense`` carries no current and serves only as the injection point of the
loop-gain testbench. With the amplifier gates it adds a pole near 2 GHz.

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

The results below come from cp_dc and cp_stab. Icp is the mean of the up and
down currents over 0.3 to 0.8 V, and the supply current is taken with both
switches off.

======  ========  ============  ==========  =========  =========  =======
corner  Icp (uA)  mismatch (%)  idd (uA)    PM (deg)   fc (MHz)   T (dB)
======  ========  ============  ==========  =========  =========  =======
tt      294.3     0.046         400.6       75.5       9.24       64.8
cold    284.9     0.053         383.2       83.4       9.14       77.3
slow    287.4     0.075         388.8       75.0       6.62       69.9
fast    299.7     0.052         407.9       74.8       12.12      62.4
======  ========  ============  ==========  =========  =========  =======

Over 30 mismatch samples at tt the worst mismatch is 1.57%. Five samples at
cold, slow and fast give 1.10%, 0.92% and 1.17%. Five samples of cp_stab at
tt give a phase margin of 72.4 to 76.8 deg.

The loop gain was also simulated by hand with ``out`` at 0.3 and 0.8 V at
all four corners. The lowest phase margin is 65.3 deg (fast, 0.8 V). In the
cp_stab step, ``out`` jumps 0.5 V through 10 kohm and the replica follows
within 5 mV after 100 ns at tt, without overshoot.

Note that the up source M6 (480u/2u) has about 0.3 pF on its drain. When a
long one-sided pulse moves ``out`` quickly, that drain follows and takes part
of the current. A scratch transient at tt into the filter, with 10 ns up
pulses every 20 ns, delivered 280 uA at 0.57 V against 295 uA at DC. With
lock-like 300 ps pulses on both switches, the filter gained 1.5 fC per
cycle, which is 5 ps of Icp.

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

7 Runs
------

Each bench was run through the sign-off command at tt, cold, slow and fast.
cp_dc was run with 5 and 30 mismatch samples at tt and with 5 at cold, slow
and fast, and cp_stab with 5 at tt. The crossings, the loop gain at 0.3 and
0.8 V, the pulse transients, the hold release and a supply ramp of the bias
and pump together (settled within 1 us) were hand runs. No layout exists and
nothing here is extracted. The pump was not run inside the whole loop.
