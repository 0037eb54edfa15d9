# Peak hold: phase margin against acquisition speed

The charger drives a capacitive hold node, so the tracking loop has two integrators, at CG and at PEAK. We take the OTA feedback from the charger side of a 20 kOhm lead resistor, which adds a zero near 5 MHz. A capacitor on CG would lower the crossover, but the OTA can only slew CG with 0.2 to 0.3 uA; with 55 fF there the charger was still fully on at the peak of a 160 fC event and PEAK overshot by up to 0.15 V.

We removed that capacitor. A 30 kOhm source resistor in the charger keeps its transconductance within a factor of two between 1 and 17 uA, and the mirrors are short (0.5 um by 1 um), so their poles sit above the crossover. The margin is 35.9, 39.5 and 31.0 degrees at typical, slow_cold and fast_hot, worst in the 0.15 uA case, still short of the 45 degree aim (stability bench, run on the netlist with the acquiring reset).
