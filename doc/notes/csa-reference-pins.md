# CSA reference diodes left off the pins

The first netlist of the CSA terminated its bias currents in diodes on internal nodes named VBP and VBN, while the IREFP and IREFN ports went nowhere inside the block. The bench source then pulled IREFN to ground, every mirror was off, and the operating point failed into a transient start with IN at 0.22 V.

The diodes now sit on IREFP and IREFN themselves, and the bias scaler and test injector take their mirror gates from those two nets.
