* power: the macro with its routed sequencer at 200 MHz, alternating write and read
.include spice/hc_core.sp
.include spice/hc_rowdec.sp
.include spice/hc_io.sp
.include spice/hc_sram.sp
.include build/sequencer/hc_sequencer_routed.sp
.include build/sequencer/hc_sleepctl_routed.sp
.include benches/power_stimulus.sp
.include benches/macro_drive.sp

.tran 20p {stop_time} 0 200p

.control
save time v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ i(vdd_array) i(vdd_macro) i(vdd_sequencer) i(vclk_meter) i(vclk8_meter)
run
set wr_singlescale
set wr_vecnames
wrdata power.dat v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ i(vdd_array) i(vdd_macro) i(vdd_sequencer) i(vclk_meter) i(vclk8_meter)
.endc
.end
