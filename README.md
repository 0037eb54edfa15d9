# Orgion

Orgion is a charge-sensitive pulse-height channel, hard IP in IHP SG13G2 on sg13_hv devices, for a
battery-powered solid-state neutron detector. It takes 0.8 to 160 fC from a DC-coupled 2 pF diode and holds
the peak above its baseline for the chip's SAR converter, with a slope of 8 mV/fC of held peak against charge.
It raises a hit for the microcontroller and can test itself with an on-chip injection. It runs from 3.0 to 3.6 V and -20 to 85 C.

The front end scales its own bias: an edge detector on the preamplifier output (and a faster one on IN) fires
a 0.15 us one-shot that charges an RC node, and the tail, folding sinks and branch sources of the input pair
follow that node through degenerated unit devices. The boost adds about 19 times the quiescent tail current and
decays with the RC time constant, about 1 us at every corner. The preamplifier therefore idles at low current
for noise and power, and still follows a 160 fC capture event without slewing. The boost devices are
degenerated and built from matched units, and the shaper holds X at the input pair's reference gate rather than
at VREF, so the boost carries little charge of its own into the signal path.

## Block diagram

```
          VSTEP            VREF                        VBASE                 VTH
            |                |                           |                    |
 INJECT -[level_up]-[test injector]                      |            +-[discriminator]-[level_down]- HIT
            |  Ctest         |                           |            |
 IN o-------+------[CSA]---OUT---[pole-zero]---X---[shaper]---SHAPE---+-[peak hold]- PEAK
 2 pF              |  ^                                                      ^
                   |  +--[bias scaler] (boost on every edge, HOLD forces it) |
                   +---- Cref on the reference gate          RESET -[level_up]
 IBIAS -[bias]- reference currents to every block
```

The circuits are hand-written SPICE, one block a file under `circuits/`; `circuits/orgion.spice` is the
channel top. The self-test sequencer is SystemVerilog (`rtl/sequencer.sv`) and is simulated with the analog
channel through ngspice's d_cosim and Icarus. The Python package `orgion` holds the measurements (raw files,
held peak, INL, ENC) that the benches call.

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V, 0 V | analog supply |
| VDDL | supply | 1.08 to 1.32 V | logic supply for the level shifters and sequencer |
| IN | analog in | VREF | detector, DC-coupled |
| IBIAS | analog in | 0.5 uA into the pin | master bias current |
| VREF | analog in | 1.0 V | CSA and current-buffer reference |
| VBASE | analog in | 0.6 V | shaper baseline |
| VTH | analog in | held baseline plus threshold | discriminator threshold |
| VSTEP | analog in | 0 to 1.6 V | test pulse height, Q = Ctest x VSTEP |
| PEAK | analog out | 0.5 to 2.5 V | held peak; the benches load it with 0.5 pF, the converter's input buffer |
| INJECT, RESET | in | VDDL | fire one test pulse; reset the peak hold |
| HIT | out | VDDL | discriminator |
| HOLD | in | VDD | test pin that forces the boost; tied to VSS in use |

HIT rises when SHAPE reaches VTH, within about 0.5 mV, and falls once SHAPE is 4.2 / 5.2 / 6.4 mV below it at
slow_cold / typical / fast_hot (discriminator bench: offset -1.8 / -2.4 / -3.2 mV, hysteresis 4.7 / 5.5 / 6.3 mV,
so the offset is mostly half the hysteresis). The held baseline, PEAK 0.2 us after a 0.5 us reset with no
event, sits +2.0 / -4.3 / +10.3 mV from SHAPE's rest at typical / slow_cold / fast_hot. With VTH at the held
baseline plus a threshold T, hand runs of the channel (VTH through 1 kOhm and 100 pF) give these windows:

| Corner | Lone 0.8 fC raises HIT once and lets it fall | 400 kHz train of 160 fC, one HIT per event |
|---|---|---|
| typical | T from 0.5 to 4.25 mV | T of 12 mV or more |
| slow_cold | T from 6.2 to 8.5 mV | T of 20 mV or more |
| fast_hot | T from -7 to -1 mV | T of 1 mV or more |

No threshold serves both at any corner. On the train SHAPE sits 2 to 7 mV above its rest between events at
typical and slow_cold, so a low threshold leaves HIT high after the first event. A lone 0.8 fC event reaches
HIT only through the second hump that its own boost puts on SHAPE, and with VTH less than about 2.3 mV above
SHAPE's rest HIT starts high. The system bench sets T to 20 fC (160 mV). These runs were made with the slew
boost's mirror at 1:1; the held baseline and the 0.8 fC event were run again with the kept 3:1 mirror and
agree within 0.01 mV.

## Results

The figures below are from one `signoff run signoff/orgion.toml` on the transistor schematics (no layout is
drawn yet) of the circuits and benches of this commit, at typical / slow_cold / fast_hot. `doc/results.md`
holds every row of that run, and every row that misses stands on `signoff/pending` with its reason.

The channel decks start from a full nodeset of the typical rest state, check that the boost is off and SHAPE
still before the first event, take every height against the rest baseline, and refuse a record where PEAK
before an event is more than 1 mV from it. Their events come 10 us apart, because each boost leaves SHAPE 1 to
2 mV low for about 5 us; the rate bench judges events 2.5 us apart. The gain deck takes its slope from 16, 20,
100 and 144 fC, so that the gain spread covers the top of the range, and reads 8.20 mV/fC at typical. The
sequencer counts 4 of 4 injections at every corner. Since the last run the peak hold boosts its OTA's tail
while the charger runs near its limit, so PEAK stops at SHAPE's top on large events (note on the peak hold's
overrun). The linearity deck also runs at fast silicon, 85 C and 3.0 V, where that overrun was largest.

| Row (limit) | Figure | Run | Status |
|---|---|---|---|
| Held-peak gain at typical (7.6 to 8.4 mV/fC) | 8.20 mV/fC | gain, typical | met |
| Hits counted less injections (0) | 0 / 0 / 0 | system, three corners | met |
| INL, 0.8 to 160 fC (2 % FS) | 0.63 % FS / no value / 0.88 % FS | linearity, three corners | not measured at slow_cold |
| INL at fast silicon, 85 C and 3.0 V (2 % FS) | 0.58 % FS | linearity, fast_hot at 3.0 V | met |
| Test injection against external charge (3 %) | 0.00 / 0.33 / 0.09 % | testpulse, three corners | met |
| Gain change with 100 nA (2 %) | 0.40 / 2.26 % / no value | leakage, three corners | missed at slow_cold, not measured at fast_hot |
| Held height shift with 100 nA (0.5 % FS) | 7.15 / 7.84 % FS / no value | leakage, three corners | missed |
| X less IN at 160 fC with 100 nA (20 mV) | 189 / 166 mV / no value | leakage, three corners | missed |
| Boost residual, first 0.5 us of a forced boost (0.3 fC) | 0.11 / 0.39 / 1.00 fC | csa_boost, three corners | missed at slow_cold and fast_hot |
| Boost decay time (0.7 to 1.5 us) | 0.92 / 1.07 / 0.79 us | csa_step, three corners | met |
| Boosts with no event, 10 mismatch samples a corner (0) | 0 / 0 / 1 | csa_quiet, three corners | missed at fast_hot (sample 7) |
| Retrigger on a late boost onset (2 %) | 0.31 / 1.79 / 0.68 % | csa_retrigger, three corners | met |
| 400 kHz train, reset 1.8 us after each event, held peak against a lone event (2 % FS) | 0.68 / 0.86 / 0.61 % FS | rate, three corners | met |
| 400 kHz train, reset 1.8 us after each event, baseline against a lone event (2 % FS) | 0.43 / 0.56 / 0.25 % FS | rate, three corners | met |
| Peak-hold reset 1.8 us after a 160 or 300 fC event, PEAK against the held baseline after 0.5 us (1 mV) | 0.45 / 0.32 / 0.49 mV | peak_reset (shaper and peak hold driven at X), three corners | met |
| Peak-hold drift after release, no event before the reset (1 mV) | 0.21 / 0.35 / 0.47 mV | peak_reset, three corners | met |
| 8 fC against SHAPE's top, 0.2 us after a 0.5 us reset that starts 1.8 us after full scale (8 mV) | 0.27 / 4.69 / 6.88 mV | peak_reset, three corners | met |
| Gain spread from 16 to 144 fC, sigma over mean (1.67 %) | 1.02 % | gain, 30 typical samples | met |
| Pedestal from 16 to 144 fC, 3 sigma (2 fC) | 2.50 fC | gain, 30 typical samples | missed |
| ENC, 2 pF, no leakage (1000 e) | 1183 e | noise, typical | missed |
| Quiescent power (50 uW) | 45.5 uW | quiescent, typical | met |
| CSA phase margin at rest / boosted (45 deg) | 78.8 / 81.2 deg at worst | stability, three corners | met |
| Shaper loops, worst phase margin (45 deg) | 59.9 deg | stability, three corners | met |
| Peak hold in tracking, phase margin (45 deg) | 35.9 / 39.5 / 31.0 deg | stability, three corners | missed |
| Power-up until OUT, SHAPE and PEAK stay within 5 mV of their mean over the last 5 % of a 150 us record (100 us) | 129.5 / 137.8 / 116.8 us | powerup, three corners | missed |
| Sequencer reset test, unknown outputs (0) | 0 | logic | met |
| Sequencer through the stock flow: violations, setup and hold slack | 0, 58.7 ns, 0.117 ns | flow | met |

The Verilog-A model and its agreement row, the logic bench around the model, and the drawn core are not built
yet; they are on the pending list with every row that misses.

### Small events

8 mV/fC is the slope of held peak against charge, and events below a few fC hold off that line. In the
linearity run a lone 0.8 fC event holds 11.8 mV at typical, 4.5 mV at slow_cold and 18.4 mV at fast_hot, where
the slope gives 6.6, 6.3 and 7.1 mV, and a 1.2 fC event holds only 0.7 mV at typical. The slow_cold point is
read from the record that the linearity post refuses. These errors stay within the INL row, which is taken in
% of full scale, but they matter for a spectrum at its low end.

### Reset timing in the channel

The peak-reset rows come from the shaper and peak hold driven at X, with each reset starting 1.8 us after the
large event. In the whole channel SHAPE is still above its rest when the reset is released, and PEAK takes that
offset along. In hand runs of the channel (a 160 fC event, a 0.5 us reset starting D after it, then 8 fC 0.2 us
after the release, on the circuits of this commit) PEAK after the release sits this far from the held baseline:

| Reset starts after the 160 fC event | typical | slow_cold | fast_hot |
|---|---|---|---|
| 1.0 us | 2.77 mV | 9.58 mV | 3.24 mV |
| 1.8 us | 2.19 mV | 3.34 mV | 0.72 mV |
| 3.0 us | 0.47 mV | 0.70 mV | 0.46 mV |

With the reset starting 3.0 us after a full-scale event the 1 mV of the reset row holds at every corner, and at
fast_hot it holds from 1.8 us. Only these three delays were run on these circuits. The drift after release
stays within 0.23 / 0.37 / 0.69 mV at typical / slow_cold / fast_hot. The 8 fC event holds within
0.6 / 6.0 / 4.7 mV of SHAPE's own top at each delay, but SHAPE's own rise for 8 fC
is smaller after a large event (61 to 63 mV at typical, against 67.7 mV from rest), so against 8 fC times the
slope the event reads up to 7.0 / 10.4 / 5.1 mV low. The rate rows reset 1.8 us after each train event, as
their names say.

### Power-up

The power-up figure is the time after the supply ramp until OUT, SHAPE and PEAK stay within 5 mV of their mean
over the last 5 % of a 150 us record. SHAPE is still moving at that point. In hand runs of the same deck to 300 us, SHAPE
is 7.0 / 25.4 / 2.6 mV below its 300 us value at 150 us, and 1.4 / 7.8 / 0.4 mV below it at 200 us, at
typical / slow_cold / fast_hot, and the power-up post reads 159.4 / 215.2 / 130.8 us on those records.
A threshold a few millivolts above the rest must therefore wait for SHAPE well past the power-up figure.

### Noise

The noise bench splits the ENC of 1183 e into 730 e from the core and 932 e after it, against the plan's
budget of about 650 e and 450 e. The core's share is led by the input pair, the Mf stack and its copies, and the
reference gate's MOS resistor (note on the core's noise). The largest contributions after the core are R1
(405 e), the follower pair (356 and 352 e), the two halves of Rdeg (250 e each), the X bias source (220 e) and
the output mirror (216 and 207 e).

### Quiescent current of each block

Generated by `python3 doc/block_currents.py build/signoff/orgion/spec/quiescent/typical` from the same run's
quiescent deck. The core's cascode bias also draws about 0.25 uA from the VREF pin (note on the core's noise), which this table does not include.

| Block | Supply current (tt, 3.3 V, 27 C) |
|---|---|
| bias | 0.80 uA |
| csa_core | 9.22 uA |
| shaper | 2.35 uA |
| peak_hold | 0.73 uA |
| discriminator | 0.20 uA |
| level_up (INJECT) | 0.00 uA |
| level_up (RESET) | 0.00 uA |
| level_down | 0.00 uA |
| sum of blocks | 13.30 uA |
| whole analog supply, with the 0.5 uA IBIAS that the fixture draws from VDD | 13.80 uA |

## Tools

The project needs ngspice 45 with OpenVAF-compiled kit models, Icarus Verilog (iverilog, vvp and ngspice's
ivlng bridge), Python 3 with NumPy and pytest, GNU make, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`,
the sign-off command installed on the design machines (`signoff help`). `signoff run` judges every row of the
specification over the corners and mismatch; its last line is its verdict, and only **SIGNOFF PASS** is
signed off. SIGNOFF OPEN means that everything that failed is on `signoff/pending`.

## Commands

| Command | What it does |
|---|---|
| `make` | the system bench at typical: sequencer, level shifters and the whole channel, four test injections with 100 nA of leakage |
| `make test` | the measurement tests (pytest), then `signoff run` on every configuration in `signoff/`, then the pending list |
| `make sim BENCH=linearity CORNER=slow_cold` | one bench at one corner |

CI runs `.ci/run`, which installs what it needs and calls `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one block a file, and the channel top |
| `benches/` | ngspice decks; `fixture.spice` holds the supplies, references, detector and converter load that the channel benches share |
| `rtl/` | sequencer and its cosimulation wrapper |
| `orgion/` | measurements (raw files, held peak, INL, ENC) called by the benches |
| `tests/` | measurement tests; `tests/cases/` writes their synthetic inputs, `tests/faults/` holds the planted faults |
| `signoff/` | sign-off configuration, the locked limits, and the pending list |
| `doc/` | design review table, results, and short notes on each design failure met |
