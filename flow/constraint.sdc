# Constraints of pll_ctrl

set clk_period 10.0
set fbclk_period 8.0

current_design pll_ctrl

# Clocks
create_clock -name clk -period $clk_period [get_ports clk]

# fbclk runs at 100 MHz in lock but faster while a mode above the target is counted, so time it at 125 MHz
create_clock -name fbclk -period $fbclk_period [get_ports fbclk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Register bus and outputs on clk
set bus_inputs [get_ports {addr[*] wdata[*] we re}]
set_input_delay -clock clk -max 2.0 $bus_inputs
set_input_delay -clock clk -min 0.1 $bus_inputs
set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Asynchronous inputs
# rst_n only reaches the reset synchroniser and the analog flags pass two-flop synchronisers, so
# their paths are bounded by a max delay and have no hold check.
set async_inputs [get_ports {rst_n phase_ok in_lo in_hi}]
set_input_delay -clock clk 0.0 $async_inputs
set_max_delay -ignore_clock_latency 5.0 -from $async_inputs
set_false_path -hold -from $async_inputs

# Clock domain crossings
# Every crossing is a two-flop synchroniser, a Gray-coded count or a count bus that is held while a
# synchronised toggle qualifies it. Half an fbclk period bounds the synchronisers' first stages, which
# keeps the Gray bits' skew well inside one fbclk cycle. Hold is not checked across the domains.
set_max_delay -ignore_clock_latency 4.0 -from [get_clocks clk] -to [get_clocks fbclk]
set_max_delay -ignore_clock_latency 4.0 -from [get_clocks fbclk] -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk] -to [get_clocks fbclk]
set_false_path -hold -from [get_clocks fbclk] -to [get_clocks clk]

# The edge counts and their adder settle after the last counted edge, and the result is taken at
# least two clk cycles after the done toggle, so one clk period bounds them.
set edge_counts [get_cells -regexp {counter_[ab]\.(rise|fall)_count.*}]
set results [get_cells -regexp {counter_[ab]\.count.*}]
set_max_delay -ignore_clock_latency $clk_period -from $edge_counts -to $results
