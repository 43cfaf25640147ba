# ===========================================================================
# power.tcl    Routed phase generator power at the power deck's activity
# ===========================================================================

read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design fultap_phase
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SPEF)

# dict of name {activity duty} from the simulation of the RTL
source $::env(ACTIVITY)

proc activity_of {name} {
    global activity
    if {![dict exists $activity $name]} {
        error "$name has no activity from the simulation"
    }
    return [dict get $activity $name]
}

# Inputs other than the clock
foreach port [all_inputs -no_clocks] {
    lassign [activity_of [get_full_name $port]] toggles duty
    set_power_activity -input_ports $port -activity $toggles -duty $duty
}

# Register outputs, named after the RTL signal with a suffix of the mapper's
foreach cell [all_registers -cells] {
    set name [regsub {\$_.*$} [get_full_name $cell] ""]
    set output [get_pins -quiet "[get_full_name $cell]/Q"]
    if {[llength $output] != 1} {
        error "register [get_full_name $cell] has no output Q"
    }
    lassign [activity_of $name] toggles duty
    set_power_activity -pins $output -activity $toggles -duty $duty
}

report_power -digits 6
