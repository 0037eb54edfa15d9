# Benches: operating point of the shaper with its loads

With the peak hold and discriminator on SHAPE, the operating point of every transient failed gmin and source stepping. ngspice then fell back to its default 10 us pseudo-transient, which left GBUF far from its rest level, and the slow X regulator took tens of microseconds to settle. The 0.8 fC figures were wrong by several percent.

The benches that include the shaper run `optran 1 1 1 100n 60u 0` before the transient, which gives the pseudo-transient long enough to settle the regulator.
