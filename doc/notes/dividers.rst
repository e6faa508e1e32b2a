.. ---------------------------------------------------------------------------
.. dividers.rst  --  design notes of the dividers, PFD and reference buffer
.. ---------------------------------------------------------------------------

Divider, PFD and reference buffer notes
=======================================

Every figure below was simulated on the schematic netlists with estimated
wire loads, through ``signoff sim signoff/pll.toml BENCH --corner C
--schematic`` unless it is marked as a hand run. Corners are typical (tt,
1.20 V, 27 C), slow (ss, 1.08 V, 85 C), cold (ss, 1.08 V, -40 C) and fast
(ff, 1.32 V, -40 C). No mismatch run and no crossing outside these four
corners was simulated.

1 Design
--------

The feedback path divides the 2.5 GHz buffer output by 50. ``div2`` halves
it in current-mode logic, ``cml2cmos`` restores full swing, and two
``div5`` stages in true single-phase clock (TSPC) logic give ``div10``
(250 MHz) and ``fb`` (50 MHz). ``refbuf`` squares the reference, and
``pfd`` compares the two edges.

1.1 Divide-by-2 (div2)
~~~~~~~~~~~~~~~~~~~~~~

``div2`` is a master-slave pair of CML latches with 1.37 kohm rppd loads.
Each latch has a data pair (6/0.13 um), a latch pair twice as wide, and
one clock transistor (4/0.13 um) under each pair, with its source on
``vss``. The clock is AC-coupled through C1 and C2 (150 fF) and biased
from the ``ib`` diode through 10 kohm, so each clock transistor mirrors
4 x 20 uA at rest and the input common mode does not matter. There is no
tail transistor, so the three-high stack fits 1.08 V. The output swing is 0.3 V single-ended around vdd - 0.2 V.

1.2 CML to CMOS (cml2cmos)
~~~~~~~~~~~~~~~~~~~~~~~~~~

An NMOS pair (2/0.13 um) with a 60 uA tail, mirrored 3 to 1 from the
``ib`` diode, drives a PMOS mirror load. Two inverters follow and drive
the clock net of the first ``div5``. The output duty cycle is 53 to 60%
over the corners (hand run).

1.3 Divide-by-5 (div5)
~~~~~~~~~~~~~~~~~~~~~~

Three TSPC flops (qa, qb, qc) count through five states, and a fourth
TSPC stage synchronizes ``rst`` to ``clk``. The next-state logic sits in
the first stage of each flop, as listed below.

=====  ====================  ==============================
flop   next state            in reset
=====  ====================  ==============================
qa     not (qb_n or qc)      0, drives ``out`` through two inverters
qb     not (qa_n and qc)     forced to 1
qc     qb                    1
=====  ====================  ==============================

The cycle is 111, 011, 001, 000, 010 (qa qb qc), so ``out`` is high for one
clock period in five (20% duty). ``qa`` never stays high across an edge,
which keeps the TSPC hold glitch off ``out``.

The synchronizer output ``sync`` is set at once by ``rst`` and falls one
clock edge after ``rst`` falls. It drives ``clear`` and ``clear_n``, which
hold the counter in state 011 through keepers, so no node that holds state
floats while ``rst`` is high, even with the clock stopped. Only qb is
forced against its own logic, and 011 differs from its successor 001 in qb
alone. A late or slow release of ``clear`` can therefore only delay the
count by one edge, never corrupt it. A weak keeper (0.15/0.5 um) makes
``sync`` a static node.

1.4 Phase-frequency detector (pfd)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each half of the detector has an armed node, which is charged while its
input is low and cleared by ``reset``, and an output node that falls on
the input's rising edge while armed. A weak PMOS keeper holds the output
node high when idle, so the detector has one operating point. ``reset`` is
(up and dn) or ``hold``, made by two NAND gates. The reset pulse is the
delay around this loop, five gates with no added delay element. ``up`` is
buffered by two inverters, and ``upb`` by an always-on transmission gate
and one inverter, so that the two cross within 30 ps.

1.5 Reference buffer (refbuf)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Two inverters, 1/2 um and 2.5/5 um (NMOS/PMOS width), drive the PFD
reference input and the ``ref_ck`` load.

2 Ports and use
---------------

The ports of the five cells are listed below in subcircuit order.

========  ===================================  ============================================
cell      ports                                use
========  ===================================  ============================================
refbuf    in out vdd vss                       full-swing input, drives about 30 fF
pfd       ref fb hold up upb dn dnb vdd vss    full-swing inputs, 25 fF per output
div2      inp inn outp outn ib vdd vss         300 mV single-ended or more, any common mode
cml2cmos  inp inn out ib vdd vss               from div2, drives one div5 clock net
div5      clk rst out vdd vss                  full-swing clock and rst, used twice
========  ===================================  ============================================

Both ``ib`` pins take 20 uA sourced into an NMOS diode (1/0.13 um). Note
that the ``div2`` input is capacitive (150 fF in series with the clock
gates). ``hold`` high forces ``up`` and ``dn`` low and keeps both PFD flops
cleared.

3 Results
---------

The divider chain results below come from div_range. It drives ``div2``
from a 600 ohm stand-in for the buffer, loaded by 50 fF per side, with
300 mV peak-to-peak at the pins at 2.9 GHz, and loads ``fb`` with the PFD.
Currents are taken at 2.5 GHz after release. The buffer itself is
expected to give more swing from a lower source resistance.

==============================  ======  ======  ======  ======
figure                          tt      slow    cold    fast
==============================  ======  ======  ======  ======
ratio at 2.2 GHz                50.00   50.00   50.00   50.00
ratio at 2.5 GHz                50.00   50.00   50.00   50.00
ratio at 2.9 GHz                50.00   50.00   50.00   50.00
first edge after release (ns)   20.04   19.95   19.95   19.87
chain latency (ps)              591     896     897     419
div2 current (mA)               0.490   0.440   0.453   0.531
cml2cmos current (mA)           0.138   0.124   0.123   0.151
first div5 current (mA)         0.038   0.033   0.033   0.043
second div5 current (mA)        0.007   0.006   0.006   0.008
==============================  ======  ======  ======  ======

The chain latency is the time from the buffer edge to the ``fb`` edge that
it causes. It splits into ``div2`` (63 to 72 ps), ``cml2cmos`` (138 to
288 ps) and the two ``div5`` stages (101 to 293 ps each). The bench prints
each part.

The detector results below come from pfd_reset, with ``refbuf`` driven
from 50 ohm with 100 ps edges and 20 fF more on its output.

==============================  ======  ======  ======  ======
figure                          tt      slow    cold    fast
==============================  ======  ======  ======  ======
reset pulse (ps)                238     377     379     159
lead at the PFD inputs (ps)     904     861     861     928
up pulse with that lead (ps)    1157    1248    1249    1102
lag at the PFD inputs (ps)      1096    1139    1139    1072
dn pulse with that lag (ps)     1332    1526    1527    1222
highest up or dn in hold (uV)   7       8       7       9
ref rise at the PFD, 10-90 (ps) 59      89      82      40
pfd current (uA)                14.5    13.0    13.0    16.1
refbuf current (uA)             3.3     3.0     3.0     3.6
==============================  ======  ======  ======  ======

The sources are 1 ns apart, and the ``refbuf`` delay shifts the lead and
lag seen by the detector. Each pulse equals its lead or lag plus the reset
pulse within 15 ps. The reset pulse sits about 5% inside each end of its
150 to 400 ps window.

4 Restart
---------

While ``rst`` is high, ``out`` stays below 0.4 mV. After ``rst`` falls, the
first rising edge of ``out`` comes on the 5th rising ``clk`` edge and then
on every 5th. A clock edge counts when ``rst`` crosses half supply no
later than about 19 ps after it (slow corner, hand run). Releases swept
in 2 ps steps across that point and in 50 ps steps across a clock period
gave only the 5th edge or, inside that window, the edge before it, and
the ratio stayed at 5. The hand run also held ``rst`` for 200 ns with the
clock stopped high and 200 ns stopped low at the slow corner, and the count
still started on the 5th edge.

With both stages released together, the first ``fb`` edge comes 24 periods
of the 1.25 GHz clock (19.2 ns) after the first counted clock edge, plus
the latency of the two ``div5`` stages (218 ps fast, 331 ps tt, 547 ps
cold). The first counted edge itself follows the release by up to one
clock period, set by the phase of ``div2``, which is never reset.

5 Design failures
-----------------

5.1 Divide-by-5 reset state
~~~~~~~~~~~~~~~~~~~~~~~~~~~

A three-flop counter whose output is one flop cannot hold ``out`` low in
reset and give the first edge on the 5th clock, because the state five
edges before the output edge is the output state itself. A search of all
five-state codes found no single-gate solution with a reset state outside
the cycle. The synchronizer stage adds the missing edge.

5.2 Counter corrupted by a late release
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first counter released two flops (state 010 to 001). With ``rst``
falling 5 to 15 ps after a clock edge at the slow corner, ``sync``
resolved over 300 ps and the first output edge came on the 2nd clock edge.
The counter was changed so that its reset state and successor differ in
one flop, and ``sync`` got its keeper.

5.3 CML latch did not regenerate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With 2 um latch pairs the loop gain of each latch was under one, and the
output followed the input at 40 mV. Widening the pairs to 8 um made it
divide. Below 300 mV of input it still failed at 2.2 GHz, because the
latch pair lost to the data pair during the slow clock edges. With a 12 um
latch pair and a 6 um data pair the final netlist divides 2.2 to 2.9 GHz
with 245 mV peak-to-peak at its pins at every corner, and fails at 2.2 GHz
at the slow corner with 210 mV (hand run, 600 ohm source, 50 fF per side).

5.4 Tail-biased CML latch
~~~~~~~~~~~~~~~~~~~~~~~~~

A variant with a tail transistor under an AC-coupled clock pair failed to
divide at the slow and cold corners with 300 mV of input. It was dropped.

5.5 PFD operating point
~~~~~~~~~~~~~~~~~~~~~~~

The idle output node of each PFD half had no DC path, and the operating
point came out at mid-supply after gmin stepping failed. The weak keeper
on that node fixed it.

5.6 Reset pulse spread
~~~~~~~~~~~~~~~~~~~~~~

An rppd and cap_cmim delay in the reset loop spread as much over the
corners as the gates did (0.7 to 1.5 times typical), because the gates
that drive and sense it dominate. It was removed, and the loop was tuned
with the NAND widths to 159 to 379 ps.

5.7 Cold operating point of div_range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At the cold corner gmin stepping, source stepping and the transient
operating point all failed with the whole chain, and the run stopped.
div_range now sets ``rshunt=1e9``, which gives every node 1 Gohm to ground
and lets the operating point converge at every corner.

6 Open points
-------------

- A CML latch started from an exactly symmetric state stays balanced in
  simulation. With a clock that grows from zero, as from a starting VCO,
  ``div2`` started in a hand run at tt.
- The reset pulse margin is about 10 ps at the fast end. No mismatch run
  was made on it.
- The divider noise for the budget has not been estimated.
