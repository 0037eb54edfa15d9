# Peak hold: overrun of SHAPE's top on large events

On large events the peak hold held PEAK well above SHAPE's maximum. In the gain deck, with its slope taken from 16 to 144 fC, mismatch sample 17 held 202 mV over SHAPE's top at 144 fC and samples 16 and 18 about 30 mV, and the gain spread read 3.14 % sigma over mean (`signoff sim signoff/orgion.toml gain --corner typical`, 30 samples, circuits of 52896a2 with the 144 fC event moved 20 us after the 100 fC one). The linearity deck at fast silicon, 85 C and 3.0 V read 3.41 % FS, with 104 mV of overrun at 160 fC in a scratch run of the same channel.

## Cause

On the rising edge of a large event the charger reaches its limit. Its source CHS then sits only tens of millivolts above FB, so the charger works in triode and the OTA drives CG down to about 0.9 V, far below the 2.6 V or so at which the charger turns off. At SHAPE's top the OTA has to slew CG back by more than a volt with the NMOS pair's 0.1 uA tail. At 20 V/us on the hold node, every nanosecond of late turn-off adds about 15 mV, so a small loss of pull-up current under mismatch shows up as a large overrun.

## Trials

The figures are overrun at 144 and 160 fC in a scratch channel deck at ff, 85 C and 3.0 V, and the peak-hold rows from `signoff sim signoff/orgion.toml peak_loop peak_reset --corner fast_hot`. Before any change: +36 and +104 mV, phase margin 31.0 deg, 8 fC after full scale 6.88 mV.

| Variant | Overrun at 144 / 160 fC (mV) | Phase margin (deg) | 8 fC after full scale (mV) |
|---|---|---|---|
| diode-connected PMOS from CHS to CG (0.3u/3u), as a clamp | +36 / +63 | not run | not run |
| copy of the charger on CG (0.6u/2u) feeding the NMOS pair's tail | +0.5 / +7 | 29.1 | 9.86 |
| the same copy behind a diode from VDD, so that it has a dead band | +7 / +10 | 29.2 | 9.27 |
| sensor with its gate on CHS (1u/1u), mirrored 1:1 into the tail | -0.7 / +1.0 | 31.0 | 6.88 |
| the same sensor, mirrored 3:1 into the tail by a 1.5u output | -2.6 / -2.3 | 31.03 | 6.88 |
| the same sensor, mirrored 3:1 by a 0.16u diode and a 0.5u output (kept) | -1.8 / -1.1 | 31.04 | 6.88 |

A clamp cannot help, because in triode the charger really needs CG that low to carry its current. A copy of the charger on CG boosts the tail well, but its gate adds to CG, whose pole sets the loop's margin, and it also conducts while the loop tracks small events. The sensor on CHS sees the drop across Rchs, which only nears a threshold voltage close to the limit. It passes the 0.1 uA tail at about 17 uA of charge current at fast silicon and 20 uA at typical, and draws its current from VDD rather than from the charge path. With the 1:1 mirror sample 17 still overran by 29 mV at 144 fC, and a 3:1 mirror brought it to -0.9 mV in a scratch run of that sample's deck. A 1.5u output on NTAIL cost 0.01 deg of margin at fast_hot through its drain capacitance, so the ratio is now set by a narrow diode, with which the same scratch run holds -8.1 mV.

The sensor devices are placed last in the subcircuit, so that every earlier device keeps its mismatch draw and the gain deck's samples stay comparable with the runs before the change.

## Results

From `signoff run signoff/orgion.toml` on the circuits of 58e1b48: the gain spread over 16 to 144 fC is 1.02 % sigma over mean (30 samples), and INL at fast silicon, 85 C and 3.0 V is 0.58 % FS. At 144 fC the 30 samples now hold from 15.1 mV below to 1.4 mV above SHAPE's top (sample 17 -8.1 mV), read from the same run's records. The rate, test-injection and peak-reset rows read as before the change within a few hundredths of their units, and the tracking loop's margin is 35.87 / 39.51 / 31.04 deg at typical / slow_cold / fast_hot against 35.86 / 39.49 / 31.04 deg before (peak_loop on 52896a2's peak hold). In scratch channel runs at 144 and 160 fC PEAK holds -5.2 and -5.6 mV from SHAPE's top at fast_hot (1.5u output version), and -8 to -9 mV at typical. The pedestal spread (2.50 fC, 3 sigma) comes from offsets at the low end of the range and is not changed by this work.
