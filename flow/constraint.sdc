# Wilrot controller constraints
current_design wilrot_ctrl

# 100 kHz clock
set period 10000.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]
set_clock_transition 0.5 [get_clocks clk]
# read again after the tree (post_cts.tcl): time the built tree, not an ideal clock
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# phases block pins
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [delete_from_list [all_inputs] [get_ports clk]]
set_load 0.01 [all_outputs]

# slow and fast corners, 5% derate
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# q: comparator latch, set at the CLK rise, read at the fall
set_input_delay -clock clk -max 1000.0 [get_ports q]
set_input_delay -clock clk -min 0.0 [get_ports q]

# trim inputs: static before release
set trim_pins [get_ports {trim_load trim_in*}]
set_input_delay -clock clk -max 1000.0 $trim_pins
set_input_delay -clock clk -min 0.0 $trim_pins

# outputs settled 50 ns after the rise (the phases latch opens past D1); the code 50 ns after the
# fall (TRM closes D1 after it)
set code_pins [get_ports {trim_out*}]
set_output_delay -clock clk -max [expr {$period - 50.0}] [delete_from_list [all_outputs] $code_pins]
set_output_delay -clock clk -min 0.0 [delete_from_list [all_outputs] $code_pins]
set_output_delay -clock clk -clock_fall -max [expr {$period - 50.0}] $code_pins
set_output_delay -clock clk -clock_fall -min 0.0 $code_pins

# rst_n: asynchronous assert, release through the synchroniser
set_input_delay -clock clk 0.0 [get_ports rst_n]
# rst_n is asynchronous: a bound on its arrival, no hold or removal check
set_max_delay 1000.0 -ignore_clock_latency -from [get_ports rst_n]
# rst_n is asynchronous: its release meets only the bound above
set_false_path -hold -from [get_ports rst_n]
