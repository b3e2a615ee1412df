* wake: the macro wakes from sleep with its sequencer's flops in a write's wordline step, then reads
.include spice/hc_core.sp
.include spice/hc_rowdec.sp
.include spice/hc_io.sp
.include spice/hc_sram.sp
.include build/sequencer/hc_sequencer_routed.sp
.include build/sequencer/hc_sleepctl_routed.sp
.include benches/wake_stimulus.sp
.include benches/macro_drive.sp

* .ic acts only at time zero, so this run starts asleep, with the switched
* rails down and the routed flops' nodes set toward the state that would do
* harm if the clear let it act: a write of the far word in its wordline step.

* The trapezoidal method gave the same figures as gear at tt and ss (early
* controls within 0.3 mV, no bit wrong) in three quarters of the time.
.options method=trap
.tran 20p {stop_time} 0 200p

.control
save time v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(xsram.wl0) v(xsram.wl1) v(xsram.wl2) v(xsram.wl3) v(xsram.wl4) v(xsram.wl5) v(xsram.wl6) v(xsram.wl7)
+ v(xsram.wl8) v(xsram.wl9) v(xsram.wl10) v(xsram.wl11) v(xsram.wl12) v(xsram.wl13) v(xsram.wl14) v(xsram.wl15)
+ v(xsram.precharge_bi) v(xsram.write_eni) v(xsram.sense_eni) v(xsram.wl_eni)
+ v(xsram.precharge_b) v(xsram.wl_en) v(xsram.write_en) v(xsram.sense_en)
+ v(xsram.vvdd) v(xsram.vvdd_seq) v(xsram.clear_n) v(xsram.running) v(xsram.bl15) v(xsram.blb15)
run
set wr_singlescale
set wr_vecnames
wrdata wake.dat v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(xsram.wl0) v(xsram.wl1) v(xsram.wl2) v(xsram.wl3) v(xsram.wl4) v(xsram.wl5) v(xsram.wl6) v(xsram.wl7)
+ v(xsram.wl8) v(xsram.wl9) v(xsram.wl10) v(xsram.wl11) v(xsram.wl12) v(xsram.wl13) v(xsram.wl14) v(xsram.wl15)
+ v(xsram.precharge_bi) v(xsram.write_eni) v(xsram.sense_eni) v(xsram.wl_eni)
+ v(xsram.precharge_b) v(xsram.wl_en) v(xsram.write_en) v(xsram.sense_en)
+ v(xsram.vvdd) v(xsram.vvdd_seq) v(xsram.clear_n) v(xsram.running) v(xsram.bl15) v(xsram.blb15)
.endc
.end
