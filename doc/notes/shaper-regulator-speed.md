# Shaper: regulator loop pumping charge into V1

The first buffer regulator was a five-transistor OTA with a lead network, crossing over near 6 MHz. It rang against the X pole inside the shaping window: X undershot after each pulse, the buffer passed the borrowed charge to V1 early, and X then recovered only through its 0.4 uA bias. Because the buffer compresses large pulses logarithmically, small events were pumped more than large ones, and the gain ran from 6.7 to 9.1 mV/fC across the range.

We now let the regulator hold X at VREF only against leakage and offsets. Its tail is 20 nA and GBUF carries a 0.5 pF dominant pole, so it crosses over near 90 kHz with 87 degrees of margin. X then relaxes through the buffer alone, which has no memory, and the gain is flat within 1% from 0.8 to 160 fC. The price is that X rises by about 0.23 V during a 160 fC pulse, well above the 20 mV aim, which is acceptable only because the excursion lasts some 30 ns and returns without undershoot.
