# Worst setup and hold slack of the routed logic at one library corner, with a 5% derate.
read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIB)
read_sdc $::env(FLOW_SDC)
source $::env(PLATFORM_DIR)/setRC.tcl
if {[file exists $::env(FLOW_SPEF)]} {
    read_spef $::env(FLOW_SPEF)
} else {
    estimate_parasitics -global_routing
}
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set_propagated_clock [all_clocks]
# OpenSTA works in seconds here
puts "setup_slack = [expr {1e9 * [sta::worst_slack_cmd max]}]"
puts "hold_slack = [expr {1e9 * [sta::worst_slack_cmd min]}]"

# QUANTISER CODE TO DAC SELECT
# The co-simulation of the loop takes its logic delay from this path at slow.
set ends [find_timing_paths -from [get_ports {therm[*]}] -to [get_ports {sel[*]}] -path_delay max]
set points [get_property [lindex $ends 0] points]
puts "therm_to_sel = [expr {[get_property [lindex $points end] arrival] - [get_property [lindex $points 0] arrival]}]"

# CLOCK TO CHOP
# CHOP must flip at the start of PH1, well before PH2 rises at mid-period: its latest arrival
# after the rising clock edge, clock tree included.
set ends [find_timing_paths -to [get_ports chop] -path_delay max]
set points [get_property [lindex $ends 0] points]
puts "clk_to_chop = [get_property [lindex $points end] arrival]"
