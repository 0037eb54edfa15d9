# Shaper: V-to-I follower slewing and phase margin

With a 0.2 uA tail the follower OTA could not move FGATE by 0.45 V within the 20 ns rise of V1, and a single-ended Rdeg to VSS made the output mirror carry the whole V1 rest current. We raised the tail to 0.6 uA and kept the follower device small (2 um by 0.5 um), so that FGATE carries little capacitance.

That follower then crossed over at 42 MHz with 30 degrees of phase margin. A 19 fF cap_cmim on FGATE brings it to 17 MHz and 51 degrees while the 160 fC gain stays within 1% of the 80 fC gain.
