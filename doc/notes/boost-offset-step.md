# Boost offset step and common-mode kick

The first boost moved the pedestal of the 20-to-100 fC line by sigma 17 fC under mismatch. A static current
imbalance at the folding nodes is divided by the pair's gm, which rises about tenfold under boost, and the
undegenerated 69 uA sink boost devices differed by about 2 uA. We now write the pair as four 30u/0.5u units a
side (0.73 mS boosted), degenerate the main sinks, the sink boost units and the branch boost units with rppd
(about 0.2 V), and feed the branch boost from its own diode so the mirror carries little of the step.

On csa_boost at typical over 10 samples the charge into X in the first 0.5 us now spreads by sigma 0.63 fC
(0.51 at slow_cold, 0.88 at fast_hot). The gain deck at typical, 30 samples, gives a slope spread of 1.23 %
and a pedestal 3-sigma of 2.18 fC over the 26 samples whose operating point converged. The other four fell
back to a pseudo-transient and start unsettled.

The boost still kicks IN and the reference gate in common mode by 1.8 to 3.8 mV. X now follows the
reference gate, and Cref was trimmed so the kick stays common mode at typical, but cap_cmim moves against the
fixed 2 pF detector at the corners. Attempts on csa_boost, nominal x_residual_fc at typical, slow_cold and
fast_hot:

| Attempt | typical | slow_cold | fast_hot |
|---|---|---|---|
| X held at VREF, cancellation caps on BOOSTP removed | 0.66 | 0.15 | 1.94 fC |
| X follows the reference gate, Cref trimmed to 4 x 17.8 um cells | 0.00 | 0.35 | 1.24 fC |
| as above, plus 16 fF from BOOSTP to IN and to the reference gate | 0.19 | 0.19 | 0.44 fC |
| reference resistor 16 and 24 segments instead of 8 (before the trim, typical only) | 0.74, 0.69 | | |

The third is a cancellation and was not kept. The row stays missed at slow_cold and fast_hot.
