# bb_ctrl constraints

# Clock
create_clock -name clk -period 20 [get_ports clk]

# Propagate the clock once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]
# en, below, sel0 and sel1 have no timing relation to clk. Their delay only bounds the wire to the flops that
# take them in.
set_input_delay 4 -clock clk [get_ports {en below sel0 sel1}]
# pump_clk is the gated clock itself, so it has no output delay.
set_output_delay 4 -clock clk [get_ports {pgood tap_sel[*] discharge}]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
