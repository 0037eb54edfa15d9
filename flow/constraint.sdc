# 10 MHz sequencer clock, with a fifth of the period on either side of the block boundary
current_design sequencer

set clk_period 100.0
set io_delay [expr {$clk_period * 0.2}]

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]

set_input_delay $io_delay -clock clk [all_inputs -no_clocks]
set_output_delay $io_delay -clock clk [all_outputs]
set_input_transition 2.0 [all_inputs]
set_load 0.02 [all_outputs]

# Repair against the same 5 % derate that the routed result is judged by
set_timing_derate -early 0.95
set_timing_derate -late 1.05
