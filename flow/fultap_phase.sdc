# ===========================================================================
# fultap_phase.sdc    Phase generator clock, window margins and derates
# ===========================================================================

# Window figures, ns and pF (ORFS reads clk_period for synthesis)
set clk_period   3.125
set duty_loss    [expr {0.05 * $clk_period}]
set gate_opening 0.08
set margin       0.10
set slew         {0.02 0.10}
set load         {0.008 0.020}

# Every phase bit has two bounds, counted from the clock edge that launches it
# at the clk port, which is also where the window gates see that edge. It must
# not change before margin (0.100 ns) after it, because that edge closes the
# bit's previous window. It must settle margin before the window of the next
# half opens, gate_opening after the opposite edge. At 45 % or 55 % duty that
# edge comes duty_loss early, so the latest settling time is
#   clk_period/2 - duty_loss + gate_opening - margin = 1.386 ns.
# The output delays count from the next launching edge, one period on:
#   max = clk_period - 1.386 = 1.739 ns,   min = -margin = -0.100 ns.
# trk is launched by the rising edge and rel by the falling one.
set latest       [expr {$clk_period / 2 - $duty_loss + $gate_opening - $margin}]
set output_max   [expr {$clk_period - $latest}]
set output_min   [expr {-$margin}]

# ---------------------------------------------------------------------------
# Clock
# ---------------------------------------------------------------------------

create_clock -name clk -period $clk_period [get_ports clk]

# The ring feeds the falling-edge release registers in half a period, which
# the duty cycle can shorten by duty_loss.
set_clock_uncertainty -setup -rise_from [get_clocks clk] -fall_to [get_clocks clk] $duty_loss

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

set_input_transition -min [lindex $slew 0] [all_inputs]
set_input_transition -max [lindex $slew 1] [all_inputs]
set_load -min [lindex $load 0] [all_outputs]
set_load -max [lindex $load 1] [all_outputs]

set_output_delay -clock clk -max $output_max [get_ports {trk[*]}]
set_output_delay -clock clk -min $output_min [get_ports {trk[*]}]
set_output_delay -clock clk -clock_fall -max $output_max [get_ports {rel[*]}]
set_output_delay -clock clk -clock_fall -min $output_min [get_ports {rel[*]}]

# DSEL and RSTN are asynchronous and enter two-stage synchronisers, so they
# keep a one-period bound and lose the hold check.
set asynchronous [get_ports {dsel[*] rstn}]
set_input_delay -clock clk 0 $asynchronous
set_max_delay -ignore_clock_latency $clk_period -from $asynchronous
set_false_path -hold -from $asynchronous

# ---------------------------------------------------------------------------
# Derates
# ---------------------------------------------------------------------------

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -late  1.05 -net_delay
