# Discriminator: systematic offset of the second stage

The first gain stage mirrored only the DA side onto OG against a fixed 0.1 uA load, at four times the diode size so that it could pull OG down. It switched when DA carried a quarter of the tail, which is a 12 mV systematic offset against a threshold of a few millivolts.

Both sides are now mirrored onto OG, so the trip point stays at the pair balance. The offset is -2.4 mV at typical with 5.5 mV of hysteresis.
