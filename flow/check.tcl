# Routing and antenna violations of the finished sequencer, counted again on the final database
read_db $::env(RESULTS_DIR)/6_final.odb

drt::check_drc -output_file $::env(REPORTS_DIR)/final_drc.rpt
set report [open $::env(REPORTS_DIR)/final_drc.rpt]
set routing [regexp -all -line {^\s*violation type:} [read $report]]
close $report

set antenna [check_antennas -report_file $::env(REPORTS_DIR)/final_antenna.rpt]

set summary [open $::env(REPORTS_DIR)/violations.txt w]
puts $summary "routing $routing"
puts $summary "antenna $antenna"
close $summary
