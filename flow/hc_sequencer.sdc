# hc_sequencer constraints, for the flow and for its timing reports

# clocks
# CLK and clk8 come from one generator with their rising edges aligned at
# step 0, so both are defined from time 0 and timed as related clocks.
create_clock -name clk8 -period 0.625 -waveform {0 0.3125} [get_ports clk8]
create_clock -name clk -period 5.0 -waveform {0 2.5} [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}
set_max_transition 0.08 -clock_path [all_clocks]
set_input_transition 0.05 [all_inputs]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# clk_d
# CLK through sg13g2_dlygate4sd2_1 in hc_sram (Liberty, 50 ps input slew and
# 5 fF load): 0.1350 ns fast (fall), 0.3282 ns slow (rise). It is sampled by
# clk8, so the delay is given against clk8's source edge.
set_input_delay -clock clk8 -max 0.3282 [get_ports clk_d]
set_input_delay -clock clk8 -min 0.1350 [get_ports clk_d]

# synchronous inputs
# The datasheet's setup (0.5 ns before CLK) and zero hold after it
set sync_inputs [get_ports {ce we addr[*] din[*]}]
set_input_delay -clock clk -max 4.5 $sync_inputs
set_input_delay -clock clk -min 0.0 $sync_inputs

# sense_step is set before operation and held, and all four settings are
# used, so its paths are cut rather than held at one value.
set_false_path -from [get_ports {sense_step[*]}]

# clear_n and running come from hc_sleepctl on the kept supply, each from a
# flop clocked by CLK without a tree. clear_n clears the CLK flops
# asynchronously and is released just after a CLK rise while running is
# still low, so every flop loads 0 at that rise whichever way the release
# falls; its recovery and removal are not timed. running rises one CLK
# period later and lets the command flops load. Its setup is timed from the
# kept flop's clock-to-Q at slow. Its hold is not: it rises in a cycle
# whose ce must be low (commands start at the third CLK rise after reset
# or wake), and it falls together with clear_n, so taking it one rise
# early changes nothing. Into the controls it only ever changes while the
# command flops are cleared, so that path is not timed either.
set_false_path -from [get_ports clear_n]
set_input_delay -clock clk -max 0.42 [get_ports running]
set_false_path -hold -from [get_ports running]
set_false_path -from [get_ports running] -to [get_ports {precharge_b wl_en write_en sense_en}]

# loads
# hc_ctlbuf input, first stage 4.0/2.0 um at 0.13 um (ngspice, tt): 12.0 fF
set_load 0.0120 [get_ports {precharge_b wl_en write_en sense_en}]
# one hc_predec address input, inverter and two NAND gates (ngspice, tt): 6.5 fF
set_load 0.0065 [get_ports {addr_q[4] addr_q[3] addr_q[2] addr_q[1]}]
# hc_colsel input, one inverter 1.0/0.5 um (ngspice, tt): 3.0 fF
set_load 0.0030 [get_ports {addr_q[0]}]
# hc_writedrv din input, one inverter 0.8/1.5 um (ngspice, tt): 4.9 fF
set_load 0.0049 [get_ports {din_q[*]}]

# outputs
# Every control must reach its macro pin 0.95 ns after the clk8 edge of its
# step. Capture on the next clk8 edge (0.625 ns) with -0.325 ns gives that.
set controls [get_ports {precharge_b wl_en write_en sense_en}]
set_output_delay -clock clk8 -max -0.325 $controls
set_output_delay -clock clk8 -min 0.0 $controls

# The address and data must settle at the decoders and write drivers within
# the same 0.95 ns after CLK as the controls.
set registered [get_ports {addr_q[*] din_q[*]}]
set_output_delay -clock clk -max 4.05 $registered
set_output_delay -clock clk -min 0.0 $registered

# command flops
# They load at step 0, but each reaches a control only through a step decode
# that is closed at steps 7 and 0 and opens at step 1 (precharge_b,
# wl_en, write_en) or step 2 (sense_en), so those paths have until that step
# plus 0.95 ns, and their hold check stays at the step-0 edge (-end).
set command_flops [get_cells {read_at* write*}]
set_multicycle_path -setup -end 2 -from $command_flops -to [get_ports {precharge_b wl_en write_en}]
set_multicycle_path -hold -end 1 -from $command_flops -to [get_ports {precharge_b wl_en write_en}]
set_multicycle_path -setup -end 3 -from $command_flops -to [get_ports sense_en]
set_multicycle_path -hold -end 2 -from $command_flops -to [get_ports sense_en]
