# ==============================================================================
# sar_ctrl.sdc    constraints of the SAR controller
# ==============================================================================

set period       100.0
set comp_arrival 10.0
set output_limit 5.0

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

# Every register takes the falling edge at 100 ns; the latch decides in the
# high half from 50 ns.
create_clock -name clk -period $period -waveform {50 100} [get_ports clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ------------------------------------------------------------------------------
# Drivers, loads and derates
# ------------------------------------------------------------------------------

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late  1.05 -cell_delay -net_delay

# ------------------------------------------------------------------------------
# Comparator
# ------------------------------------------------------------------------------

# comp is valid 10 ns after the rising edge and is held only until the latch
# resets at the falling edge, so its hold check counts from that edge.
set_input_delay -clock clk -max $comp_arrival [get_ports comp]
set_input_delay -clock clk -clock_fall -min 0.0 -add_delay [get_ports comp]

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------

# Each output is due 5 ns after the falling edge that launched it.
set_output_delay -clock clk -clock_fall -max [expr {$period - $output_limit}] [all_outputs]
set_output_delay -clock clk -clock_fall -min 0.0 -add_delay [all_outputs]

# ------------------------------------------------------------------------------
# Reset
# ------------------------------------------------------------------------------

# rst_n is asynchronous and held still through a conversion: its release
# keeps a bound on its spread across the registers, and no removal check.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
