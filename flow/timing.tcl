# Worst setup and hold slack of the routed sequencer at one Liberty corner, with the 5 % derate
read_liberty $::env(LIBERTY)
read_verilog $::env(RESULTS_DIR)/6_final.v
link_design sequencer
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef

set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_checks -path_delay max -digits 3 > $::env(REPORTS_DIR)/timing_$::env(CORNER)_setup.rpt
report_checks -path_delay min -digits 3 > $::env(REPORTS_DIR)/timing_$::env(CORNER)_hold.rpt

set summary [open $::env(REPORTS_DIR)/timing_$::env(CORNER).txt w]
puts $summary "setup [worst_slack -max]"
puts $summary "hold [worst_slack -min]"
close $summary
