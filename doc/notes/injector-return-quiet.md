# Boost fired at the end of the injector return

Once the detector fired on 0.8 fC, the end of the injector's return ramp fired it too. During the return OUT sits about 18 mV low, and when the plate reaches VSTEP it comes back up within a few hundred ns, which looks like an event on EDGE.

The scaler now holds DET2 low from the fall of INJ until the injector's ramp has passed about VDD - 0.6 V, some 20 us later. The next rise of INJ ends the quiet time at once, so a test injection during it is still boosted. A detector event during the quiet time is not boosted.
