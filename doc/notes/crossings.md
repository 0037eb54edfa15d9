# Crossing runs

The three sign-off corners pair slow transistors with cold, 3.0 V and worst-case passives, and fast ones with hot, 3.6 V and best-case passives. We ran the shortest bench of each block once more at the crossings that the specification's ranges allow, which `benches/crossings.toml` adds to the sign-off configuration:

| Corner | Transistors | Supply | Temperature | Passives |
|---|---|---|---|---|
| slow_cold_high | ss | 3.6 V | -20 C | worst case |
| fast_hot_low | ff | 3.0 V | 85 C | best case |
| slow_typical_passives | ss | 3.3 V | 27 C | typical |
| fast_typical_passives | ff | 3.3 V | 27 C | typical |

The runs are by hand, `signoff sim benches/crossings.toml BENCH --corner CORNER --samples 0`, and are not part of CI.

## Bias, level shifters and discriminator (main at 009c1da)

Every bias output stays within 0.05 % of its value at every crossing (bias_check, 0.250 and 0.100 uA, 0.80 uA of supply, settled 10.2 us after the ramp). The level shifters switch in 0.95 to 1.45 ns and draw at most 3.6 nA of static current (levels_check). The discriminator's offset is -2.3 to -2.5 mV, its hysteresis 4.9 to 6.1 mV and its delay 276 to 334 ns, the longest at fast_hot_low (discriminator bench).

## Charge amplifier and bias scaler (main at 009c1da)

The csa_step bench fires once on the 0.8 fC edge at every crossing and never at rest. The boost decays with 1/e times of 1.20, 0.75, 0.88 and 0.98 us at slow_cold_high, fast_hot_low, slow_typical_passives and fast_typical_passives, all inside the 0.7 to 1.5 us of the decay row, and draws 0.21 to 0.25 nC per event from the supply. The core's quiescent current is 9.18 to 9.27 uA.

## Not run yet

The shaper, the peak hold and the channel benches have not been run at the crossings; they wait for the shaper
and peak-hold work that is still open, and stand on the pending list.
