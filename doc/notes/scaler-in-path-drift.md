# IN path tripped by the decay's drift

The gain deck refused mismatch samples 11 and 21 of 30 at typical, with PEAK 3.2 and 4.3 mV below the rest baseline before the 100 fC event. The peak hold was not at fault. In both samples the scaler ran free from about 3 us after the 20 fC event, firing every 1.2 to 1.5 us with no event, and each boost moved SHAPE by a few mV during the second reset. The false-boost row had not seen it, because it runs 10 samples a corner and neither of these is among them.

As the boost decays, IN falls by 3 to 4 mV over about 1 us, the offset step of the boosted pair going away. The IN path's high-pass through MRFI was meant to be near 100 ns, but around its rest point it passed enough of that slow ramp to raise DET1I by 45 mV in the nominal run and by about 90 mV in sample 11, against a threshold of about 50 mV. In sample 11 DET2I had fallen by 8.2 us, while the lockout still held. When the timer refilled at 8.87 us, LOCK fell into an IN path that was already tripped. The NOR and the timer then settled half-way, and FT bled down until the one-shot fired. Each false boost brought the next one (hand runs of the sample-11 deck, with DET1I, DET2I, LOCK, TIMER and FT saved).

We first made the lockout's release wait for DET2I to be high, with a weak keeper on LOCK. The boost then fired as DET2I climbed back through the middle of its range, because the release device conducts from about 0.7 V while the NOR's PMOS still does up to about 2.5 V, and later decays still dipped DET2I to 1.4 V. That trial was dropped.

MRFI is now four times wider (1.2u/1u). On the same sample-11 deck DET1I stays within about 15 mV of its rest through the decay, the scaler stays quiet after both events, and the IN path still fires on the 100 fC edge (DET1I reaches 1.2 V). With this change alone (commit 39ecc03, before the core's noise work), the gain deck measured all 30 samples at typical: gain spread 1.26 % sigma over mean, pedestal 3 sigma 2.30 fC. csa_quiet counted no false boost at any corner (nominal), boost_decay read 0.93 to 1.07 us, and scaler_retrigger 0.43 / 3.78 / 0.58 % at typical / slow_cold / fast_hot against 0.33 / 3.58 / 0.59 % before.
