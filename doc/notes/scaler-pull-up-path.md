# Scaler blind to small events after a boost

In the linearity deck at typical, the 1.2 and 2 fC events 5 and 10 us after the 0.8 fC event got no boost.
In that record the 0.8 fC event held 21.1 mV, the unboosted 1.2 and 2 fC events held 7.3 and
14.0 mV, and the next boosted event came at 4 fC. No bench looked for a missing boost, so neither
scaler_false_boosts nor scaler_retrigger saw it.

MRF, the subthreshold feedback device of the auto-zeroed gain stage, conducts far more while DET1 is below
EDGE than above it. During an event EDGE is therefore pulled down quickly, and when OUT falls back EDGE sits
a few millivolts low with DET1 near 1 V. MRF then returns it at about 40 pA, which took over 10 us. DET1 has
to fall 40 mV below its rest level before DET2 rises, so events of 1 to 2 fC could not trip the stage
meanwhile. MRP was meant to pull EDGE back in a few hundred nanoseconds, but it never conducted. Its gate
VGP comes from a diode-connected PMOS whose source is TRIP, about 0.56 V, with its bulk at VDD. With 2.7 V of
back bias it could not pass its 25 nA, so VGP sat at VSS, and MRP, also with its bulk at VDD, stayed off.

## Trial: a working pull-up path

We put MGP in its own n-well on TRIP, and MRP and MRPI in their own n-wells on DET1 and DET1I, so that the
replica and the pull-up devices share their bias, and raised TRIP above EDGE's rest level so that MRP stays
off during an event.

| TRIP source | TRIP less EDGE | 0.8 fC from rest | 1.2 fC 5 us later | csa_quiet false boosts |
|---|---|---|---|---|
| 50 nA, MGB 1u/1u (as built) | -68 mV, VGP at VSS | boosted 0.3 us late | not boosted | 0 |
| 50 nA, MGB 0.3u/5u | -35 mV | not boosted | boosted | not run |
| 60 nA, MGB 0.3u/20u | about +5 mV | not boosted | boosted | 0 |
| 70 nA, MGB 0.3u/20u | +128 mV | boosted 0.35 us late | boosted | 0 |
| 100 nA, MGB 0.3u/20u | +238 mV | boosted | not boosted | not run |

These are scratch and block runs at typical without mismatch. With 70 nA every event of the linearity deck
was boosted at all three corners, scaler_retrigger read 0.93 % at typical, and the linearity deck read an
INL of 0.49, 0.37 and 1.20 % FS at typical, slow_cold and fast_hot. The full signoff run on that netlist
then showed what the blindness had been hiding. With the OUT path armed again within a few hundred
nanoseconds, it sees the offset step of the decaying boost on OUT (about 12 times the step on IN) as a new
event. csa_quiet counted false boosts in 6 of its 30 samples (up to 11), the boost decay row read 3.46 us at
slow_cold because the boost fired again during its own decay, and with 100 nA of leakage the channel
free-ran with a boost every 4.3 us.

We went back to the pull-up path as built. The OUT path's blindness after an event is what keeps it from
firing on the boost's own decay today, so the two have to be mended together, for example with a lockout
of the OUT path that ends once the boost has decayed, and a pull-up path that then re-arms it. Until then
an event of 1 to 3 fC within about 10 us of an earlier event gets no boost, and the pending list carries
it.
