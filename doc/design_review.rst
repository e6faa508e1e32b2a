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
     - ``lpf_ac`` sweeps the filter with 0.5, 1 and 2 pF loads at every
       corner, and the project row ``lpf_crossover`` holds its impedance at
       the crossover within the plan's values with R and C at 10%. ``budget``
       prints the margin from the Icp, Kvco, control-input capacitance and
       filter impedance that it simulates. The model bench's ``loop_pm``
       uses the control input measured while oscillating and the filter's
       impedance from an AC run, at every corner.
   * - DR-2
     - With free-running dividers the first PFD pulse after the hold is
       anywhere in 0 to 20 ns, the pump leaves compliance and lock takes up
       to 133 cycles at slow.
     - Blocks the lock rows.
     - ``div_rst`` holds both divide-by-5 stages after the last count and is
       released on the reference edge where ``hold`` falls.
     - ``loop_tran`` prints ``first_error_ns``. The model's ``model_lock``
       and ``model_cal_lock`` take the worst over 16 VCO phases at the
       divider release and 16 phases of the count window. The logic bench
       checks the restart's edges, and the planted fault
       ``no_div_restart`` must fail it.
   * - DR-3
     - At ss, -40 C and 1.08 V a DC-coupled complementary pair with a PMOS
       tail leaves under 0.1 V for both overdrives and the tail.
     - Costs gm margin and bias control at slow and cold.
     - PMOS pair cross-coupled through cap_cmim with rppd gate bias.
     - Project rows on ``vco_op`` at every corner: ``vco_tail_margin``
       (50 mV or more above Vdsat), ``vco_core_current`` (within 15% of
       3 mA) and ``vco_start`` (band 15 from rest). The crossings are
       ``make crossings`` runs, recorded in the crossings notes, not CI
       rows.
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
       The model's ``loop_pm`` uses the steepest local Kvco in the
       calibrated band at every corner.
   * - DR-7
     - One count is 31.25 MHz, so the chosen band's f(0.55 V) lies between
       31 MHz below and one spacing above 2.5 GHz. A band that tunes only
       twice the spacing passes ``band_overlap`` and still misses
       ``cal_vctrl``.
     - Costs margin on ``cal_vctrl`` at every corner.
     - Every band aims at 43 MHz or more on each side of 0.55 V.
     - Project rows ``band_tune_down`` (tuning below 0.55 V of at least one
       spacing) and ``band_tune_up`` (at least 31.25 MHz) in ``vco_bands``
       at every corner. The model runs cases with the chosen band at each
       end of its allowed range, and fails if neither end is reached.
   * - DR-8
     - The whole-loop run is about a million time points of some 300 PSP
       devices, which may outlast a 30-minute time-out.
     - Costs CI time; a time-out fails the run.
     - 220 cycles, only measured nodes saved, and the bench's ``minutes``
       set from a timed 10-cycle slice at cold.
     - Ten cycles at cold after the loop closed took 80 s, so the bench's
       first ``minutes`` was 44. With the pump's follower and the extracted
       core a loaded CI run took up to 49.4 minutes, and ``minutes`` is now
       74 (integration notes). CI prints the wall time of ``loop_tran`` at
       each corner.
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
       The model varies the count window's phase against ``div10`` as well
       as the VCO phase, and the logic bench checks every decision against
       its count for tables across the bank.

2. Review of the first transistor loop
--------------------------------------

The first whole loop on transistors was read as netlists and waveforms, its
short benches were run at five corner crossings, and its benches and
measurements were recomputed by hand. The findings below keep the same
columns. None of them eases a limit.

.. list-table::
   :header-rows: 1
   :widths: 6 28 12 26 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Cover
   * - DR-11
     - The pump's steering node ``dummy`` floats. At ff, 1.32 V, -40 C the
       idle source drives its drain towards a rail and dumps that charge
       with the opposite sign when its switch closes, so pulses of 0.1 to
       0.8 ns deliver 30 to 51% of Icp times the phase error.
     - Blocks ``lo_freq`` at fast.
     - A follower from ``out`` holds ``dummy``.
     - ``cp_charge`` with the project rows ``cp_gain_error`` and
       ``cp_zero_charge`` at every corner and over 30 samples at typical;
       the planted fault ``cp_no_follower`` must fail ``cp_gain_error``.
       Both rows are met at every corner and crossing. Both mismatch rows
       miss and stand in ``signoff/pending``.
   * - DR-12
     - The PFD drivers were sized for 25 fF switch gates and ``pfd_reset``
       loaded them with 25 fF, while the pump's PMOS switches are about
       50 fF. The zero-error charge was -8.9 fC a cycle at fast.
     - Costs the spur and a quarter of the lock window.
     - Drivers sized for the real gates.
     - ``cp_zero_charge`` (3 fC or less); ``pfd_reset`` loads the PFD with
       the ``cp`` cell.
   * - DR-13
     - The varactor bias ladder runs from vdd, so supply pushing was
       estimated near 190 MHz/V and the whole-loop run, with its ideal
       supply, cannot show it.
     - A datasheet figure missing; spur risk on a real supply.
     - Pushing is measured.
     - ``vco_push`` prints pushing at every corner; DR-28 adds its row.
   * - DR-14
     - ``loop_tran`` runs trap with reltol 5e-4 and ``xtrtol=7``, and a
       slice moved the VCO by 0.23% against reltol 1e-4, 23 times the
       ``lo_freq`` window.
     - The whole-loop figures are not shown resolved to their limits.
     - A tighter run of the same deck at typical.
     - ``make loop-accuracy``, recorded in the integration notes. Gear at
       10 ps reads the VCO 0.34% slow and trap at 20 ps 0.6%, so CI now
       holds trap to 10 ps (0.19%) and the check runs 5 ps (0.05%). The
       two runs agree within 0.03 MHz but chose adjacent bands, both
       inside the search's window, and lock differs by 12 cycles, so the
       item stays in ``signoff/pending``.
   * - DR-15
     - The arithmetic of the noise rows sat where no test reached it, and
       three factor-of-2 changes left every test passing.
     - The two binding noise rows rest on untested arithmetic.
     - The formulas are procedures under ``tcl/``.
     - tcltest cases on hand numbers (-112.59 dBc/Hz; 1.8165e-16 rad²/Hz
       for 0.2145 ps).
   * - DR-16
     - The synthetic spectrum reversed or shuffled returned a fit with no
       error.
     - The specification's fitter test was not met.
     - The fitter fails beyond a bound stated in dB.
     - tcltest cases: reversed and shuffled spectra fail, a spectrum with
       a few dB of single-point scatter passes.
   * - DR-17
     - The tank's Q and loss were read at the unloaded resonance, 18%
       above the running VCO.
     - The main figure was taken at the wrong frequency.
     - Loss at the oscillation frequency, slope with the pair biased.
     - ``vco_noise`` prints both frequencies and fails beyond 5%; a tcltest
       on a tank with a known Q.
   * - DR-18
     - The budget's Kvco was a secant taken during start-up, 20 MHz/V high.
     - Moves the budget's margin and resistor term.
     - Kvco from a settled run or the band table.
     - ``budget`` prints the Kvco that it uses.
   * - DR-19
     - The replica amplifier's margin was shown at 0.55 V only, 9.5 deg
       above the worst in range.
     - The row printed a figure better than the worst case.
     - AC at 0.3, 0.55 and 0.8 V, smallest margin printed, for the replica
       amplifier and the follower.
     - ``cp_stab`` at every corner, with the project row ``follower_pm``.
   * - DR-20
     - The schematics were written by a Python script, as grids of labels
       with no wires.
     - A designer could not review the pump from its sheet.
     - The writer is removed and the ``.sch`` files are the sources.
       ``cp.sch`` and ``vco_core.sch`` are redrawn as the circuit.
     - Reading the sheets.
   * - DR-21
     - At ff, 1.32 V, -40 C with wcs passives, about 250 fF a side of tank
       wiring pushes band 0 under 2.60 GHz.
     - Blocks ``band_high`` at that crossing after extraction.
     - A budget of 100 fF a side of drawn tank wiring, and the fixed
       capacitors CX1 and CX2 taken out of the core.
     - ``make layout`` prints the extracted capacitance on ``outp`` and
       ``outn``; ``make crossings`` runs ``vco_bands`` at that crossing.
       The drawing still carries 134 fF a side (112 fF that loads the
       tank), over the budget, so the tank was rebalanced (smaller bank
       switches, varactor devices moved to the middle section), and band 0
       at that crossing now runs at 2639 MHz (``tclsh benches/crossings.tcl
       vco_bands`` on the extracted core of ed4bceb's drawing, VCO notes).
   * - DR-22
     - At ss, 1.08 V, -40 C the bank's switch nodes are still settling in
       the count window after a bit is set.
     - Eats calibration margin at cold.
     - Not fixed yet; the error is measured.
     - ``bank_step`` prints the frequency error over the count window
       after bit 3 is set, and the project row ``bank_settling`` holds it
       within a quarter of a count (7.8 MHz) at every corner.
   * - DR-23
     - Fingers that do not share their diffusions lower every band by up
       to 140 MHz.
     - Blocks ``band_high`` after extraction.
     - Fingers share source and drain diffusions.
     - ``vco_bands`` on the extracted core.
   * - DR-24
     - An extraction with one device a finger made a VCO transient 27
       times slower.
     - The whole loop on the extracted core would outrun CI.
     - Few wide multi-finger devices, and a simulated extraction with
       merged fingers.
     - CI prints ``loop_tran``'s wall time per corner.
   * - DR-25
     - While one of up and dn is on, ``dummy`` carries the whole pump
       current, so a follower alone misses the charge by 9 to 65%.
     - The follower alone would still miss the 10% row.
     - A reservoir capacitor on ``dummy``, recharged by the follower.
     - ``cp_charge`` at every corner; ``cp_stab`` shows the follower's
       margin into the reservoir.
   * - DR-26
     - The kit's MIM generator draws no side over 30 um, so 40 um
       capacitors fail LVS on area.
     - Blocks LVS of the drawn core.
     - Each such capacitor is an array of smaller instances.
     - ``signoff extract`` and LVS of the core.
   * - DR-27
     - Magic writes rppd without EXTBlock, and its default ``bar 1`` breaks
       CntB.h1.
     - Blocks DRC and LVS of the drawn core.
     - ``bar 0`` and EXTBlock added in the GDS step.
     - DRC and LVS of the core.
   * - DR-28
     - The varactor ladder divides vdd and the top section's bias is vdd
       itself, so the VCO pushed -153 to -345 MHz/V and 1 mV of ripple at
       the reference rate would give a -49 dBc spur.
     - The spur and noise figures hold only on an ideal supply.
     - The ladder keeps vdd at DC and is filtered, and the core's own
       pushing is reduced in the core.
     - Project row ``vco_push_50m`` on pushing at 50 MHz (-50 to 50 MHz/V)
       at every corner on the extracted core, with DC pushing and the
       ladder's and the core's shares printed; crossings rerun. The row is
       not met (-176 to -295 MHz/V, the core's own part) and stands in
       ``signoff/pending`` after three attempts (VCO notes).
   * - DR-29
     - ``loop_tran`` fed vdd from an ideal source, so no switching current
       reached the VCO through the supply.
     - The spur and lock figures were those of a bench that no package
       gives.
     - A bond wire (1 nH, 0.5 ohm) in the bench and the ``decap`` cell,
       damped against it, in ``pll_core``.
     - ``loop_tran`` prints the ripple on the IP's vdd; project row
       ``spur_packaged`` (-60 dBc or lower) at every corner.
   * - DR-30
     - CI took 71 minutes and 463 core-minutes on eight cores, set by the
       loop runs and a model bench that competed with them.
     - The project could not grow on this path, and two cores would need
       about four hours.
     - Shorter reset hold, a model bench that runs only the bands and
       points of its cases, one simulation at a time beside the loop runs,
       and a shorter ``cp_charge``.
     - ``.ci/run`` prints each loop run's wall time, the faults stage's
       time and the total CPU time. The model bench still takes 3.9 to
       4.7 minutes a corner against its 4-minute aim (``signoff/pending``).
   * - DR-31
     - The noise check injects white current only, so the flicker factor
       of the VCO estimate (6.1 dB at 1 MHz, its largest term) is untested.
     - The main noise figure is unverified in its largest part.
     - Seeded 1/f sources at the pair's gates in the noise check.
     - Not covered yet. The flicker sources belong to a later step, and
       ``make noise-check`` still checks the white part alone.
   * - DR-32
     - CI ran no row of ``vco_push``, ``bank_step``, ``lpf_ac`` or
       ``bias_dc``, while the datasheet quoted them.
     - A regression in pushing, bank settling, the filter or the bias
       would land unseen.
     - A project row on each.
     - Rows ``vco_push_50m``, ``bank_settling``, ``lpf_crossover``,
       ``bias_supply`` and ``bias_spread``; CI's report lists no bench as
       not run.
   * - DR-33
     - Ending the loop run 20 cycles after lock gives 2500.26 to 2500.55
       MHz, outside the frequency row, at every corner.
     - Blocks ``lo_freq``.
     - The run keeps its 220 cycles and only the reset hold shortens.
     - ``lo_freq`` at every corner in CI.
   * - DR-34
     - A ladder from a fixed reference cannot bias the top varactor
       section at 1.08 V, and band 15 then tunes 19.8 MHz above 0.55 V.
     - Blocks ``band_tune_up`` at cold and slow.
     - The ladder keeps vdd at DC and is filtered at AC.
     - ``vco_bands`` at every corner and crossing; ``bank_step``; the
       start-up of ``loop_tran`` with the filter.
   * - DR-35
     - With the whole ladder on an ideal supply the core alone pushes
       -146 MHz/V at cold.
     - The ladder alone cannot meet the pushing row.
     - The core's part at 50 MHz is reduced in the core.
     - ``vco_push`` prints both shares at every corner and crossing.
   * - DR-36
     - The plan's measures could not bring CI to 42 minutes, and the
       plan's bench times were 3 to 6 times low.
     - The target was out of reach; two cores need the loop's cost per
       cycle halved.
     - Targets restated from measured runs (60 minutes on eight cores).
     - ``.ci/run`` prints the times; the loop's cost per cycle, block by
       block, is recorded in the integration notes.
   * - DR-37
     - A relock preset through the hold switches is divided against
       ``vcal``, and a lock detector with a fixed window on each pulse
       cannot serve every corner.
     - The fast-relock mode would not work as first planned.
     - Its own preset switches, a buffered DAC, and a window on the
       difference of the up and down pulses.
     - Not covered yet. The relock mode and the lock detector belong to a
       later step.
   * - DR-38
     - Tail-current noise reaches the frequency through the amplitude and
       the varactors, outside the Leeson estimate.
     - Minor.
     - No circuit change.
     - Stated in the datasheet, section 6. No bench measures the path yet.
