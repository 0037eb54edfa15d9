# Bias, level shifters and the sequencer cosimulation

## Bias

IBIAS (0.5 uA into the pin) lands on a stacked pair of NMOS diodes. The lower one (`nb`) sets every
NMOS mirror gate, and the upper one puts the IBIAS pin near two Vgs (1.41 V at typical), which serves
directly as the gate of the NMOS cascodes. A 0.25 uA NMOS branch feeds a PMOS diode stack the same
way, and its two nodes bias the PMOS mirrors and their cascodes. Every mirror uses a 1 um by 10 um
finger of 50 nA, so the ratios are finger counts. The *_P pins are the drains of cascoded NMOS sinks,
and the *_N pins are the drains of cascoded PMOS sources. The block draws 0.8 uA from VDD (the PMOS
reference branch plus the four sourced outputs). Nothing in it is self-biased, so it starts with the
supply and IBIAS.

Note that the IBIAS source must allow about 1.4 V (typical) to 1.7 V (slow and cold) on the pin.

| Figure (bias_check) | typical | slow_cold | fast_hot |
|---|---|---|---|
| CSA_P, CSA_N (uA) | 0.2500, 0.2500 | 0.2500, 0.2500 | 0.2502, 0.2500 |
| SHP, PKH, DSC sinks and sources (uA) | 0.1000 | 0.1000 | 0.1001 |
| Supply current (uA) | 0.800 | 0.800 | 0.800 |
| Worst output change, VDD 3.0 to 3.6 V (%) | 0.026 | 0.012 | 0.067 |
| Settled within 1% after the start of a 10 us ramp (us) | 10.16 | 10.24 | 10.20 |

A ten-sample mismatch run at typical gave a sigma of about 2% on the 0.25 uA outputs and 2 to 3.5% on
the 0.1 uA outputs. Larger mirror fingers would bring that down if a block needs it.

## Level shifters

level_up inverts A on VDDL with thin-oxide devices and drives a cross-coupled latch on VDD whose
thick-oxide pull-downs see only VDDL on their gates. The pull-downs are wide and the PMOS loads long
and narrow, so the latch still flips with 1.08 V of gate drive at slow_cold with VDD at 3.6 V. A VDD
inverter buffers the output. level_down is a thick-oxide inverter supplied from VDDL, whose gates take
the full VDD swing, followed by a thin-oxide inverter. With A at VDD the PMOS gate stands above its
source, so neither shifter draws static current beyond leakage.

| Figure (levels_check) | typical | slow_cold | fast_hot |
|---|---|---|---|
| level_up delay, rise and fall (ns) | 1.07, 1.22 | 1.46, 1.69 | 0.84, 1.01 |
| level_down delay, rise and fall (ns) | -0.09, 1.23 | 0.05, 1.64 | -0.19, 1.07 |
| level_up static current (nA) | 0.05 | 0.003 | 4.3 |
| level_down static current (nA) | 0.06 | 0.003 | 4.4 |

The level_down rise delay is measured from 50% of the VDD swing, and the first inverter switches well
below that, so the figure can be negative.

## Sequencer cosimulation

The sequencer runs in ngspice through d_cosim with Icarus. `make -f mk/logic.mk logic-cosim` (or the
same target from an including Makefile) compiles rtl/sequencer_cosim.sv and rtl/sequencer.sv into
build/logic/sequencer_cosim.vvp, which the deck names through `$ROOT`. The wrapper has one input and
one output vector, and d_cosim maps the first node of each list to the vector's most significant bit.
It also exposes the sequencer's hit count for the bench.

The bench drives CLK, RST_N and START through 1 kOhm with 2 ns edges, passes PEAK_RESET and INJECT
through transistor level_up instances, and returns HIT through level_down. A CR edge detector on the
shifted INJECT with two VDD inverters stands in for the discriminator and gives one HIT pulse of about
350 ns per injection. With the default phase lengths the four injections take about 49 us. At all
three corners the bench fired 4, saw 4 hits, and the sequencer counted 4, so count_error was 0 with
DONE and PASS high. With the stand-in's coupling capacitor cut to 1 fF (a trial run, not kept) it
counted 0, printed count_error = 4 and left PASS low.
