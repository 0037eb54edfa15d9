# Edge detector auto-zero offset and recovery

The first edge detector biased its gain stage through a long NMOS whose gate sat only 0.1 V above EDGE. Its resistance was so high that leakage dropped 90 mV across it, so DET1 rested 90 mV away from the trip point of MA and the threshold stage needed more than twice the designed swing. After OUT fell back from an event, EDGE stayed below its trip point and DET1 stayed high for more than 10 us.

The feedback gate is now set by a replica (MGR on a copy of MA), which puts the feedback device about 1/333 of the replica current at rest, a few hundred MOhm. A PMOS path biased the same way (MRP, MGP) returns EDGE once DET1 goes high. We also found that DET2 rose too slowly through the 20 fF of the first NOR gate, so the threshold stage now runs at 100 nA and drives a skewed NOR input.
