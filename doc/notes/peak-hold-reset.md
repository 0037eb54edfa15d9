# Peak hold: reset by its own transconductor

## Design

The reset is a small transconductor that is biased only while RESET is high. A PMOS pair (1 um by 0.5 um) compares SHAPE with FB on a 4 uA tail that RESETB switches. The FB side feeds an NMOS diode, the SHAPE side feeds a second diode through a 1.1:1 copy of the first, and that second diode only conducts while FB is above SHAPE. It is mirrored 4:1 into a sink on FB, so the sink carries up to 16 uA and brings 2.7 V on the 1.5 pF hold node down in about 0.3 us. The sink never sources and is close to zero current when it stops, and in hold its gate is held at VSS and the tail is off, so the block draws no more quiescent current than before. The earlier reset (a 1.6 uA sink behind the OTA, faded through a 0.3 pF gate capacitor) is removed.

The tracking loop is unchanged. The tail switch and the pair draw their current only during reset.

## Results

Figures from `peak_reset` (block bench, 160 and 300 fC, 0 and 100 nA) and `rate` (whole channel, transistor schematics), no mismatch samples.

| Figure | typical | slow_cold | fast_hot | Limit |
|---|---|---|---|---|
| reset_error_mv, PEAK less SHAPE at the end of a 0.5 us reset | 2.57 | 8.23 | 1.61 | 1 |
| release_drift_mv, PEAK movement over 2 us after release | 2.06 | 1.95 | 9.37 | 1 |
| after_full_scale_error_mv, 8 fC held 0.2 us after release | 2.24 | 1.61 | 6.85 | 8 |
| rate.peak_shift_pct | 2.39 | 2.19 | 0.41 | 2 |
| rate.baseline_shift_pct | 1.09 | 1.78 | 0.56 | 2 |

The linearity bench gives an INL of 1.33, 0.42 and 1.73 % FS at typical, slow_cold and fast_hot, against 3.41, 5.09 and 1.92 % FS with the earlier reset.

In the rate bench the peak hold now follows SHAPE. At typical the held peak of each train event is 3.5 mV below SHAPE's maximum, as for the lone event (3.7 mV), and PEAK is 1 to 2.5 mV above SHAPE at release. The rate_peak miss at typical and slow_cold comes from SHAPE itself: from the second train event on, SHAPE peaks 31 mV (2.4 % FS) lower than for the lone event, and SHAPE's rest level 2.3 us after an event is 7 mV above its lone value.

## Why settling and drift still miss

The reset stops where its own pair balances, and after release the tracking loop takes over at the OTA's balance point with the charger at cut-off. The two points do not coincide. With PEAK forced in a DC sweep, the charger starts to conduct 1 nA at -0.2 mV (typical), -4.9 mV (slow_cold) and +5.9 mV (fast_hot) of PEAK against SHAPE, because the CG pull-downs are trimmed to 0.84 of their diodes for one CG level only. Where the reset stops below that point (typical, fast_hot) the charger and the sink both conduct at the end of reset, and the charger's current lifts PEAK by 1.5 to 9 mV after release. Where it stops above it (slow_cold) nothing moves, but a small event first has to climb the difference, so 0.8 fC holds about 1 mV instead of 7 mV in the block bench.

The pair also kicks SHAPE by 1.5 to 3.5 mV at each reset edge, because SHAPE has only about 100 fF and the pair's channel charge changes with the tail. The kick has decayed by the next event, but a smaller pair or a slower tail edge would be kinder to SHAPE.

## Attempts

1. A second output of the OTA, on only during reset, drove a sink gate (SG) with a small dead band. The SG branch balanced 9 mV below the CG branch at typical (its PMOS outputs see 2.7 V more drain voltage than their diodes), so charger and sink fought, and PEAK jumped 12 mV at release. With cascoded PMOS outputs on SG the branches still balanced 1.4 to 2.7 mV apart, and the SG offset moved by 12 mV per volt of SG level, which sits near 0.3 V at the end of reset.
2. The OTA with cascodes on the CG pull-downs and the turnaround mirrors (gate voltages from a second diode stacked on each reference pin), with the reset transconductor above. The OTA offset at CG = VDD - 0.7 V was 0.47, 0.40 and 0.40 mV at the three corners, but the tracking loop's phase margin fell to 27.3, 32.3 and 20.3 deg, and PEAK still ended 4.0 to 6.3 mV from SHAPE after a 160 fC event. Cascoding only the CG pull-downs, with the PMOS-pair turnaround trimmed to 0.4 um, put the charger's 1 nA point at -0.9, +1.7 and -1.4 mV, but the margin fell to 28.7, 33.1 and 22.2 deg.
3. The same cascoded OTA with 0.5 um NMOS mirrors, 1 um inputs and a 40 kOhm lead resistor: phase margin 52.1, 51.8 and 48.3 deg, but the held peak fell 4.1 to 7.3 % below SHAPE's maximum at 80 and 160 fC (60 ns lead delay), and the charger's 1 nA point was 4.5, 3.0 and 8.5 mV, so the release drift reached 7.6 mV at fast_hot.

## Next step

The reset now stops about 48 mV below SHAPE and lets the tracking loop acquire the baseline from below, as the paragraph above proposed, though without a delay inside the block (Peak hold: reset that ends on the tracking loop's cut-off). The figures above are those of the transconductor described here.
