# Charge lost in Mpz while X moves

With the boost forced on, the channel read 6.9 mV/fC at 20 fC, against 7.8 mV/fC with an ideal 2Q current pulse into X on the same channel. X rises by 40 mV at 20 fC and by 136 mV at 100 fC and settles over 100 to 250 ns, because the shaper's buffer holds X with an input conductance near 10 uS. Mpz then sees a smaller drain-source voltage than Mf, so it carries less than twice the current of Mf, and that charge never reaches the shaper. The loss is about 1/(g Rpz), some 9% here.

We checked this by moving the sources of the Mpz copies to an ideal 1.0 V node and feeding their current into X: the gain rose from 6.84 to 7.55 mV/fC at 20 fC. Tracking the Mpz gate with X did not help. The fix belongs at X: the buffer's input conductance must be near 100 uS for a 1% loss. Scaling Cpz and Mpz to about 2.2 times Cf and Mf would also cancel it, but only for one value of that conductance.
