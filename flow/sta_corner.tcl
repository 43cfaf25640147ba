# ===========================================================================
# sta_corner.tcl    Routed phase generator timed at one corner
# ===========================================================================

read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design fultap_phase
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SPEF)

# Slack and electrical limits
puts "setup_slack [format %.4f [worst_slack -max]]"
puts "hold_slack [format %.4f [worst_slack -min]]"

# OpenSTA's own count of fanout violators crashes this build, so the
# violators are listed between two marks and counted by the reader.
puts "electrical violators begin"
report_check_types -max_slew -max_capacitance -max_fanout -violators -digits 4
puts "electrical violators end"

# Clock to output, the shortest and the longest path to each output
set outputs [get_ports {trk[*] rel[*]}]
foreach delay {min max} {
    report_checks -path_delay $delay -to $outputs -group_path_count 100 -endpoint_path_count 1 -format full -digits 4
}
