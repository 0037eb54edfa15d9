# Peak hold: reset that ends on the tracking loop's cut-off

## Design

The reset transconductor now stops about 48 mV below SHAPE instead of a few millivolts from it. The offset comes from an 80 kOhm rppd in the source of the FB-side device, so it moves little over the corners (-48.8, -47.0 and -49.3 mV at typical, slow_cold and fast_hot with no event before the reset, in scratch runs of the peak_reset deck with 100 nA of leakage). While RESET is high, CG is clamped to a diode-connected replica of the charger, so the charger waits near its threshold. After release the tracking loop acquires the last millivolts from below and stops on its own cut-off, as at the top of an event. The held baseline and every held peak therefore share one balance point, and the OTA's offset drops out of the height.

The idea and the CG clamp come from an earlier trial that stopped 25 mV below SHAPE with a 1 um by 1 um pair on a 2 uA tail. That pair kicked SHAPE by about 4.5 mV at each RESET edge, with 0.3 us of recovery, and a 4 um tail switch added a spike of up to 7 mV at release through its overlap capacitance. We found the kick by driving the pair's SHAPE gate from an ideal copy of SHAPE in a scratch deck, which removed almost all of it. The pair is now 0.5 um by 0.5 um on a 0.5 uA tail, because its channel charge grows with the current and with the square of the length, and the tail switch is 0.5 um wide. The sink mirror is 64:1 so that it still reaches 32 uA.

What kick is left comes in two parts of opposite sign: the reset pair's own channel charge and the OTA's input pairs, whose current moves to the FB side as FB falls below SHAPE. A deeper stop makes the second part larger, a shallower stop leaves less room for mismatch. With 4.5 mV per um for the PMOS threshold, the pair alone has a sigma of about 13 mV, so the 48 mV stop is close to four sigma.

The stop depth does not set the reset error, but it does set where CG ends after the acquisition. From deeper below, PEAK overshoots its cut-off a little further and CG ends closer to VDD, which is what keeps the charger's leakage, and the drift at fast_hot, small. In the same scratch runs the baseline sits 2.2, -3.1 and 10.2 mV from SHAPE at the three corners.

The OTA's NMOS inputs are 1 um wide instead of 4 um. Their common source follows FB down by up to 2 V at the start of a reset, and through the off SHAPE-side device it pulled SHAPE down by several millivolts, which SHAPE had not recovered 0.2 us after release. The pull-down outputs on CG are now 0.8 of their diodes instead of 0.84. At 0.84 the 8 fC event after a reset held 8.8 mV above SHAPE's maximum at fast_hot with 100 nA of leakage, and the ratio now centres that error over the corners.

## Results

The block figures come from `signoff sim signoff/orgion.toml peak_reset --corner typical,slow_cold,fast_hot --samples 0`. The bench takes a held baseline 0.2 us after a 0.5 us reset with no event before it, then compares PEAK 0.2 us after the reset that follows each 160 or 300 fC event against it, with and without 100 nA of leakage. The kick is the largest excursion of SHAPE from its level before the reset with no event, over that reset and 0.5 us after it, including the few-nanosecond spikes at the edges.

| Figure | typical | slow_cold | fast_hot | Limit |
|---|---|---|---|---|
| reset_error_mv | 0.446 | 0.320 | 0.479 | 1 |
| release_drift_mv | 0.209 | 0.346 | 0.474 | 1 |
| after_full_scale_error_mv | 0.27 | 4.69 | 6.88 | 8 |
| reset_kick_mv | 0.69 | 0.75 | 0.79 | none |

With the earlier trial's pair and tail, the same bench gave 0.45, 0.38 and 0.37 mV of reset error, 0.32, 0.66 and 1.06 mV of drift, 2.5, 2.0 and 8.2 mV for the 8 fC event, and a kick of 7.6, 6.7 and 8.8 mV.

## In the channel

The gain and linearity posts still refuse their records, now with PEAK 2.3 mV (gain, typical) and 2.2 to 3.7 mV (linearity, three corners) below the rest baseline before the 11 us event. PEAK follows SHAPE there within its own cut-off, so the shortfall comes from SHAPE. In the linearity runs SHAPE is still 1.4 to 3.1 mV below its rest level just before the reset ahead of that event is released, and 1.5 to 1.8 mV below it at 11 us. The tracking loop acquires SHAPE at release, and even a PEAK that followed SHAPE's later recovery would stay more than 1 mV short, so that check cannot pass until SHAPE returns to rest within the 4 us after an event.
