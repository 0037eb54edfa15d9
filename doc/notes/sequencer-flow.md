# Sequencer reset test and flow

We check the sequencer RTL in two ways that need no analog corner. Both run from the project root and print only their figures.

| bench | command | figures |
| --- | --- | --- |
| logic | `make -s logic-reset` | reset_unknowns |
| flow | `flow/run_flow.sh` (or `make -s logic-flow`) | violations, setup_slack_ns, hold_slack_ns |

## Reset test

The testbench (Icarus, `-g2012`) holds RST_N low for five clock cycles while START, PEAK_RESET_IN, INJECT_IN and HIT take 0, 1 or X at random every half cycle. The first trial is the power-up, with the clock itself unknown until the release. Fifteen more trials drop a reset into a running self-test at a random time. For 200 cycles after each release the four outputs are sampled after every edge, and each output seen unknown (X or Z) counts once per trial. Any count above zero fails. A compile or run error makes the target exit non-zero with no figure.

## Flow

`flow/run_flow.sh` runs the stock OpenROAD-flow-scripts flow for ihp-sg13g2 from synthesis (read_slang) to the final GDS in build/flow, with `flow/config.mk` and `flow/constraint.sdc`. The flow repairs at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners of sg13g2_stdcell. The script then counts detailed-routing violations (`drt::check_drc`) and antenna violations (`check_antennas`) on 6_final.odb, and runs OpenSTA on the routed netlist and its SPEF, one Liberty corner at a time, with `set_timing_derate -early 0.95 -late 1.05`. The figures are the worst over both corners. FLOW_CORES sets the flow's thread count (default `nproc`), and the run takes about 1.5 minutes on three cores.

| figure | value | worst path |
| --- | --- | --- |
| violations | 0 | |
| setup_slack_ns | 58.682 | slow corner |
| hold_slack_ns | 0.124 | fast corner, hit_meta to hit_sync |

The block holds 23 flip-flops and about 120 other cells in a 160 um square die with a 120 um core, which the power ring needs. Note that the clock uncertainty applies to setup only (see the note on hold buffers).
