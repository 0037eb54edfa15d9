# Peak hold: complementary OTA could not turn the charger off

The first OTA tied the drains of a PMOS-input and an NMOS-input five-transistor stage to the charger gate CG. In hold CG must reach VDD, but the PMOS input device on CG turned on in reverse once CG passed its common source, which clamped CG near 2.7 V. The charger then stayed on, and PEAK sat at 1.8 V during reset.

Both pairs are now folded, so that only mirror outputs sit on CG. An input device with its drain on CG also loaded SHAPE through its Miller capacitance, which matters far more for a 0.8 fC event, where CG swings about 40 times further than SHAPE, and cut the small-event gain by 12%.
