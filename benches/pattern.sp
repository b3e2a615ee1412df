* pattern: eight words written and read back through the whole macro, sequencer RTL co-simulated
.include spice/hc_core.sp
.include spice/hc_rowdec.sp
.include spice/hc_io.sp
.include spice/hc_sram.sp
.include benches/sequencer_cosim.sp
.include build/sequencer/hc_sleepctl_routed.sp
.model hc_sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer/hc_sequencer.vvp"] delay=1p
.include benches/pattern_stimulus.sp
.include benches/macro_drive.sp

* The trapezoidal method read back the same bits as gear at tt and ss, faster.
* This line comes after the configuration's method=gear and overrides it.
.options method=trap
.tran 50p {stop_time}

.control
save time v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(xsram.wl0) v(xsram.wl1) v(xsram.wl2) v(xsram.wl3) v(xsram.wl4) v(xsram.wl5) v(xsram.wl6) v(xsram.wl7)
+ v(xsram.wl8) v(xsram.wl9) v(xsram.wl10) v(xsram.wl11) v(xsram.wl12) v(xsram.wl13) v(xsram.wl14) v(xsram.wl15)
+ v(xsram.precharge_b) v(xsram.wl_en) v(xsram.write_en) v(xsram.sense_en)
run
set wr_singlescale
set wr_vecnames
wrdata pattern.dat v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(xsram.wl0) v(xsram.wl1) v(xsram.wl2) v(xsram.wl3) v(xsram.wl4) v(xsram.wl5) v(xsram.wl6) v(xsram.wl7)
+ v(xsram.wl8) v(xsram.wl9) v(xsram.wl10) v(xsram.wl11) v(xsram.wl12) v(xsram.wl13) v(xsram.wl14) v(xsram.wl15)
+ v(xsram.precharge_b) v(xsram.wl_en) v(xsram.write_en) v(xsram.sense_en)
.endc
.end
