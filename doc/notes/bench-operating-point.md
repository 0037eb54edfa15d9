# Benches: operating point of the shaper with its loads

With the peak hold and discriminator on SHAPE, the operating point of every transient failed gmin and source stepping. ngspice then fell back to its default 10 us pseudo-transient, which left GBUF far from its rest level, and the slow X regulator took tens of microseconds to settle. The 0.8 fC figures were wrong by several percent.

The channel decks run `optran 1 1 1 100n 200u 0` before the transient (20 us in the system deck), which gives the pseudo-transient long enough to settle the regulator should the DC operating point fail.

## Mismatch samples with no operating point

Six of the 30 mismatch samples of the gain deck at typical (1, 4, 6, 11, 21 and 23) stopped before the
first time point. Every DC method failed, and then the transient operating point stopped with "Timestep too
small" on VDD.

Dynamic gmin stepping got down to about 1.4 nS in sample 1 and then could not go on, so the homotopy meets a
turning point there. Source stepping and the transient fallback then failed as well. A plain 200 us
transient from zero, run as a power-up, stops at 24 us, where the drift of IN and OUT during the settle fires
the scaler and its regenerative edges do not converge at reltol 1e-4, as in the powerup deck. A 10 us
fallback finishes, but leaves SHAPE 1.3 V off its rest and drifting by 5.6 mV/us, which the post rejects. We
also tried a 20 us supply ramp in the fallback, more gmin and source steps, a larger iteration limit, KLU, a
looser abstol and vntol, and a smaller rshunt. None of them helped. With pivrel=1e-2 the fallback finished in
sample 1, but not in sample 4.

What works is a full set of node voltages. The channel decks include benches/operating_point.spice, which
holds a `.nodeset` for each of the 153 nodes inside xdut at the typical DC operating point of the gain deck.
From there Newton converges at once in all six samples, and SHAPE then moves by at most 0.0011 mV/us before
the first event, with the boost at 0.15 nA. Samples 2, 3, 17 and 28, which converged before, still do.

The set has to be complete. Nodesets on the latching and slow nodes alone (the level shifters, the
discriminator, the scaler's one-shots and lockout, the shaper's reference filters and regulator, X, INREF and
MFG), and sets that leave out any one block, still failed in sample 1. With the reset held low, the set
taken with the peak hold in reset did not converge in sample 4, and its operating point came from the
transient fallback. Where the nodeset does not
fit, as at slow_cold or in the decks with the reset low or with leakage, ngspice goes on to gmin stepping as
before.

The include is generated with `python3 -m orgion.nodeset build/signoff/orgion.sim.gain/spec/gain/typical/run.log`
from a typical run of the gain deck, and needs regenerating whenever a circuit changes its rest levels. A run
that cannot settle still fails. The nodeset only sets Newton's starting point, and the posts still check the
microsecond before the first event.

With the include, every channel deck at typical, slow_cold and fast_hot reaches a DC operating point, either
at once or by gmin stepping, and none needs the transient fallback. Each record is settled before its first
event, with the boost at 2.2 nA or less and SHAPE moving by 0.001 mV/us or less.
