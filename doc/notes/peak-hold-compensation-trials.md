# Peak hold: compensation trials

The netlist is unchanged. None of the variants below met the phase margin row and the held-peak accuracy at the same time. We measured them with peak_loop and also with the loop broken at the OTA's feedback gates. The two methods agree within 2 degrees.

## Where the phase goes

At the crossover (8 to 18 MHz), the charger and the hold node behave almost ideally. The OTA loses 18 to 32 degrees beyond its integrator, mostly at the mirror diodes of the feedback path (PDB, NDG). Those poles are set by about 0.1 uA against the gate capacitance of the mirror and the drain capacitance of the 4 um input device.

## The lead delay limits the zero

Because the OTA regulates the charger side of Rlead, PEAK follows SHAPE delayed by Rlead times the hold and load capacitance. When SHAPE turns over, the charger stops and PEAK is left short by about half the square of that delay over the shaping time. With a 2 pF hold capacitor the delay is 50 ns, and the held peak fell 2% below SHAPE at 80 and 160 fC at typical. A 2.5x stronger charger limit did not help. That delay has to stay near 30 ns, so the zero must stay near 5 MHz. The margin then has to come from the OTA.

## Release offset

The 0.84 width ratio corrects for channel-length modulation only at the VDD and CG level it was tuned at. Cascoding only the CG pull-downs turned the offset into a steady -8 mV at every corner. The turnaround mirrors (xmpma, xmnma) still had about 2 V more drain voltage than their diodes. Both turnarounds and the pull-downs need cascodes. Their gate voltages are taken from a second diode stacked on each reference pin, so no current is added. With 4 um inputs and 1 um mirrors, the operating-point offset was then 0.7 to 3 mV and depended only on where CG settles, because the PMOS pull-ups are not cascoded. That version lost 3 degrees of margin.

## Results

| Variant | PM typ / slow_cold / fast_hot (deg) | Release offset typ / sc / fh (mV) | Held minus SHAPE at typical |
|---|---|---|---|
| present netlist | 39.6 / 41.7 / 34.9 | 0.4 / -4.0 / 4.9 | +13% at 0.8 fC, +2.2% at 8 fC, -0.4% at 160 fC |
| cascodes, 2 um inputs, short NMOS mirrors, 2 pF hold, pull-downs 0.47 um | 51.9 / 53.9 / 47.3 (0.46 um) | 0.2 / -2.1 / 2.7 | +3.3% at 8 fC, -1.9% at 80 fC, +2.8% at 160 fC |
| cascodes, 1 um inputs, every mirror L 0.5 um, Rchs 20 kOhm, 1 pF hold | 47.3 / 50.2 / 41.4 | 5.2 at typical | +11% at 0.8 fC, +5.3% at 8 fC, +0.4% at 80 fC, -0.1% at 160 fC |

The last variant is the nearest candidate. It still misses at fast_hot with 1 uA drawn, where the crossover (about 8 MHz) sits too close to the zero. It also has a positive release offset, because its short pull-up mirrors are not cascoded. Its pull-down width would still need trimming. Its narrower inputs lower the OTA's transconductance, so the charger turns on later for a small event, and the 8 fC event overshoots more.

## Next steps

We see two options. The first is more OTA current in the feedback-path mirrors only, which moves their poles without moving the crossover. The second is to cascode the diode side of each mirror, so that narrow inputs are not needed to push the poles out. The small-event overshoot comes from the OTA having to slew CG from near VDD to the charger threshold. It needs its own fix, whichever compensation is chosen.

## The 0.15 uA case

The sweep now also charges with 0.15 uA. There the charger's transconductance is only about 4 uS, the crossover falls to 4 to 5 MHz, below the lead zero, and the present netlist has its worst margin: 36.2, 39.7 and 30.3 deg at typical, slow_cold and fast_hot.

| Variant (all with the reset transconductor) | PM typ / slow_cold / fast_hot (deg) | Held at 160 fC against SHAPE, typ / fast_hot |
|---|---|---|
| present netlist | 36.2 / 39.7 / 30.3 | -0.4 % / +9.0 % |
| every mirror and turnaround cascoded, 1 um mirrors, 4 um inputs | 27.3 / 32.3 / 20.3 | not run |
| cascoded, 0.5 um mirrors, 2 um inputs, Rlead 20 kOhm | 34.0 / 37.0 / 28.3 | +2.8 % / +15.2 % |
| cascoded, 0.5 um mirrors, 2 um inputs, Rlead 30 kOhm | 46.6 / 49.8 / 39.5 | -3.0 % / -1.6 % |
| cascoded, 0.5 um mirrors, 1 um inputs, Rlead 40 kOhm | 52.1 / 51.8 / 48.3 | -6.4 % / -4.9 % |
| cascoded, 0.5 um mirrors, 1 um inputs, Rlead 20 kOhm, 4 um charger | 38.3 / 40.4 / 33.1 | not run |

Margins come from peak_loop, held peaks from a block bench with 0.8, 8, 80 and 160 fC events into the real shaper. The 40 kOhm variant meets the row, but its 60 ns lead delay leaves the held peak 4.1 to 7.3 % below SHAPE's maximum at 80 and 160 fC, so it was not kept. The overshoot at fast_hot, which the netlist before the reset change had as well (+118 mV at 160 fC), comes from the charger running at its limit on the rising edge, after which the OTA has to slew CG back up by about a volt. A clamp that keeps CG from going lower than the limit needs would shorten that recovery and is worth trying next, together with a lead zero that only acts at low charger current.

## Short mirrors with the acquiring reset

With the reset that ends on the tracking loop's cut-off (Peak hold: reset that ends on the tracking loop's cut-off), the OTA's offset drops out of the held height, so a variant that was rejected for its release offset could now be kept if the rest held. We shortened every OTA mirror from 1 um to 0.5 um and kept the widths, which moves the mirror poles up about fourfold. The stability deck with that netlist gave 49.8, 54.2 and 49.3 deg at typical, slow_cold and fast_hot, with the 0.15 uA case no longer the worst.

The peak_reset deck with the same netlist showed why it cannot be kept. The short pull-downs on CG carry far more current at high drain voltage, so CG ends well short of VDD after the acquisition and the charger leaks. PEAK drifts 2.8 to 4.3 mV over 2 us at every pull-down ratio we tried, and the 8 fC event after a reset holds far above SHAPE at fast_hot.

| Pull-down ratio | Drift typ / sc / fh (mV) | 8 fC held error typ / sc / fh (mV) |
|---|---|---|
| 0.82 | 2.95 / 2.92 / 4.27 | 12.7 / 5.2 / 21.6 |
| 0.72 | 2.94 / 2.87 / 4.29 | 6.8 / 5.9 / 18.3 |
| 0.64 | 2.95 / 2.82 / 4.34 | 1.6 / 14.4 / 16.2 |

These are scratch runs of the two decks with the variant netlist, no mismatch. The netlist keeps its 1 um mirrors, and the margin with the new reset is 35.9, 39.5 and 31.0 deg, again worst in the 0.15 uA case. Short mirrors would need cascoded pull-downs on CG to hold the drift, which the release-offset trials found costly in margin.
