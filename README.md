# Orgion

Orgion is a charge-sensitive pulse-height channel, hard IP in IHP SG13G2 on sg13_hv devices, for a
battery-powered solid-state neutron detector. It takes 0.8 to 160 fC from a DC-coupled 2 pF diode and holds
8 mV/fC above its baseline for the chip's SAR converter, raises a hit for the microcontroller, and can test
itself with an on-chip injection. It runs from 3.0 to 3.6 V and -20 to 85 C.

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

## Results

The figures below are from one `signoff run signoff/orgion.toml` on the transistor schematics (no layout is
drawn yet) of the circuits and benches of this commit, at typical / slow_cold / fast_hot. `doc/results.md`
holds every row of that run, and every row that misses stands on `signoff/pending` with its reason.

The channel decks start from a full nodeset of the typical rest state, check that the boost is off and SHAPE
still before the first event, take every height against the rest baseline, and refuse a record where PEAK
before an event is more than 1 mV from it. Their events come 10 us apart, because each boost leaves SHAPE 1 to
2 mV low for about 5 us; the rate bench judges events 2.5 us apart. The peak-hold reset now stops below SHAPE
and lets the tracking loop acquire the baseline, so the held baseline and every held peak share one balance
point. The gain deck reads 8.21 mV/fC with a pedestal of -0.47 fC at typical, and the sequencer counts 4 of
4 injections at every corner.

| Row (limit) | Figure | Run | Status |
|---|---|---|---|
| Held-peak gain at typical (7.6 to 8.4 mV/fC) | 8.21 mV/fC | gain, typical | met |
| Hits counted less injections (0) | 0 / 0 / 0 | system, three corners | met |
| INL, 0.8 to 160 fC (2 % FS) | no value / no value / 1.66 % FS | linearity, three corners | not measured at typical and slow_cold |
| Test injection against external charge (3 %) | 0.02 / 0.33 / 0.03 % | testpulse, three corners | met |
| Gain change with 100 nA (2 %) | 0.17 % / no value / no value | leakage, three corners | not measured at slow_cold and fast_hot |
| Held height shift with 100 nA (0.5 % FS) | 6.67 % FS / no value / no value | leakage, three corners | missed |
| Boost residual, first 0.5 us of a forced boost (0.3 fC) | 0.08 / 0.44 / 1.29 fC | csa_boost, three corners | missed at slow_cold and fast_hot |
| Boost decay time (0.7 to 1.5 us) | 0.93 / 1.08 / 0.80 us | csa_step, three corners | met |
| Boosts with no event, 10 mismatch samples a corner (0) | 0 | csa_quiet, three corners | met |
| Retrigger on a late boost onset (2 %) | 0.33 / 3.58 / 0.59 % | csa_retrigger, three corners | missed at slow_cold |
| 400 kHz train, held peak against a lone event (2 % FS) | 1.02 / 0.77 / 4.13 % FS | rate, three corners | missed at fast_hot |
| 400 kHz train, baseline against a lone event (2 % FS) | 0.54 / 0.52 / 0.28 % FS | rate, three corners | met |
| Peak-hold reset, PEAK against the held baseline after 0.5 us (1 mV) | 0.45 / 0.32 / 0.48 mV | peak_reset, three corners | met |
| Peak-hold drift after release (1 mV) | 0.21 / 0.35 / 0.47 mV | peak_reset, three corners | met |
| 8 fC after full scale and a 0.5 us reset (8 mV) | 0.27 / 4.69 / 6.88 mV | peak_reset, three corners | met |
| Gain spread, sigma over mean (1.67 %) | 2 of 30 samples refused | gain, 30 typical samples | not measured |
| ENC, 2 pF, no leakage (1000 e) | 1208 e | noise, typical | missed |
| Quiescent power (50 uW) | 48.3 uW | quiescent, typical | met |
| CSA phase margin at rest / boosted (45 deg) | 89.3 / 80.8 deg at worst | stability, three corners | met |
| Shaper loops, worst phase margin (45 deg) | 59.9 deg | stability, three corners | met |
| Peak hold in tracking, phase margin (45 deg) | 35.9 / 39.5 / 31.0 deg | stability, three corners | missed |
| Power-up to a settled channel (100 us) | 129.5 / 137.8 / 116.7 us | powerup, three corners | missed |
| Sequencer reset test, unknown outputs (0) | 0 | logic | met |
| Sequencer through the stock flow: violations, setup and hold slack | 0, 58.7 ns, 0.117 ns | flow | met |

The ENC figure is now divided by the peak per electron of a pulse recorded with the boost held by HOLD, so no
boost onset flatters it; the quiescent power now counts the bias current once. The Verilog-A model and its
agreement row, the logic bench around the model, and the drawn core are not built yet; they are on the pending
list with every row that misses.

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
