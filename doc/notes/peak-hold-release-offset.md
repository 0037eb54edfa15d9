# Peak hold: offset left after reset release

The first reset closed the OTA as a follower against a 1.6 uA pull-down on the charger side, and after release the pull-down gate was discharged over about two microseconds, so the charger current faded instead of stopping. That reset has since been replaced by a transconductor of its own (Peak hold: reset by its own transconductor), but the offset mechanism below still sets where the tracking loop balances. With the fading pull-down, PEAK still ended 9 mV above SHAPE. The cause was not the fade but channel-length modulation: in hold CG sits near VDD, so the NMOS pull-down outputs on CG see 2.5 V more drain voltage than their diodes, and the loop settles with an input error that balances the extra current.

The two pull-down outputs are now 0.84 of their diodes in width. The release offset is 0.4 mV at typical, but it moves to -4 mV at slow_cold and +5 mV at fast_hot, so a cascode on CG is the proper fix. Since the reset now ends on the tracking loop's own cut-off, this offset is common to the baseline and every held peak, and the ratio is 0.8, chosen for the held error of a small event.

A cascode on the pull-down side with narrower pull-up outputs was also simulated. It held the release offset within 2 mV at all three corners, with and without leakage, but its phase margin fell to 32 degrees at fast_hot and the held peak overshot SHAPE by 3% at 8 and 160 fC at typical, so it was not kept.
