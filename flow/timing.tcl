# lr_control final timing and power

set results $::env(FLOW_RESULTS)
set libraries $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib

# read slow and fast for timing, typical for the supply current
define_corners slow fast typical
read_liberty -corner slow $libraries/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $libraries/sg13g2_stdcell_fast_1p32V_m40C.lib
read_liberty -corner typical $libraries/sg13g2_stdcell_typ_1p20V_25C.lib

# load the final layout with its extracted parasitics
read_db $results/6_final.odb
read_sdc $::env(PROJECT_ROOT)/flow/lr_control.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# count what the constraints leave untimed
sta::redirect_string_begin
check_setup -verbose -unconstrained_endpoints -no_clock -multiple_clock -loops -generated_clocks
set untimed [string trim [sta::redirect_string_end]]
puts $untimed
puts "untimed_lines [expr {$untimed eq "" ? 0 : [llength [split $untimed "\n"]]}]"

# count timing paths from the DEM state to the reference selects
# The selects must follow the role register alone, so that DEM, which steps on the edge that ends phi2, cannot
# reach them on that edge. An empty register list would count every path, so the five registers are checked first.
set dem_registers [get_cells -quiet {dem_state[*]*}]
if {[llength $dem_registers] != 5} {
    puts "error: found [llength $dem_registers] DEM state registers, not 5"
    exit 1
}
set selects [get_ports {sel_da sel_db sel_ea sel_eb t4_a t4_b t5_a t5_b}]
set dem_paths [find_timing_paths -from $dem_registers -to $selects -group_path_count 1000 -endpoint_path_count 1000]
puts "dem_select_paths [llength $dem_paths]"

# print the worst slack in ns at each corner
foreach corner {slow fast} {
    set scene [sta::find_scene $corner]
    puts [format "setup_slack %s %.4f" $corner [expr {1e9 * [sta::worst_slack_scene $scene max]}]]
    puts [format "hold_slack %s %.4f" $corner [expr {1e9 * [sta::worst_slack_scene $scene min]}]]
}

# report the worst paths for the record
foreach corner {slow fast} {
    report_checks -scenes $corner -path_delay max -format full_clock_expanded -digits 4
    report_checks -scenes $corner -path_delay min -format full_clock_expanded -digits 4
}

# report the supply power at typical
puts "power typical"
report_power -scene typical -digits 6
