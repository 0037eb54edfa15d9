# Power-up ramp stopped the simulator

The powerup bench stopped with "Timestep too small ... trouble with node vdd" about 8 us into the 10 us
supply ramp at typical and slow_cold.

Cause: the ramp carries the bias scaler's IN path (DET2I, FASTI, TIMER) through its switching points, where
its fast regenerative edges left ngspice unable to converge at reltol 1e-4. Wire caps on those nodes, a looser
abstol, trapezoidal integration, a larger supply resistance and a slower ramp were tried on a copy of the
typical run and all still stopped.

Fix: the powerup deck alone sets reltol to 1e-5, and then runs through at every corner. It reads 130.8 us at
typical and 118.9 us at fast_hot, both over the 100 us row. At slow_cold SHAPE never settles, because the
scaler free-runs after the ramp with a period of about 1.15 us, which stays open.
