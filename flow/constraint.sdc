current_design sequencer

# CLOCK
# clk2x has a 10 us period on chip. The logic is timed at 20 ns, so that slack reads
# against a period that a synthesised netlist can miss.
set period 20.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# DRIVE AND LOAD
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {en clk}]
set_load 0.01 [get_ports {rst rdy}]

# PORTS
# en is asynchronous to clk. It reaches the registers only at their set and clear pins,
# and its rise is synchronised in sync, so no path from it is timed.
set_input_delay 0.0 -clock clk [get_ports en]
set_false_path -from [get_ports en]
set_output_delay -max [expr {0.2 * $period}] -clock clk [get_ports {rst rdy}]
set_output_delay -min 0.0 -clock clk [get_ports {rst rdy}]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
