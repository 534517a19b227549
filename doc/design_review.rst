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
     - ``ota_loop`` (margin_mv) and ``comparator_margin`` in
       ``signoff/margins.toml`` (pair and tail halves while the input
       approaches a trip). Met, with 72 mV at ss_hot and 81 mV at ss_cold on
       the schematic.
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
     - The bench prints the delay of each stage and the kickback. The three
       attempts on the first polarity are in design notes 4.7, and the
       turned-over comparator is in design notes 9.3.
     - ``comparator`` in ``signoff/cleduty.toml`` and
       ``signoff/comparator.toml``. Met in ``signoff/cleduty.toml``, 2.74 ns
       at ss_hot extracted; ``signoff/comparator.toml`` holds the row open
       because the bench's bias generator and DAC are not drawn (its row in
       ``signoff/pending``).
   * - F3
     - The pair's margin while the input approaches a trip was 44 mV at
       ss_hot.
     - minor
     - In the first design the pair held 201 mV and the tail halves lost
       theirs (design notes 4.10). Wide lvt tails and a 0.575 V common mode
       in the turned-over comparator give both their margin (design notes
       9.3).
     - ``comparator_margin`` in ``signoff/margins.toml``. Met, 72 mV at
       ss_hot and 81 mV at ss_cold on the schematic.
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
       from exact pwm edges, and raises start 2.2 us after the supply ramp,
       so that the count begins 256 cycles later on a settled loop.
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

5 Review of the finished specification
======================================

Findings H1 to H5 come from a review of the finished project, which took a
whole continuous-integration run on a clean clone, a reading of the netlists,
benches, measurements and documents, and a scratch study outside the project
that turned the comparator over. Findings J1 to J5 come from a second reading
of the changed architecture. No limit was eased. The last column names the
run that covers each finding and marks it covered or pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - The noise bench put ac 1 on one comparator input and its inverse on
       the other through a B-source, so the pair saw 2 V per volt and the
       comparator's density came out at half its differential value. At
       ss_hot the row read 35.5 uV where the differential count gives
       42.1 uV, and 46.3 uV when folded at 2.35 MHz, over the 45 uV limit.
     - major
     - One differential source drives the comparator and each input follows
       it by half, a test checks the referral against known resistor noise,
       input_noise folds at 3.5 MHz and the new row input_noise_range at
       2.24 MHz, and the comparator's noise is cut where its contributors
       point (design notes 9.1).
     - ``noise`` with differential drive, ``tests/cases/noise_referral.sp``
       and its test, rows input_noise and input_noise_range, and the
       contributor list of measure.contributors at every corner. Covered.
   * - H2
     - The test procedure let the pins rest at common mode, so a part whose
       series gates never open or whose shunt gates never close ran at a duty
       of 0.5 and passed. The high_count window spans about plus or minus
       53 mV of offset, and the datasheet did not say that offset goes
       unscreened.
     - major
     - The procedure drives inp - inn to +0.3 V and to -0.3 V through at most
       100 ohm, states the expected result and says that production test
       does not screen the offset.
     - Datasheet section 6 (one window at +0.3 V and one at -0.3 V) and the
       ``testmode`` bench at +0.3 V. Covered for the series gates. A shunt
       gate that never closes is not caught (datasheet section 6.1).
   * - H3
     - testmode_period_count accepts 8 to 18 counts in 256 cycles, the
       3.5 to 7 MHz window rounded outward, which with one count of phase
       passes parts from about 2.7 to 7.4 MHz.
     - minor
     - The production window rounds inward. The bench keeps its outward
       rounding, so that no design inside the specification fails on the
       count's phase, and the datasheet states both rules.
     - Datasheet section 6.3 (72 to 143 in 2048 cycles rounded inward, 8 to
       18 in 256 cycles rounded outward). Covered.
   * - H4
     - The design notes called the comparator delay out of reach, which holds
       only for an NMOS pair with lvt PMOS loads at their 0.35 um minimum
       length. A scratch study of the turned-over comparator reached 2.29 ns
       at ss_hot at 0.50 mA, on the schematic with 20 fF of wiring on each
       latch node, with every device 50 mV over Vdsat.
     - major
     - The comparator and its replica are turned over (pfet_01v8_lvt pair,
       PMOS tail halves, nfet_01v8_lvt latch), vocm moves to 0.575 V on a tap
       of the reference string, the OTA's output stage and CMFB follow, and C
       is recentred (design notes 9.2, 9.3 and 9.8).
     - ``comparator`` in both configurations, extracted, and ``noise`` and
       ``limit_cycle`` at every corner. Covered.
   * - H5
     - At ff, 125 C and 1.62 V with low R and C the replica loop rested in
       its second state, and the loop ran at 9.26 MHz at a point that the
       specification's ranges allow.
     - major
     - The turned-over replica loop is started from its triode state (J2) on
       purpose at every corner and must leave it, and the crossings are run
       again.
     - ``startup_forced`` bench at every corner (row startup_forced), covered.
       ``make crossings`` on commit 39a079a runs the loop at 6.13 MHz at that
       crossing, covered; it also found the OTA's margins under 55 deg there
       (crossing_ota_margins, pending).
   * - J1
     - Counted differentially, the first design gave 42.1 uV at ss_hot at
       zero input and 46.9 uV folded at 2.24 MHz. Recentring C for the
       scratch study's 217 mV trip would raise the input-referred comparator
       noise with R C, to about 47 and 53 uV.
     - major
     - The noise budget is rebuilt from measured figures, the trip stays near
       280 mV, R falls with C grown, and the new comparator's noise is
       measured on its own bench before the loop is rebuilt (design notes
       9.6 and 9.7).
     - ``noise``, rows input_noise and input_noise_range, at every corner.
       Covered.
   * - J2
     - With PMOS tails the replica's triode state has replica_gate near vss,
       while replica_gate at the supply is only the zero-current state. A
       start from the supply passes with the bad state still there, and a
       nodeset cannot hold the loop in it.
     - major
     - The start-up bench holds replica_gate and bias_cmp at vss through a
       bench-only source released at 1 us, and the loop must settle within
       10 us (design notes 9.10).
     - ``startup_forced`` bench at every corner (row startup_forced). Covered.
   * - J3
     - One window driven at +0.3 V and then at -0.3 V averages the duty. A
       series gate stuck closed with a working shunt reads 0.65 and then
       0.35, and the part passes. A bench window of 9 to 17 would pass only
       up to 6.64 MHz.
     - major
     - Each polarity gets its own start and its own judged window, and both
       must pass. The production window rounds inward, and the bench keeps
       8 to 18 and also holds the registers to the sampled pwm edges.
     - Datasheet section 6. Covered.
   * - J4
     - At typical the OTA and the rest drew 0.805 mA, the scratch comparator
       0.50 mA and a replica at the first design's ratio 0.64 mA, 3.54 mW
       against a budget of 3.4 mW.
     - minor
     - The replica is held to at most 1.25 times the comparator's tails, and
       frequency_mismatch is judged at the replica's final size.
     - ``limit_cycle`` power at tt, covered. frequency_mismatch pending,
       design notes 9.5.
   * - J5
     - vocm near 0.6 V and the replica's lower gate near 0.49 V lie below
       vrefn, out of reach of the vrefp to vrefn string, and a tap from vdd
       would move by about 60 mV over the supply range.
     - minor
     - The string continues from vrefn to vss at the same unit current, so
       it draws no DC current through the vrefn pin and every tap is a
       resistor ratio.
     - ``limit_cycle``, ``noise`` and ``comparator``, in which the reference
       string runs to vss and vocm and the replica's taps are resistor
       ratios. Covered.

6 Review of the turned-over comparator
======================================

Findings K1 to K7 come from a review of the landed turned-over comparator,
which took a whole continuous-integration run on a clean clone, a reading of
the netlists, benches, contributor list and layout, and a scratch study of
the hysteresis width under mismatch. Findings L1 to L4 come from a reading of
the changed architecture with reruns of the margin deck and short loop
records. No limit was eased. The runs named below are those of the whole run
that the datasheet names, unless a design note is given.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - frequency_mismatch, met by the first design, missed with the
       turned-over one: 4 of 60 samples outside 3.5 to 7 MHz, a sigma of f0
       of 4.45% at ss_hot. The single 3.5/0.15 diode loads set the width.
     - major
     - Long diode loads (5.5/0.45) with short cross devices, wider tails and
       vocm one unit below vrefn (design notes 10.1).
     - ``limit_cycle`` with 30 samples at ss_hot and at ff_cold. Covered.
   * - K2
     - With the long diodes the replica dominates the width spread, because
       its error moves both trip points.
     - major
     - The replica is one full comparator side with a diode of four times the
       area and cross devices at L = 0.25 um, and the attempts are recorded
       (design notes 10.2 and 10.3).
     - ``limit_cycle`` with samples, ``comparator`` at every corner. Covered.
   * - K3
     - The corner spread of f0 leaves about 6.8% at each end of the window
       for mismatch.
     - minor
     - The replica's longer cross devices tilt the trip down where devices
       are slow and hot, which narrows the corner spread, and the delay keeps
       its margin at ss_hot (design notes 10.3 and 10.6).
     - ``limit_cycle`` and ``comparator`` at every corner. Covered.
   * - K4
     - The comparator configuration's row was held open with a reason that
       began with 'tool:', while its bench held two blocks that were not
       drawn.
     - major
     - The bias generator and the DAC are drawn by their own scripts, each
       with a configuration of kind analog and its layout key in
       ``signoff/cleduty.toml``. The pending row is gone.
     - ``signoff/comparator.toml``, ``signoff/bias.toml`` and
       ``signoff/dac.toml``. Covered.
   * - K5
     - ``.ci/run`` took 40 to 50 minutes on 8 cores against the
       specification's aim of 30.
     - major
     - Records cut to what their figures read, start-up decks split, the
       configurations run side by side, DC devices in fewer fingers (design
       notes 10.8 and 10.11).
     - ``.ci/run`` wall time on a clean clone, README section 5.
   * - K6
     - The noise contributor list named extracted devices.
     - minor
     - Each extracted group takes the names of the schematic devices on the
       same labelled nets.
     - ``noise`` at every corner, names in its post log. Covered.
   * - K7
     - The OTA's margins fell to 52.7 to 54.0 degrees at the crossings of hot
       devices with low R and C.
     - minor
     - The Miller zero resistor follows 1/gm5 with a smaller second stage,
       and the CMFB's lag zero is lower (design notes 10.10).
     - ``make crossings``, crossings document.
   * - L1
     - The long diodes take the pair's margin at ss_hot from 72 to 23 mV.
     - major
     - Diodes, vocm's tap, the tails' width and the replica's gates were
       sized together with the margin deck in the loop (design notes 10.1).
     - ``signoff/margins.toml`` at ss_hot and ss_cold. Covered.
   * - L2
     - The replica_loop bench opened its loop with ``alter`` on a resistor
       inside the bias generator, which extraction renames.
     - major
     - The loop leaves the cell at loop_out and returns at replica_gate, the
       top level joins them, and the probe sits between them.
     - ``replica_loop`` in ``signoff/cleduty.toml`` and
       ``signoff/bias.toml``, extracted. Covered.
   * - L3
     - The loop costs 13 to 16 CPU seconds per simulated microsecond
       extracted, and a bias generator drawn finger by finger made a record
       2.2 times slower.
     - major
     - DC devices in drawn blocks take few wide fingers: the replica's tails
       8 fingers of 90 um, the error amplifier and the pull-up one finger
       each, the comparator's tails 30 fingers a half.
     - CPU table in the README. Pending while the whole run exceeds 30
       minutes.
   * - L4
     - A sigma of f0 of 1.9% passes all 60 samples with a probability of
       about 0.98, and bringing the replica's share down costs about 0.24 mA.
     - minor
     - The replica's cross devices were made longer instead, which costs no
       current, and the OTA gave back 78 uA.
     - ``limit_cycle`` power at tt and frequency_mismatch. Covered.
