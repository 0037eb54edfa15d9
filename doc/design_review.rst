Design review
=============

The plan of the channel was reviewed twice before the first transistors, by readings that had only the
requirements and the plan. Every case below was worked by hand, so its numbers are estimates. The table
keeps, for each case, what it broke, how serious it was, what was changed, and the bench figure that now
watches it. A figure marked *pending* has no bench yet and stands on the pending list.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The boost step lifts the common source of the input pair and pulls several fC of the wrong sign
       through the IN device's gate capacitance, so small events hold nothing and INL fails.
     - high
     - The reference-side gate is fed through a high-value MOS resistor and loaded with Cref matched to IN,
       so the step is common mode. The trigger lies below the 0.8 fC edge and every measured event is boosted.
     - ``csa_boost`` residual charge with the boost forced (``residual_fc``); ``linearity`` points at 0.8,
       1.2, 2, 4 and 8 fC.
   * - DR2
     - Half of the boost to each folding sink leaves the branches at their resting current, so a small mirror
       mismatch cuts both cascodes off for about a microsecond.
     - high
     - About 60% of the tail step goes to each sink, so the branches carry a fifth of the boost.
     - ``csa_boost`` least branch current with the boost forced (``branch_min_ua``), run with mismatch
       samples; ``stability`` boosted phase margin.
   * - DR3
     - ENC closes near 1110 e, not 840 e, once R1, both shaper amplifiers and the true Mf resistance are counted.
     - high
     - CSA tail 6 uA, long sinks, N = 2, no resistively loaded amplifier in the shaper.
     - ``noise`` (``enc_e``, typical).
   * - DR4
     - An OTA driving the CR resistor has too little gain, so X moves at full scale and Mpz loses the
       replica match.
     - high
     - The CR stage is a regulated PMOS current buffer into C1 || R1; the RC stage is a degenerated
       transconductor into C2 || R2.
     - ``leakage`` largest X less IN at 160 fC (``x_in_mv``, aim below 20 mV).
   * - DR5
     - A peak hold reset to VSS climbs to the baseline through a loop that only charges, and holds its
       overshoot.
     - high
     - Reset brings the hold capacitor to SHAPE through the OTA and a pull-down; the charger is current
       limited.
     - ``peak_reset`` PEAK less SHAPE before a 0.8 fC event after release.
   * - DR6
     - The boosted loop and the tracking peak detector had no operating point at which their phase margin
       could be measured.
     - high
     - HOLD port on the bias scaler; the stability bench draws 1, 5 and 17 uA from PEAK.
     - ``stability`` (all four margins, every corner).
   * - DR7
     - An inverting integrator around VBASE rests far off the rails; offsets are multiplied into the baseline.
     - high
     - The integrator reference is a replica of V1's rest level; the baseline spread goes through VTH.
     - ``shaper_step`` SHAPE at rest (``shape_rest_v``).
   * - DR8
     - The chain's DC transimpedance moves the baseline by a whole threshold for 1.5 nA of leakage, so a fixed
       VTH counts wrong.
     - medium
     - VTH is set from the held baseline plus the threshold, as the microcontroller does.
     - ``system`` count error with 100 nA of leakage.
   * - DR9
     - With leakage at the fast hot corner, SHAPE and PEAK must reach 2.4 V at 3.0 V.
     - medium
     - Current-buffer stage rests near VSS; complementary input in the peak hold.
     - ``leakage`` SHAPE swing at 160 fC with 100 nA (``shape_top``), every corner.
   * - DR10
     - 25 uW cannot close the noise; the feedback current was left out; the boost at 400 kHz costs about
       100 uW.
     - medium
     - Budget of 32 uW at 3.3 V; power against event rate in the datasheet.
     - ``quiescent`` (``power_uw``); ``rate`` mean supply current (``supply_ua``).
   * - DR11
     - The injector's return edge drives OUT up fast enough to fire a boost with no event.
     - medium
     - Slow return of the bottom plate to VSTEP.
     - ``csa_inject`` boost current after the return edge.
   * - DR12
     - The resting rise is slow, with a ballistic deficit below the boost threshold; one 50 um Mf lies beyond
       the characterised length.
     - low
     - Every measured event is boosted; Mf is a stack of characterised segments.
     - ``linearity`` points below 2 fC; the Mf stack in ``circuits/csa.spice``.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A reset that ties the hold capacitor to SHAPE dumps its charge into the 0.2 pF integrator node, fires
       the discriminator and leaves a microsecond tail, so a small event after a large one reads high.
     - high
     - The hold capacitor is reset through the peak-hold OTA closed as a follower with a pull-down, so SHAPE
       is never loaded.
     - ``peak_reset`` small event after a full-scale one with a reset shorter than 2.5 us; ``rate``.
   * - R2
     - The scaler's lockout leaves a large event unboosted when it follows a small one within the decay.
     - high
     - A new rising edge restarts the boost during the decay; only the scaler's own disturbance is rejected.
     - ``csa_retrigger`` step per charge of 160 fC events 0.3, 0.6 and 0.9 us after 0.8 fC.
   * - R3
     - Boosting the integrator with leakage present adds a false pedestal of about 11 fC.
     - medium
     - The integrator takes no boost; its transconductance is set by its degeneration alone.
     - ``leakage`` gain change from absolute heights at 0.8, 20 and 160 fC.
   * - R4
     - The rate figure cannot see a low peak in the train, because PEAK keeps the largest event.
     - medium
     - The rate bench resets PEAK before each of the last four events of the train and reports the worst one.
     - ``rate`` (``peak_shift_pct``, ``baseline_shift_pct``).
   * - R5
     - ENC from .noise at rest divided by the boosted gain mixes two channels and reads low.
     - medium
     - The resting density is referred to IN, weighted by the boosted channel's transfer and divided by the
       peak of that same channel's response.
     - ``noise`` (``enc_e``; ``enc_unweighted_e`` is printed beside it).
   * - R6
     - An offset in the trigger larger than its threshold makes the scaler free-run, at about 200 uW.
     - medium
     - The trigger's offset is budgeted against the 4 mV edge of 0.8 fC.
     - ``csa_step`` boost at rest and at 0.8 fC, run with mismatch samples.
