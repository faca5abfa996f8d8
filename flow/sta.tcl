# one corner a session, on the routed design
read_liberty $::env(NEPDAC_LIB)
read_db $::env(NEPDAC_ODB)

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(NEPDAC_RCX)
write_spef $::env(NEPDAC_SPEF)

# loads in the sdc are timed right only once the parasitics are read after them
set ::clock_tree_built 1
read_sdc $::env(NEPDAC_SDC)
read_spef $::env(NEPDAC_SPEF)

report_checks -path_delay max -group_path_count 5 -format end
report_checks -path_delay min -group_path_count 5 -format end
report_checks -path_delay max
report_checks -path_delay min
check_setup -verbose

puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"

# the latch clock's gate: clk_en against clk's rising edge at the gate pin
set gate_pin [get_pins latch_clock_gate/GATE]
report_checks -to $gate_pin -path_delay min_max
foreach {name delay} {gate_setup_slack_ns max gate_hold_slack_ns min} {
    set paths [find_timing_paths -to $gate_pin -path_delay $delay]
    if {[llength $paths] != 1} {
        error "[llength $paths] $delay paths to the latch clock's gate"
    }
    puts "$name = [format %.4f [get_property [lindex $paths 0] slack]]"
}

if {[info exists ::env(NEPDAC_ANTENNA_REPORT)]} {
    puts "antenna_violations = [check_antennas -report_file $::env(NEPDAC_ANTENNA_REPORT)]"
}
