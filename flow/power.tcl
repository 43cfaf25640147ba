# ===========================================================================
# power.tcl    Phase generator power estimate at 320 MHz
# ===========================================================================

read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design fultap_phase

create_clock -name ck -period 3.125 [get_ports clk]
set_input_transition 0.05 [all_inputs]
set_load 0.01 [all_outputs]

# DSEL and reset are static; registers toggle at the tool's default rate
set_power_activity -input -activity 0.0
report_power -digits 6
