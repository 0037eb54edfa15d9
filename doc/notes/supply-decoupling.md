# Timestep too small on a large event

Benches with a 100 fC event late in the run, and the rate and powerup benches at slow_cold, stopped with
"Timestep too small ... trouble with node vdd".

Cause: the boost switches about 200 uA within a few nanoseconds, and the bench fed VDD through 1 Ohm with no
capacitance on the pin, which no board does.

Fix: the channel fixture puts 1 nF on VDD behind its 1 Ohm, as the supply pin's decoupling. With it, a copy of
the gain bench that fires its two events at 46 and 51 us instead of 6 and 11 us runs through and holds the
same 7.69 and 8.08 mV/fC as the bench without it at the early times.
