# Delay measures in the level shifter bench

The first level shifter bench measured delays with `.meas` lines in the netlist, which can use the
`vdd` and `vdd_logic` parameters, and scaled them to ns in .control. The netlist measures are not
visible as vectors there, and `param=` measures built on them were evaluated a second time at the end
of the run and printed as failed, so every delay figure came out empty. The delays are now measured
in .control, with the 50% thresholds taken from the supply vectors and passed in with `$&`.
