.. ------------------------------------------------------------------------------
.. design_review.rst    Design review findings and their coverage
.. ------------------------------------------------------------------------------

=====================
Cleduty design review
=====================

1 Findings on the plan
======================

The plan was reviewed before any circuit was designed. Reviewers worked concrete
cases through it at the worst corner and recomputed its budgets. Each finding
below was fixed in the plan, and the last column names the run that covers it.
A finding marked pending has no covering run yet, and its item stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - With the DAC held and no DC path, the integrator outputs rail, so .noise
       and the loop gain come from a saturated stage.
     - blocker
     - The input cancels the held DAC state, a 1 GH inductor with a level shift
       sets each output at vocm, and the bench refuses a figure beyond 10 mV.
     - ``noise`` and ``ota_loop`` benches (op_ok figure)
   * - DR2
     - A long pfet_01v8 has a 1.14 V threshold at ss_cold, so diode loads push
       both input pairs out of saturation and the vrefp switch stays off.
     - major
     - Every PMOS in a headroom path is pfet_01v8_lvt. Drain-source margin of
       at least 50 mV is read at ss_cold and ss_hot.
     - ``ota_loop`` (margin_mv) and ``comparator`` (margin_mv while the input
       approaches a trip, margin_far_mv after it). The comparator's pair
       misses after a trip at ss_hot and ss_cold; the item stands in
       ``signoff/pending``.
   * - DR3
     - The low resistor corner, tc2 and the MIM edge widen the RC spread to
       1.356 and 0.732, and the first cut ran under 3.5 MHz at ss_hot.
     - major
     - The zero-input period counts the whole loop delay, and a replica loop
       holds the comparator's overdrive.
     - ``limit_cycle`` at four corners
   * - DR4
     - A rise-minus-fall difference between pwm and the DAC current is an
       offset of delta f0 times 1 V.
     - blocker
     - The DAC is driven by the same buffer as pwm, with delta under 0.3 ns.
     - ``limit_cycle`` (delta_ns on the p side, offset_mv over 30 samples)
   * - DR5
     - A shunt gate alone cannot short an input driven through 100 ohm.
     - major
     - Series gates open in test mode and shunt gates tie the Rin ends to vcm.
     - ``testmode`` at four corners, source at +0.3 V (testmode_duty)
   * - DR6
     - A circuit fault that moves the model moves its parameters too, so model
       agreement never fails.
     - major
     - A project row holds the model's own frequency to 3.5 to 7 MHz
       (widened by G4).
     - ``model_zero`` (model_frequency) and the model fault, Rdac drawn a
       tenth of its length, which the row catches at every corner
   * - DR7
     - The first bench inventory took 18 to 90 CPU minutes.
     - major
     - Shorter records, a 256-cycle test-mode window and a 40 CPU-minute cap.
     - CPU time table in the README
   * - DR8
     - A limit cycle near 100 MHz/n meets the same clock phase at every edge,
       which biases high_count by one count per period.
     - minor
     - The pass window allows one count per counted period.
     - ``controller`` (cases at exactly 5 MHz with both phases)
   * - DR9
     - The noise table mixed ss_hot and typical RC.
     - minor
     - The table uses the ss_hot RC.
     - ``noise`` at four corners

2 Cases from a second reading
=============================

A second reading of the plan and the specification, without simulation, raised
the four cases below. Each case whose part exists was checked with the shortest
run that could show it, and the table gives the outcome.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Comparator noise is sampled at every edge, twice per limit cycle, so
       its noise above the limit-cycle frequency folds into the band. The plan
       integrated it only to 500 kHz.
     - major
     - measure.noise folds the trip-level noise (the comparator's own and the
       integrator's above the limit-cycle frequency) at twice 3.5 MHz, the
       lowest frequency the specification allows, weighted by the comparator's
       own bandwidth, then shapes it by 2 pi f RC. The first cut then missed
       the row (74.9 uV at ss_hot), and the second raised the trip point and
       cut the broadband noise (design notes 6.3).
     - ``noise`` at four corners
   * - R2
     - If the test switch does not short the input, the test-mode registers
       still agree with the same pwm sampled on the same clock, so the
       testmode row passes.
     - major
     - The test-mode bench takes the duty from exact pwm edge times and fails
       unless it lies within 1% of 50% with the source at +0.3 V.
     - ``testmode`` (testmode_duty). A one-off run at tt with test_en held
       low at the IP gave count_error 0 but a duty of 0.801, so the row
       failed as intended.
   * - R3
     - A bias generator resting in its low-current state after a slow ramp
       settles at once to its own wrong value and passes a start-up row that
       compares it with itself.
     - major
     - The bias generator alone after a 100 us ramp is compared with the
       comparator tail current of the running loop in the same deck, and the
       bench fails if it never comes within 5%.
     - ``startup`` (measure.startup)
   * - R4
     - The replica loop that sets the comparator's tail is a feedback
       amplifier with no stability bench.
     - major
     - A loop probe in the replica loop, loaded by the comparator's tail, and
       a project row of at least 55 degrees at every corner.
     - ``replica_loop`` and row replica_phase_margin

3 Review of the first circuit
=============================

The first loop on transistors was reviewed from its netlists, its benches and
a whole run of the continuous integration, and the zero-input loop at tt was
run again with its inner nodes saved. The findings below were fixed in the
plan, and the table gives the run that now covers each. A finding marked
pending stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The 30-sample mismatch run at tt spread f0 by 6.4% (sigma), so about a
       third of slow parts would run under 3.5 MHz.
     - major
     - The replica's pair and loads are long for matching and share the
       comparator's common mode (design notes 4.9), and f0 is centred on
       4.95 MHz. Project row frequency_mismatch.
     - ``limit_cycle`` with 30 samples at ss_hot and at ff_cold
   * - F2
     - The comparator delay at 10 mV beyond the trip point missed 3 ns, and
       the bench gave one number.
     - major
     - The bench prints the delay of each stage and the kickback. The third
       attempt and its figures are in design notes 4.7. The row still misses.
     - ``comparator`` in ``signoff/cleduty.toml`` and
       ``signoff/comparator.toml``; pending
   * - F3
     - The pair's margin while the input approaches a trip was 44 mV at
       ss_hot.
     - minor
     - The pair now holds 201 mV, but the tail halves lose theirs (design
       notes 4.10).
     - ``comparator_margin`` in ``signoff/margins.toml``; pending
   * - F4
     - The DAC switch node jumps beyond its references at every edge, and the
       charge reaches the virtual grounds at a rate that follows f.
     - minor
     - The charge per edge is measured once at tt and ss_hot (design notes
       2.2).
     - one-off runs of measure.glitch on limit_cycle records at tt and ss_hot,
       outside CI (design notes 2.2)
   * - F5
     - ``make plots`` needed matplotlib, which the requirements did not name.
     - minor
     - ``requirements.txt`` names it.
     - ``make plots`` in a fresh environment

4 Cases from a reading of the changed plan
==========================================

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - A test-mode row that compares the registers with the same pwm cannot
       see a switch that does not short, a leak or a dead loop.
     - major
     - The bench checks both registers against the pass window and the duty
       from exact pwm edges, and raises start 4 us after the supply ramp.
     - ``testmode`` (testmode_duty, testmode_period_count,
       testmode_high_count)
   * - G2
     - The start-up loop record ended 7 us after the ramp, so settling late
       inside the 10 us limit was misjudged.
     - minor
     - The loop record runs to 13 us, and measure.startup refuses a record
       that settles only inside its closing stretch.
     - ``startup``
   * - G3
     - At 2.5% sigma the 60 samples of frequency_mismatch pass for only about
       half the seeds.
     - major
     - The mismatch sigma of f0 is budgeted at 1.9%.
     - ``limit_cycle`` samples at ss_hot and ff_cold
   * - G4
     - model_frequency at 3.5 to 7 MHz fails a model within its 5% of a
       circuit within its limits.
     - minor
     - model_frequency holds 3.33 to 7.35 MHz.
     - ``model_zero`` (3.85 to 6.37 MHz on the run of 8a115c8)
   * - G5
     - A window that ends inside a high phase adds up to a quarter period, so
       a good part at exactly 5 MHz failed the pass window.
     - minor
     - The window is WINDOW/2 plus or minus (period_count + WINDOW/(4
       period_count) + 1).
     - ``controller`` (5 MHz cases with the window ending in either phase)
   * - G6
     - No bench was named for replica_phase_margin.
     - minor
     - The replica_loop bench.
     - ``replica_loop``
   * - G7
     - The time budget did not state its calibration or the faults' reruns.
     - minor
     - The calibration is stated and the model fault aims at model_zero.
     - CPU table in the README
