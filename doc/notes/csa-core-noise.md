# Noise of the CSA core

The core's share of the ENC was 768 e at typical (noise bench, enc_core_e, netlist b27621e) against a
budget of about 650 e. We split it by device group from the onoise vectors of noise_spectrum.raw, weighted by
the boosted transfer as the noise post does. Only groups above 50 e are listed.

| Group | b27621e | f51ba90 |
|---|---|---|
| input pair M1A to M2D | 521 e | 506 e |
| feedback stack MF1 to MF4 | 265 e | 262 e |
| reference-gate resistor MRR1 to MRR8 (bias scaler) | 234 e | 235 e |
| pole-zero copies of MF (pole_zero) | 185 e | 183 e |
| mirror load MP1, MP2 | 272 e | 151 e |
| folding sinks, rppd | 187 e | 165 e |
| folding sinks, MOS | 114 e | 99 e |
| sink boost units MNB at their keep-alive current | 150 e | 145 e |
| branch boost units MPB | 76 e | 81 e |
| scaler fast path and the rest of the scaler | 35 e | 74 e |
| MF replica and MIF | 62 e | 61 e |
| tail MT and the IREFP diode MPR | 33 e | 81 e |
| core total | 768 e | 722 e |

Both columns come from the noise bench at typical, `signoff sim signoff/orgion.toml noise --corner typical`.
Every rppd and every MOS in csa_core has an onoise vector. The switches that are off at rest (MSW, MDUM,
MCH) and the decay resistors of the scaler (RD, RVI) show well under 0.01 e, which is what an off channel and
a node that does not reach IN should give. A lone rppd of the sink size gives 4kT/R within 0.3 % in a
scratch .noise deck.

## Folding sinks

A degenerated sink makes about 4kT/(R + 1/gm) of drain noise, so for a given current its noise falls with
the voltage it is allowed to drop. We compared shapes at 3 uA in a scratch deck of one sink copying a
diode replica of itself, reading the headroom as the drain voltage where the current is 1 % below its
value at 0.9 V.

| Sink at 3.0 uA, L 12u | rppd drop | Headroom | Noise as a conductance |
|---|---|---|---|
| 12u, no rppd | 0 | 0.38 V | 16.8 uS |
| 3u, no rppd (long and narrow) | 0 | 0.46 V | 9.5 uS |
| 12u, rppd | 0.27 V | 0.50 V | 7.0 uS |
| 36u, rppd | 0.36 V | 0.50 V | 7.0 uS |
| 6u, rppd | 0.27 V | 0.56 V | 6.2 uS |
| 12u, rppd | 0.36 V | 0.58 V | 5.8 uS |
| 3u, rppd | 0.18 V | 0.58 V | 6.3 uS |

At equal headroom the rppd does a little better than a narrower channel, and a long channel alone does
worse, so the sinks keep their degeneration and take the extra headroom in the rppd. They are
now 25 fingers of 1u/12u over 101 kOhm (0.32 V), copied from a two-finger reference over 12.5 times that
resistance.

The headroom came from the cascode bias. The old two-diode stack put FOLD one threshold above VSS, so it
moved from 0.62 V at fast_hot to 0.80 V at slow_cold while the sinks and the cascodes each need about the
same voltage at every corner. The sinks were left 0.16 V above their saturation voltage at fast_hot at
rest. In scratch runs of the csa_boost deck FOLD falls by a further 0.14 V at typical while the boost is
held, and by 0.21 V at fast_hot on an earlier cut of the new bias. VCN now comes from a copy of MC1
standing on VCNL, and VCNL sits about 0.23 V below VREF through an rppd that carries 0.25 uA. OUT rests at VREF, so the cascodes keep the same drain margin everywhere and FOLD
stays near 0.77 V.

| At rest, scratch op of the csa_boost deck | typical | slow_cold | fast_hot |
|---|---|---|---|
| FOLD1, b27621e | 0.716 V | 0.797 V | 0.620 V |
| FOLD1, f51ba90 | 0.769 V | 0.747 V | 0.791 V |
| MN1 Vds less Vdsat, b27621e | 0.255 V | 0.330 V | 0.159 V |
| MN1 Vds less Vdsat, f51ba90 | 0.254 V | 0.215 V | 0.285 V |
| MC1 Vds less Vdsat, b27621e | 0.175 V | 0.108 V | 0.251 V |
| MC1 Vds less Vdsat, f51ba90 | 0.127 V | 0.165 V | 0.086 V |

RVCX draws its 0.25 uA out of VREF, about the 0.2 uA that the MF replica returns there. The step below
VREF and the sink drop both scale with the rppd sheet, so slow_cold (res_wcs) is where the sinks have least
room under boost, and fast_hot (res_bcs) is where MC1 has least, 0.086 V at rest. A negative excursion of
OUT at rest, such as the injector's return, eats into that margin first.

## Tail and branch currents

The supply current of the amplifier is set by the sinks, because the tail and both branches all end in
them. Moving current from the branches into the tail therefore costs nothing. The tail is now 25 units
(6.26 uA) and each sink carries half of it, so each branch carries only the keep-alive share of the sink
boost units, 0.24 uA instead of 0.79 uA. The mirror load then makes less noise, and the pair more gm.

The lower mirror current costs some common-mode rejection at a few MHz, where the mirror's gate pole now
sits, and the tail, IREFP and scaler shares grew from 20 to 57 e, 26 to 58 e and 35 to 74 e. The onset
glitch on OUT in csa_boost grew from 12.6 to 18.1 mV at typical.

## Results

Runs on f51ba90 with `signoff sim signoff/orgion.toml BENCH --corner CORNER --samples 0`.

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| noise.enc_core_e | 722 e (768 before) | not run | not run |
| noise.enc_e | 1180 e (1208 before) | not run | not run |
| csa_boost.x_residual_fc | 0.099 fC (0.083 before) | 0.398 fC (0.440) | 0.991 fC (1.288) |
| csa_step.boost_decay_us | 0.93 us | 1.08 us | 0.80 us |
| csa_retrigger.retrigger_error_pct | 0.28 % | 1.63 % | 0.71 % |
| csa_quiet.false_boosts | 0 | not run | not run |
| csa_loop.csa_pm_deg | 76.1 deg | 77.5 deg | 74.2 deg |
| csa_loop.csa_boost_pm_deg | 81.3 deg | 81.9 deg | 80.4 deg |
| stability.csa_pm_deg, csa_boost_pm_deg | 83.2, 83.0 deg | not run | not run |
| gain.gain_mv_fc | 8.22 mV/fC (8.21 before) | not run | not run |
| csa_step.quiescent_ua (csa_core) | 9.22 uA (10.07 before) | 9.24 uA | 9.20 uA |
| quiescent.power_uw (channel) | 45.5 uW (48.35 in the last signoff run) | not run | not run |

The retrigger row read 3.58 % at slow_cold in the last signoff run. It has swung between 0.3 and 4.2 %
on small changes before (see the retrigger coincidence note), so we do not count it as mended. The gain
In hand runs of the gain deck at typical, the SHAPE, X, V1, PEAK and tail boost records lie on those of
b27621e to within the line width, and SHAPE is as flat before the first event.

## What is left

The core stays about 70 e above its budget. What remains is mostly outside the amplifier's own devices.
MF and its two pole-zero copies (262 and 183 e) are set by I_F, which the leakage budget holds near
0.2 uA. The reference-gate resistor in the bias scaler gives 235 e. Doubling its length would bring it
to about 165 e, but the reference gate would then settle twice as slowly, which the mirror gate charge note
found too slow at four times the length. The keep-alive on BOOSTN in the bias scaler puts 0.25 uA of
undegenerated current into the sink boost units of each side, and that alone gives 145 e. A quarter of it
would give about 75 e, but each branch now carries exactly that share, so the sinks would have to be
rescaled with it. Both changes together would bring the core to about 690 e. The pair itself is
at 506 e for 3.1 uA a side, and each further 10 % of tail current, with the sinks following, would take about 24 e off it for about
0.6 uA more supply.
