Design review
=============

Two readings of the plan, with only the requirements and the plan to go on, found the cases below. Each was
worked by hand, so its numbers are estimates. The table keeps, for each case, what it broke, how serious it
was, what was changed, and the row or bench figure that now watches it. Figures of the last run are on the
Results page; a bench named here without a row is run by hand and does not gate CI.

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
     - Row ``boost_residual`` (``csa_boost.x_residual_fc``, charge into X from a forced boost, every
       corner); ``linearity`` points at 0.8, 1.2, 2, 4 and 8 fC.
   * - DR2
     - Half of the boost to each folding sink leaves the branches at their resting current, so a small mirror
       mismatch cuts both cascodes off for about a microsecond.
     - high
     - About 60% of the tail step goes to each sink, so the branches carry a fifth of the boost.
     - ``csa_boost`` least folding-branch current with the boost forced (``branch_least_ua``), run at
       typical only; row ``csa_boost_stability``. No mismatch run of this figure has been made.
   * - DR3
     - ENC closes near 1110 e, not 840 e, once R1, both shaper amplifiers and the true Mf resistance are counted.
     - high
     - CSA tail 6 uA, long sinks, N = 2, no resistively loaded amplifier in the shaper.
     - Row ``enc``; the ``noise`` bench lists the eight largest device contributions in electrons.
   * - DR4
     - An OTA driving the CR resistor has too little gain, so X moves at full scale and Mpz loses the
       replica match.
     - high
     - The CR stage is a regulated PMOS current buffer into C1 || R1; the RC stage is a degenerated
       transconductor into C2 || R2.
     - Row ``x_excursion`` (``leakage.x_in_mv``, at most 20 mV, every corner).
   * - DR5
     - A peak hold reset to VSS climbs to the baseline through a loop that only charges, and holds its
       overshoot.
     - high
     - Reset brings the hold capacitor to SHAPE through the OTA and a pull-down; the charger is current
       limited.
     - ``peak_reset`` prints PEAK less SHAPE before a 0.8 fC event after release (``release_offset_mv``);
       run by hand at the three corners, not gated.
   * - DR6
     - The boosted loop and the tracking peak detector had no operating point at which their phase margin
       could be measured.
     - high
     - HOLD port on the bias scaler; the stability bench draws 1, 5 and 17 uA from PEAK.
     - Rows ``csa_stability``, ``csa_boost_stability``, ``shaper_stability`` and ``peak_hold_stability``.
   * - DR7
     - An inverting integrator around VBASE rests far off the rails; offsets are multiplied into the baseline.
     - high
     - The integrator reference is a replica of V1's rest level; the baseline spread goes through VTH.
     - ``shaper_step`` prints SHAPE at rest (``shape_rest_v``); run by hand at the three corners. No mismatch
       run of the baseline has been made.
   * - DR8
     - The chain's DC transimpedance moves the baseline by a whole threshold for 1.5 nA of leakage, so a fixed
       VTH counts wrong.
     - medium
     - VTH is set from the held baseline plus the threshold, as the microcontroller does.
     - Row ``channel_count`` (``system.count_error``, 100 nA of leakage, VTH sampled from the held baseline).
   * - DR9
     - With leakage at the fast hot corner, SHAPE and PEAK must reach 2.4 V at 3.0 V.
     - medium
     - Current-buffer stage rests near VSS; complementary input in the peak hold.
     - ``leakage`` prints SHAPE's top at 160 fC with 100 nA (``shape_top``) at every corner.
   * - DR10
     - 25 uW cannot close the noise; the feedback current was left out; the boost at 400 kHz costs about
       100 uW.
     - medium
     - Budget of 32 uW at 3.3 V; power against event rate in the datasheet.
     - Row ``power``; ``rate`` prints the mean supply current on the 400 kHz train (``supply_ua``).
   * - DR11
     - The injector's return edge drives OUT up fast enough to fire a boost with no event.
     - medium
     - Slow return of the bottom plate to VSTEP.
     - ``csa_inject`` prints the boost current after the return edge (``return_boost_ua``); run by hand at
       typical. Row ``test_injection``.
   * - DR12
     - The resting rise is slow, with a ballistic deficit below the boost threshold; one 50 um Mf lies beyond
       the characterised length.
     - low
     - Every measured event is meant to be boosted; Mf is a stack of characterised segments.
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
     - Row ``peak_reset_recovery`` (8 fC after full scale and a 2.4 us reset); rows ``rate_peak`` and
       ``rate_baseline``, whose bench resets within each 2.5 us period.
   * - R2
     - The scaler's lockout leaves a large event unboosted when it follows a small one within the decay.
     - high
     - A new rising edge restarts the boost during the decay; only the scaler's own disturbance is rejected.
     - Row ``scaler_retrigger`` (160 fC at 0.3, 0.6 and 0.9 us after 0.8 fC against a lone one).
   * - R3
     - Boosting the integrator with leakage present adds a false pedestal of about 11 fC.
     - medium
     - The integrator takes no boost; its transconductance is set by its degeneration alone.
     - Row ``leakage_gain``, taken from absolute heights above the held baseline at 0.8, 20 and 160 fC.
   * - R4
     - The rate figure cannot see a low peak in the train, because PEAK keeps the largest event.
     - medium
     - The rate bench resets PEAK before each of the last four events of the train and reports the worst one.
     - Rows ``rate_peak`` and ``rate_baseline``.
   * - R5
     - ENC from .noise at rest divided by the boosted gain mixes two channels and reads low.
     - medium
     - The core's own noise is rescaled from the resting to the boosted transfer, the noise that enters after
       the core is taken as it is, and the sum is divided by the peak of the boosted response.
     - Row ``enc``; the bench prints ``enc_core_e``, ``enc_after_core_e`` and ``enc_unweighted_e`` beside it.
   * - R6
     - An offset in the trigger larger than its threshold makes the scaler free-run, at about 200 uW.
     - medium
     - The trigger's offset is budgeted against the edge of 0.8 fC, which the preamplifier's own decay
       shrinks to about 2 mV at OUT; an IN path with a 50 mV threshold after gain takes the larger events.
     - Row ``scaler_false_boosts`` (``csa_quiet.false_boosts``, every corner, 10 mismatch samples), which
       replaced the earlier row on the supply rise at rest.

Review of the first landed channel
----------------------------------

The landed channel was run again at the three corners, with the boost held by HOLD for a whole linearity
record, with the trigger tied off, and over 30 mismatch samples of the gain deck with the scaler's nodes
saved. Each case below was measured on the transistor schematics.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The boost carries its own charge into the held peak. 0.8 fC held 19.6 mV instead of 6.4 mV at typical,
       and under mismatch the intercept of held peak against charge spread by sigma 17 fC, because the two sink
       boost devices differ by about 2 uA and the boosted pair turns that into an offset step on IN.
     - high
     - The input pair is four 30u/0.5u units a side, so the boosted gm is 0.73 mS. The main sinks, the sink
       boost units and the branch boost units are degenerated by about 0.2 V of rppd and mirrored from unit
       copies. X follows the pair's reference gate instead of VREF, so Mpz and Cpz see what Mf and Cf see. The
       cancellation capacitors on IN and the reference gate are removed, and Cref is trimmed to IN's
       capacitance. What is left is the pair's common-mode kick times the mismatch of Cref against the fixed
       2 pF detector, which moves with the cap corner.
     - Rows ``boost_residual`` (charge into X in the first 0.5 us of a forced boost, every corner) and
       ``pedestal_spread`` (3 sigma of the intercept over 30 samples, at most 2 fC); ``gain_spread`` is now
       taken on the slope.
   * - L2
     - The scaler was not quiet after an event: in 13 of 30 samples it fired again with no event, and at
       slow_cold the boost took about 4 us to decay.
     - high
     - The boost follows an RC node (1 pF cap_cmim and about 1.1 MOhm of rppd) through a degenerated
       V-to-I, charged by a 0.15 us one-shot, so the decay time is a ratio of passives. HOLD drives the same node.
     - Rows ``scaler_false_boosts`` (boosts with no event before and after 0.8, 20 and 160 fC, every corner,
       10 samples) and ``boost_decay`` (1/e decay time, 0.7 to 1.5 us, every corner); ``scaler_retrigger``
       is kept.
   * - L3
     - The peak hold reset at 1.6 uA took about 1.2 us from full scale, and its fading sink drained about 70 mV
       after release. The linearity deck's 160 fC point started 95 mV above the baseline.
     - high
     - The fading 1.6 uA sink is replaced by a transconductor of its own, biased only during reset, which
       sinks up to 16 uA from the hold node down to SHAPE. The reset still stops at that pair's balance point,
       not at the tracking loop's cut-off, so PEAK can move by a few millivolts after release (listed).
     - Rows ``peak_reset_settle`` (PEAK within 1 mV of SHAPE after 0.5 us of reset from full scale and from an
       overload), ``peak_release_drift`` and ``peak_reset_recovery`` (0.5 us reset); ``rate_peak`` and
       ``rate_baseline`` with a 0.5 us reset in each 2.5 us period.
   * - L4
     - No channel deck checked that the boost was off and SHAPE still before its first event, and the heights
       were taken from PEAK before each event with no check that its reset had finished.
     - high
     - Every channel deck keeps a 200 us transient operating point as the fallback of the DC one (20 us in the
       self-test deck, whose bridges make it slow), and the first peak-hold release comes 3 us before the first
       event. Every channel post prints the boost current and SHAPE's
       drift over the microsecond before the first event and fails above 0.1 uA or 0.1 mV/us. Heights are
       taken against the rest baseline, and a measurement fails when PEAK before an event is more than 1 mV
       from it.
     - ``rest_boost_ua`` and ``shape_drift_mv_us`` in the gain, linearity, leakage, rate, testpulse, quiescent
       and system benches; pytest cases on the settle check and the rest baseline.
   * - L5
     - Several figures carried an offset: gain was a mean of height over charge, the leakage figure a height
       ratio at 0.8 fC, and ENC was divided by the height of one event that carried the boost's onset.
     - medium
     - Gain is the least-squares slope of held peak against charge and the intercept is printed as the
       pedestal. The leakage figure is the change of the slope over 0.8 to 160 fC, and the shift of each held
       height is bounded on its own. ENC is divided by the peak per electron of a pulse recorded with the boost
       held by HOLD from the operating point on.
     - Rows ``gain_typical``, ``gain_spread``, ``leakage_gain``, ``leakage_height_shift`` (at most 0.5 % FS)
       and ``enc``; pytest cases with known answers.
   * - L6
     - ENC 1164 e, with the folding sinks nearly as loud as the input pair.
     - medium
     - The folding sinks drop 0.32 V across their rppd instead of 0.2 V, the cascode gate is held a fixed step
       below VREF, and the tail takes the current the branches gave up, so the core's share fell from 768 to
       722 e at typical (noise bench). The rest of the core's share is the input pair (506 e), the Mf stack and
       its copies, and the reference gate's MOS resistor, recorded in the note on the core's noise.
     - Row ``enc`` and the noise bench's list of contributions.
   * - L7
     - The peak hold's phase margin was 34.9 to 41.7 deg, with mirror poles near the crossover, and no case
       charged below 1 uA.
     - medium
     - The sweep adds the 0.15 uA case, which is now the worst. Compensation trials are recorded in the
       notes on the peak hold; none reached 45 deg with the held accuracy intact (listed).
     - Row ``peak_hold_stability``, whose sweep now charges with 0.15, 1, 5 and 17 uA.
   * - L8
     - 46.3 uW at typical against the 32 uW planned; each boost draws about 200 uA at its peak.
     - medium
     - The bias current was counted twice in the power figure; it is now taken from both supplies alone. The
       core's noise work moved the branch current into the tail and saved 0.85 uA, and the README gives each
       block's quiescent current from the quiescent deck. The scaler's own trim is not done.
     - Row ``power``; ``rate`` prints the mean supply current on the 400 kHz train (``supply_ua``) and
       ``csa_step`` the boost's supply charge per event.
   * - L9
     - Detector leakage reaches the output baseline through the Mpz copies, the buffer and the V-to-I; at
       slow_cold SHAPE rests at 2.04 V with 100 nA.
     - high
     - Not yet mended. A baseline holder that senses SHAPE against VBASE and sinks the DC current at X was
       started and has not landed.
     - Rows ``leakage_gain``, ``leakage_height_shift`` and ``x_excursion``, and the item ``shape_rest_shift``
       (SHAPE's rest with 100 nA, at most 10 mV), on the pending list.

Faults found while closing the first review
-------------------------------------------

These came up while the cases above were mended, on the transistor schematics at typical unless a corner is
named, and got the same treatment.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - SHAPE dipped by about 2.8 mV some 4 us after each event, as the boost died away, because the gate charge
       of the wide PMOS mirror load of the CSA came from its diode side alone and the loop answered with a slow
       offset on IN.
     - medium
     - The mirror devices are 20u/0.5u, a quarter of the gate area at the same W/L. What remains is the part of
       the boost's kick on the reference gate that leaks through its MOS resistor; the channel decks space
       their events 10 us apart and the rate bench judges closer ones.
     - The 1 mV check on PEAK before each event in the gain, linearity, leakage and testpulse posts; rows
       ``rate_peak`` and ``rate_baseline``.
   * - M2
     - The scaler's pull-up path never conducted (its replica's gate sat at VSS), so after each boost the OUT
       path stayed blind to events of 1 to 3 fC for about 10 us. Making it work armed the OUT path within the
       boost's decay, and it then fired on the decay's own offset step in 6 of 30 csa_quiet samples.
     - high
     - Not yet mended; the trial is recorded in the note on the scaler's pull-up path. A lockout of the OUT
       path until the boost has decayed has to come with it.
     - ``scaler_blind_after_event`` on the pending list; ``scaler_false_boosts`` guards the quiet side.
   * - M3
     - The peak-hold reset stopped at its own pair's balance point, 1.5 to 8 mV from the tracking loop's
       cut-off and up to 18 mV off under mismatch, and kicked SHAPE by about 2 mV at each edge.
     - high
     - The reset now stops about 48 mV below SHAPE with CG clamped to a charger replica, and the tracking loop
       acquires the baseline from below, so the held baseline and every held peak share one balance point.
       A 0.5u/0.5u pair on 0.5 uA and a narrow tail switch cut the kick to under 0.8 mV.
     - Rows ``peak_reset_settle``, ``peak_release_drift`` and ``peak_reset_recovery``; the 1 mV check on PEAK
       before each event.
   * - M4
     - Six of 30 gain samples found no operating point by any DC method, and the transient fallback stopped.
     - medium
     - Every channel deck starts Newton from a full nodeset of the typical rest state, generated from a gain
       run by ``orgion.nodeset``. A run that cannot settle still fails its post.
     - Row ``gain_spread`` over 30 samples; the settle check of every channel post.
   * - M5
     - In 2 of 30 gain samples at typical the scaler ran free after the first event. As the boost decayed, IN
       drifted by 3 to 4 mV, the IN path's auto-zero passed enough of it to trip DET2I while the lockout held,
       and the lockout then ended into a tripped detector.
     - high
     - The IN path's auto-zero resistor is four times wider, so its high-pass rejects the drift. A release that
       waited for DET2I to return was tried first and fired on DET2I's way back (note on the IN path's drift).
     - Rows ``gain_spread`` and ``pedestal_spread`` over 30 samples, which now measure every sample;
       ``scaler_false_boosts``.
   * - M6
     - Near its charge limit the charger ran in triode with CG far below turn-off, and PEAK overran SHAPE's
       top by up to 0.2 V.
     - high
     - A sensor on CHS boosts the OTA's tail near the limit.
     - ``gain_spread`` over 16 to 144 fC; ``inl_fast_low_supply``.
   * - M7
     - No threshold above the held baseline serves both lone 0.8 fC events and the 400 kHz train at any
       corner.
     - high
     - Not yet mended; the windows are in the README.
     - ``threshold_window`` on the pending list.
