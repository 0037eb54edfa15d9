# Shaper: X bias cannot be lowered

We tried 0.3 uA of X bias instead of 0.4 uA to lower V1's rest level and with it the output mirror's rest current. The buffer's input resistance at rest rose by a third, so the X pole slowed. The peaking time grew from 251 ns to 275 ns and the gain spread over 0.8 to 160 fC grew to 6%. The X bias stays at 0.4 uA, and the rest current is taken past the mirror diode by a separate source instead.
