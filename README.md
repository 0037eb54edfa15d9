# Orgion

Orgion is a charge-sensitive pulse-height channel, hard IP in IHP SG13G2 on sg13_hv devices, for a
battery-powered solid-state neutron detector. It takes 0.8 to 160 fC from a DC-coupled 2 pF diode and holds
8 mV/fC above its baseline for the chip's SAR converter, raises a hit for the microcontroller, and can test
itself with an on-chip injection. It runs from 3.0 to 3.6 V and -20 to 85 C.

The front end scales its own bias: an AC-coupled edge detector on the preamplifier output adds about 19 times
the quiescent tail current to the input pair on every rising edge, and the extra current decays over about
1 us. The preamplifier therefore idles at low current for noise and power, and still follows a 160 fC capture
event without slewing.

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

The figures below are from `signoff run signoff/orgion.toml` on the transistor schematics (no layout is drawn
yet), at the typical corner. `doc/results.md` holds every row of that run at all three corners, and every row
that misses stands on `signoff/pending` with its reason. This is a first cut: the channel works end to end at
typical, but most binding rows still miss.

| Row (limit) | Typical | Run | Status |
|---|---|---|---|
| Held-peak gain (7.6 to 8.4 mV/fC) | 7.89 mV/fC | gain, typical | met |
| Self-test count error with 100 nA of leakage (0) | 0 of 4 | system, typical | met at typical; missed at fast_hot, no result at slow_cold |
| INL, 0.8 to 160 fC (2 % FS) | 3.41 % FS | linearity, typical | missed |
| ENC, 2 pF, no leakage (1000 e) | 1164 e | noise, typical | missed |
| Gain change with 100 nA of leakage (2 %) | 409 % at 0.8 fC, 6 % at 20 fC, 0.2 % at 160 fC | leakage, typical | missed |
| 400 kHz train, held peak against a lone event (2 % FS) | 8.4 % FS | rate, typical | missed |
| 400 kHz train, baseline against a lone event (2 % FS) | 16.4 % FS | rate, typical | missed |
| Test injection against external charge (3 %) | 0.30 % | testpulse, typical | met at every corner |
| Gain spread, sigma over mean of 30 mismatch samples (0.0167) | 0.33 | gain, typical with mismatch | missed |
| Quiescent power (50 uW) | 46.3 uW | quiescent, typical | met |
| CSA phase margin at rest / boosted (45 deg) | 84.3 / 86.2 deg | stability, typical | met at every corner |
| Shaper loops, worst phase margin (45 deg) | 60.7 deg | stability, typical | met at every corner |
| Peak hold in tracking, phase margin (45 deg) | 39.6 deg | stability, typical | missed |
| Power-up to a settled channel (100 us) | 130.8 us | powerup, typical | missed; 118.9 us at fast_hot, and at slow_cold the channel never settles |
| Sequencer reset test, unknown outputs (0) | 0 | logic | met |
| Sequencer through the stock flow: violations, setup and hold slack | 0, 58.7 ns, 0.117 ns | flow | met |

The Verilog-A model and its agreement row, the logic bench around the model, and the drawn core are not built
yet; they are on the pending list with every row that misses.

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
