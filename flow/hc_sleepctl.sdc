# hc_sleepctl constraints, for the flow and for its timing reports

create_clock -name clk -period 5.0 -waveform {0 2.5} [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}
set_max_transition 0.08 -clock_path [all_clocks]
set_input_transition 0.05 [all_inputs]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# sleep and ce: the processor's synchronous inputs, 0.5 ns setup before CLK and zero hold after it
set sync_inputs [get_ports {sleep ce}]
set_input_delay -clock clk -max 4.5 $sync_inputs
set_input_delay -clock clk -min 0.0 $sync_inputs

# rst_n is asynchronous; its release is resolved by the two-flop synchroniser
set_false_path -from [get_ports rst_n]

# loads
# clear_n: the sequencer's 22 CLK flops' RESET_B (Liberty, about 1.8 fF each) and 40 um of wire
set_load 0.046 [get_ports clear_n]
# running: the sequencer's input gating and the four command-flop gates
set_load 0.020 [get_ports running]
# asleep: the header drivers, a sg13g2_buf_4 on each switched rail
set_load 0.008 [get_ports asleep]

# outputs
# running must settle in the sequencer before the next CLK rise, less its
# tree and setup: 1.0 ns is given
set_output_delay -clock clk -max 4.0 [get_ports {running clear_n asleep}]
set_output_delay -clock clk -min 0.0 [get_ports {running clear_n asleep}]
