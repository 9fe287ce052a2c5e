# Routed timing at one corner

# Load the routed block with this corner's Liberty only
read_db $::env(TIMING_ODB)
foreach library $::env(TIMING_LIBERTY) {
  read_liberty $library
}
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

# Read the flow's parasitics after the constraints, so that the port loads are timed with them
read_spef $::env(TIMING_SPEF)
report_parasitic_annotation

# Derate cell and net delays for on-chip variation
set derate [expr {$::env(TIMING_DERATE_PCT) / 100.0}]
set_timing_derate -early -cell_delay -net_delay [expr {1.0 - $derate}]
set_timing_derate -late -cell_delay -net_delay [expr {1.0 + $derate}]
write_sdc $::env(TIMING_WRITTEN_SDC)

# Report worst slacks and their paths
check_setup -verbose
puts "== setup"
report_worst_slack -max -digits 4
puts "== hold"
report_worst_slack -min -digits 4
puts "== paths"
report_checks -path_delay max -digits 4 -format full_clock_expanded
report_checks -path_delay min -digits 4 -format full_clock_expanded
