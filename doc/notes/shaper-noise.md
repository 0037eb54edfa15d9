# Shaper noise

The channel's ENC was 1958 e at typical, and 1761 e of it came after the CSA core. The shaper's back end converts small voltages into currents and mirrors them, so every device that carries a rest current next to the signal path adds shot or channel noise in proportion to that current, while the signal at V1 is only about 0.5 uV per electron. We cut the back-end share in three ways.

## Reference filters

The X bias (4 units off IREFP) and the SHAPE sink (several units off IREFN) used to mirror the reference diodes directly, so the noise of the diodes and of the bias block's SHP_P and SHP_N outputs reached X and SHAPE multiplied. Both gates now sit behind long MOS resistors in strong inversion (two PMOS of about 4.5 MOhm each, three NMOS of about 1 MOhm each) loaded with 2 pF of cap_cmim. The corners are a few kHz, well below the shaping band. The reference diodes and the bias block's shaper outputs had added about 1000 e in quadrature, and none of them nor the filter devices now adds more than about 30 e. The discriminator's input pair is also down to under 20 e, so it needed no change.

## V-to-I and output mirror

Rdeg is now two R1 units in parallel (100 kOhm), so the signal current doubles against the resistor's own noise current. V1 still rests at 80 mV, which would put 0.8 uA through the output mirror at rest. A PMOS source off the filtered X bias gate (6 units) carries 0.6 uA of it, so the diode and the output mirror idle at 0.2 uA and 0.175 uA, and the SHAPE sink (1.75 units, L 48 um) only has to cancel 0.175 uA. Because the source and V1's rest level both follow IREFP, and R1 and Rdeg are the same rppd unit, the diode's rest current tracks. The mirror ratio is 7:8 to keep the gain.

## Follower and regulator

The follower pair runs on 0.8 uA instead of 0.6 uA and is twice as wide, and its NMOS loads are 12 um long so that their gm is small against the pair. The X regulator has larger input devices and 2 pF on GBUF, which lowers its crossover to about 20 kHz and with it the noise current it drives into X through Cpz.

## Results

Noise bench at typical, in electrons rms:

| Figure | Before | After |
|---|---|---|
| enc_e | 1958 | 1237 |
| enc_core_e | 856 | 880 |
| enc_after_core_e | 1761 | 870 |

The largest remaining back-end terms are R1 (about 380 e), each follower input device (about 300 e), each half of Rdeg (about 230 e), the X bias source and the output mirror (about 200 e each). R1 is bound by C1, which the V1 swing sets. The row (1000 e) is not met yet. With a 1 uA follower tail the total is 1220 e, at 0.2 uA more supply current.

The shaper draws about 0.28 uA more than before (quiescent bench 44.3 uW at typical, against 43.3 uW).
