# Held-peak gain sat at 6.9 mV/fC in the channel

The shaper alone, fed an ideal current of 2Q into X, held 8 mV/fC, but the whole channel held only 6.4 and
then, with the faster trigger in the bias scaler, 6.9 mV/fC at typical.

Cause: X is held by the shaper's current buffer, whose input conductance is only about 10 uS at the signal's
speed. X rises by 40 to 140 mV while the pulse current flows, so the Mpz copies carry less than twice the
Mf current and part of the charge reaches V1 too late for the peak. The CSA's finite rise adds a little more.

Fix: the output mirror of the shaper's V-to-I converter was changed from 7:8 to 1:1 and the SHAPE sink from
1.75 to 2 units, so the shaper alone now holds about 9.1 mV/fC and the channel 7.9 mV/fC at typical (gain
bench). A buffer that holds X with about 100 uS would remove the loss at its cause, and stays open.

## After the boosted pair was widened

With the input pair at four 30u/0.5u units a side and X following the pair's reference gate, the slope of held
peak against charge rose to 8.43 mV/fC at typical (gain deck, nominal), over the 8.4 mV/fC limit. R2 was
shortened by 5 % and C2 widened to keep the time constant, which brought the slope to 8.12 mV/fC on the same
deck. The output mirror is still 1:1, so the gain still rests partly on that ratio.
