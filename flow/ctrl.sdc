# ctrl at the wide range's 512 kHz, the faster of its two clocks
set period 1953.125

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]
if { [info exists ::clock_tree_built] && $::clock_tree_built } {
    set_propagated_clock [get_clocks clk]
} else {
    set_clock_transition 0.15 [get_clocks clk]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_transition 1.5 [current_design]

# en and range_in are asynchronous and pass two-flop synchronisers. When en releases the clear, only the
# first stages can change, because the other registers load their reset values until en_sync rises, so both
# ports are false paths, with the recovery and removal checks of the clear.
set_false_path -from [get_ports {en range_in}]

# outputs feed the bias, clock generator and switches through kit-cell buffers
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
