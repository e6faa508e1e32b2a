.. ---------------------------------------------------------------------------
.. design_review.rst  --  faults found in the plan and their cover
.. ---------------------------------------------------------------------------

Design review
=============

1. Findings
-----------

The plan was read against the specification before any circuit was drawn,
by working concrete cases through it at the worst corner. Each finding below
keeps its failing case, its severity, the fix that went into the design, and
the test or run that covers it. Where the cover is not built yet, the entry
says so and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 28 12 26 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Cover
   * - DR-1
     - The varactors add 0.5 to 2 pF on vctrl, which moved the third pole of
       the first filter (27 kohm, 0.3 pF) so far that the margin fell to 40
       deg at typical.
     - Blocks the loop margin at every corner.
     - Low-impedance filter: Icp 300 uA, R1 5.6 kohm, C1 0.6 pF, C2 85 pF,
       R2 1 kohm, C3 1.5 pF plus the control input.
     - ``lpf_ac`` sweeps the filter with 0.5, 1 and 2 pF loads; it was run
       by hand at the four corners and is not run in CI, because no row
       uses it. ``budget``
       prints the margin from the Icp, Kvco, control-input capacitance and
       filter impedance that it simulates. The model's ``loop_pm`` at every
       corner is not built yet.
   * - DR-2
     - With free-running dividers the first PFD pulse after the hold is
       anywhere in 0 to 20 ns, the pump leaves compliance and lock takes up
       to 133 cycles at slow.
     - Blocks the lock rows.
     - ``div_rst`` holds both divide-by-5 stages after the last count and is
       released on the reference edge where ``hold`` falls.
     - ``loop_tran`` prints ``first_error_ns``. The model's worst lock over
       16 VCO phases and the planted logic fault are not built yet.
   * - DR-3
     - At ss, -40 C and 1.08 V a DC-coupled complementary pair with a PMOS
       tail leaves under 0.1 V for both overdrives and the tail.
     - Costs gm margin and bias control at slow and cold.
     - PMOS pair cross-coupled through cap_cmim with rppd gate bias.
     - Project rows on ``vco_op`` at every corner: ``vco_tail_margin``
       (50 mV or more above Vdsat), ``vco_core_current`` (within 15% of
       3 mA) and ``vco_start`` (band 15 from rest). The crossings (ss,
       1.08 V, -40 C is the cold corner; ff, 1.08 V, 85 C) are hand runs
       listed in the VCO notes, not CI rows.
   * - DR-4
     - Short hold switches are nearly off passing 0.55 V from 1.08 V at ss
       and -40 C, so vctrl is near 0.2 V when the search starts.
     - Blocks ``cal_vctrl`` at cold from a cold start.
     - Long-channel NMOS (L of 1 um) beside each PMOS; ``loop_tran`` starts
       from 0 V on a supply ramp.
     - Project row ``hold_switch_ron`` (500 ohm or less) on ``hold_ron`` at
       every corner; ``loop_tran`` prints ``hold_error_mv`` over the cycle
       before the first count window.
   * - DR-5
     - The varactors pump a 5 GHz ripple of tens of mV onto vctrl, so a raw
       sample against a 5 mV band moves lock by 60 cycles or more.
     - Blocks ``lock_cycles`` and the model agreement.
     - Lock is judged on the mean of vctrl over each reference period.
     - tcltest ``lock-1``: a settling curve with a 50 mV, 5 GHz ripple whose
       phase drifts 50 ps must give the known lock edge.
   * - DR-6
     - A MOS varactor's local slope over 0.3 to 0.8 V varies far more than
       the 0.7 to 1.4 times window that the filter tolerates.
     - Blocks ``loop_pm`` at slow and cold.
     - Varactor in sections with staggered bias.
     - ``vco_bands`` prints the largest and smallest local Kvco at 2.5 GHz.
       The model's use of the steepest slope is not built yet.
   * - DR-7
     - One count is 31.25 MHz, so the chosen band's f(0.55 V) lies between
       31 MHz below and one spacing above 2.5 GHz. A band that tunes only
       twice the spacing passes ``band_overlap`` and still misses
       ``cal_vctrl``.
     - Costs margin on ``cal_vctrl`` at every corner.
     - Every band aims at 43 MHz or more on each side of 0.55 V.
     - Project rows ``band_tune_down`` (tuning below 0.55 V of at least one
       spacing) and ``band_tune_up`` (at least 31.25 MHz) in ``vco_bands``
       at every corner. Model cases at each end of the range are not built
       yet.
   * - DR-8
     - The whole-loop run is about a million time points of some 300 PSP
       devices, which may outlast a 30-minute time-out.
     - Costs CI time; a time-out fails the run.
     - 220 cycles, only measured nodes saved, and the bench's ``minutes``
       set from a timed 10-cycle slice at cold.
     - Ten cycles at cold after the loop closed took 80 s, so the bench's
       ``minutes`` is 44. CI prints the wall time of ``loop_tran`` at each
       corner.
   * - DR-9
     - Smaller errors: one divide-by-5 in the power table, the noise factor
       form, the calibrated offsets in the lock estimate, and interacting
       filter poles.
     - Low.
     - Corrected in the plan.
     - ``loop_tran`` measures power; ``vco_noise`` takes F as 1 plus the
       active-to-tank noise ratio; ``lpf_ac`` gives the real poles.
   * - DR-10
     - With a spacing of 33 MHz a band that tunes 60 MHz down and 20 MHz up
       from 0.55 V passes ``band_overlap``. If its f(0.55 V) is 2.475 GHz,
       the count reads 79 or 80 with the divider's phase, and on 80 the
       search keeps a band that cannot reach 2.5 GHz.
     - Blocks ``cal_vctrl`` for some counter phases, unseen by one run.
     - The per-side tuning of every band is gated, not only printed.
     - Project rows ``band_tune_down`` and ``band_tune_up`` at every corner.
       The model, which must also vary the count window's phase against
       ``div10``, is not built yet.
