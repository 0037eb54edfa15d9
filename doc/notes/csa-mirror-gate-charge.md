# SHAPE dip as the boost dies away

After every event SHAPE dipped by about 2.8 mV some 4 us later, just as the boost current fell below a few
microamps, and the next event's held baseline was taken on that dip. With a 20 fC event at typical
(transistor schematics, no reset after the event), the CSA's input offset IN less INREF rose to about
0.27 mV while the boost decayed and then returned to zero. The CSA copies that slow movement of IN into X as a
current of Cdet times dIN/dt, and V1 and SHAPE follow it.

The cause was the gate charge of the cascoded PMOS mirror load. In weak inversion its gate nodes MIRT and
MIR climb by about n Ut for every e-fold fall of the branch current, and only the diode side supplies that
charge. With 40u/1u devices the output side then ran about 27 nA short of the diode side, which the loop
could only correct with an offset on IN. A DC sweep of the boost level moved the offset by only 22 uV, so
the effect is dynamic.

Fix: the four mirror devices are now 20u/0.5u. W/L is unchanged, so OUT keeps its headroom, and the gate
area is a quarter. In the same record the dip at 10.3 us is gone. SHAPE still sits 1 to 2 mV low for about
5 us after each boost, because the boost kicks IN and INREF together and part of INREF's kick leaks through
its MOS resistor while the boost is on. That part returns as a slow drift of IN once the boost has ended.

## Trials on the reference gate

| Reference resistor | SHAPE 4 us after a 20 fC event | SHAPE 5 us after |
|---|---|---|
| 8 segments (kept) | -1.8 mV | -0.9 mV |
| 16 segments | -1.8 mV | -1.0 mV |
| 32 segments | -0.5 mV | -0.1 mV |

These were scratch runs of the gain deck's netlist at typical with the smaller mirror. The 16-segment run
also had the boost retrigger once during the event, which lengthens the boost and with it the leak. We kept
eight segments, because with 32 the reference gate settles with a time constant of about 30 us. In the
csa_quiet block bench IN then still drifted by 40 mV across the record after the 60 us transient operating
point, and the scaler fired 12 times on that drift. The power-up time would grow by the same amount. The
channel decks now space their events 10 us apart, where SHAPE is back within about 0.3 mV, and the rate
bench judges closer events.
