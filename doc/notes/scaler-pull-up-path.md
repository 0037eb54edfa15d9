# Scaler blind to small events after a boost

In the linearity deck at typical, the 1.2 and 2 fC events 5 and 10 us after the 0.8 fC event got no boost.
On main before this fix the 0.8 fC event held 21.1 mV, the unboosted 1.2 and 2 fC events held 7.3 and
14.0 mV, and the next boosted event came at 4 fC. No bench looked for a missing boost, so neither
scaler_false_boosts nor scaler_retrigger saw it.

MRF, the subthreshold feedback device of the auto-zeroed gain stage, conducts far more while DET1 is below
EDGE than above it. During an event EDGE is therefore pulled down quickly, and when OUT falls back EDGE sits
a few millivolts low with DET1 near 1 V. MRF then returns it at about 40 pA, which took over 10 us. DET1 has
to fall 40 mV below its rest level before DET2 rises, so events of 1 to 2 fC could not trip the stage
meanwhile. MRP was meant to pull EDGE back in a few hundred nanoseconds, but it never conducted. Its gate
VGP comes from a diode-connected PMOS whose source is TRIP, about 0.56 V, with its bulk at VDD. With 2.7 V of
back bias it could not pass its 25 nA, so VGP sat at VSS, and MRP, also with its bulk at VDD, stayed off.

Fix: MGP sits in its own n-well on TRIP, and MRP and MRPI in their own n-wells on DET1 and DET1I, so the
replica and the pull-up devices have the same bias. TRIP is raised to about 0.13 V above EDGE's rest level
(MGB 0.3u/20u on 70 nA), so MRP stays off during an event and only conducts once DET1 has risen well above
its rest level.

| TRIP source | TRIP less EDGE | 0.8 fC from rest | 1.2 fC 5 us later | csa_quiet false boosts |
|---|---|---|---|---|
| 50 nA, MGB 1u/1u (old) | -68 mV, VGP at VSS | boosted 0.3 us late | not boosted | 0 |
| 50 nA, MGB 0.3u/5u | -35 mV | not boosted | boosted | not run |
| 60 nA, MGB 0.3u/20u | about +5 mV | not boosted | boosted | 0 |
| 70 nA, MGB 0.3u/20u (kept) | +128 mV | boosted 0.35 us late | boosted | 0 |
| 100 nA, MGB 0.3u/20u | +238 mV | boosted | not boosted | not run |

These are runs at typical. In the kept version scaler_retrigger reads 0.93 % at typical (csa_retrigger),
against 2.93 % with 60 nA. TRIP moves steeply with the current because MGB runs in strong inversion, so its
margin over the corners is what the corner runs of the linearity deck show.

Small events are still boosted 0.2 to 0.35 us after they arrive. The boost onset then lands on the
pulse and adds about 6 mV to the held peak of a 0.8 to 2 fC event (0.8 fC holds 12.4 mV), which the
pending list carries.
