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
     - ``ota_loop`` and ``comparator`` benches (margin_mv)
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
     - ``limit_cycle`` (delta_ns, offset_mv over 30 samples)
   * - DR5
     - A shunt gate alone cannot short an input driven through 100 ohm.
     - major
     - Series gates open in test mode and shunt gates tie the Rin ends to vcm.
     - pending: ``testmode`` bench
   * - DR6
     - A circuit fault that moves the model moves its parameters too, so model
       agreement never fails.
     - major
     - A project row holds the model's own frequency to 3.5 to 7 MHz.
     - pending: ``model_agreement`` bench and model fault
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
     - pending: controller bench
   * - DR9
     - The noise table mixed ss_hot and typical RC.
     - minor
     - The table uses the ss_hot RC.
     - ``noise`` at four corners
