# reference clock, 50 MHz
create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
} else {
  set_clock_transition 0.15 [get_clocks clk]
}

# port groups
set levels [get_ports {late wide vint_hi vint_lo fbq bias_ready}]
set interface [get_ports {addr[*] wdata[*] write}]
set reset [get_ports rst_n]

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# register interface and the controls of the core, driven and read on the reference clock
set_input_delay -clock clk -max 4.0 $interface
set_input_delay -clock clk -min 0.5 $interface
set_output_delay -clock clk -max 4.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# rst_n clears every register asynchronously and passes no synchroniser, so it must be released
# on the reference clock like the register interface; the flip-flops' recovery and removal checks time it
set_input_delay -clock clk -max 4.0 $reset
set_input_delay -clock clk -min 0.5 $reset

# Asynchronous levels from the analog core, each caught by the first flop of a two-flop
# synchroniser. The zero input delay only gives the ports a start point. The max delay replaces
# the clock's setup requirement and bounds the wire to that flop alone, and no hold check applies.
set_input_delay -clock clk 0.0 $levels
set_max_delay 5.0 -ignore_clock_latency -from $levels
set_false_path -hold -from $levels

# 5% derate on cells and nets
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05
