# Common-mode kick of the boost on IN

With Cref matched to IN, the tail step moved IN and the reference gate together by 7.6 mV. The charge through CF was small, but IN then sat 7.6 mV away from X for the whole boost, so the Mpz copies drove about 16 fC into X (8 fC referred to IN) with no event at all. This is because X is held at VREF by the shaper and not at IN.

We added a 25 fF cap_cmim from BOOSTP to IN and an equal one to the reference gate. BOOSTP falls by about 0.7 V while the common source rises by about 0.2 V, so the two kicks roughly cancel. The held shift of IN is now 2.2 mV and the charge into X is 0.12 fC referred to IN. The cancellation is not exact at the end of the decay, where BOOSTP keeps creeping up to VDD after the tail current has gone, and IN then rises by a few millivolts over a microsecond or two.

The same runs showed OUT falling by 110 mV when the boost turned on, because the mirror load took up the 11 uA common-mode step of the branches late. Two PMOS sources on BOOSTP (MPB1, MPB2) now feed 70% of that step directly, and the glitch is down to 85 mV.
