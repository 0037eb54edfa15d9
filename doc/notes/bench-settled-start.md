# Benches: settled start and the rest baseline

Every channel deck now keeps a 200 us transient operating point as the fallback of the DC one, and its post
checks the microsecond before the first event (boost at most 0.1 uA, SHAPE drift at most 0.1 mV/us). Three
things turned up on the first runs.

The leakage deck's second operating point at slow_cold, with 100 nA, fails every DC method, and the 30, 60 and
200 us transient fallbacks all stop with "timestep too small" on the supply node. Only the default 10 us one
finishes, and it leaves X at 0.68 V against a 1.0 V reference, because the X regulator is out of range with the
leakage's DC current in the shaper path. The deck keeps the long fallback, so that run fails plainly until the
leakage current is taken out of the shaper.

The self-test deck's transient operating point runs very slowly through the sequencer's bridges, so it is kept
to 20 us. At slow_cold it then converges, the post finds the channel at rest before the first injection, and
the count is right.

The peak-hold release kicks SHAPE by about 2 mV, and SHAPE takes about a microsecond to recover, which reads
as a drift of 1.4 mV/us when the release falls 1 us before the first event. The decks now release the hold
3 us before their first event. The kick itself is still there before every later event.

With heights taken against the rest baseline, PEAK before the second event of the gain and linearity decks is
2 to 3 mV from the rest baseline at typical, so those posts now fail. About half is SHAPE itself, still 1.2 to
1.4 mV low 3 to 5 us after a 20 fC event while the boost's last few microamps decay. The rest is the peak-hold
reset, which stops at its own pair's balance point rather than at the tracking loop's cut-off.

## The self-test record

At typical the self-test post found SHAPE drifting by 2.1 mV/us before the first injection, and by 2.06 mV/us
at slow_cold, so no count was taken. The channel itself was at rest. The sequencer raises the peak reset
one microsecond before each injection and releases it half a microsecond later, and the two edges kick SHAPE
by about +2 and -2 mV, with the recovery still under way when the injection comes. Both kicks lie inside the
microsecond that the check looked at.

The system deck now writes RESET into its record, and the post ends the settle window where the sequencer's
first peak reset rises. The channel then rests over that window, with SHAPE moving by 0.0002 mV/us at typical.
The kicks before every injection are still there, and SHAPE is about 1 mV short of its rest when the injection
comes, which a sequencer with a longer settle phase would avoid.

With the nodeset include and the circuits as they stand, the leakage deck's second operating point at
slow_cold converges by gmin stepping. X then rests at 1.0005 V and SHAPE at 1020 mV, and the record is
settled before its first event. That post still fails, like those of the gain, linearity and testpulse decks
at some corners, because PEAK before the second event is 1 to 4 mV from the rest baseline.
