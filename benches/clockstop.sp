* clockstop: reads of row 15 after CLK held low with clk8 running, and after both clocks frozen in step 0 of a read
.include spice/hc_core.sp
.include spice/hc_rowdec.sp
.include spice/hc_io.sp
.include spice/hc_sram.sp
.include build/sequencer/hc_sequencer_routed.sp
.include build/sequencer/hc_sleepctl_routed.sp
.include benches/clockstop_stimulus.sp
.include benches/macro_drive.sp

* Steps of at most 1 ns. The clock edges set the step everywhere but in the
* frozen span, and at ff 200 ps, 500 ps and 1 ns gave the same figures, with
* every control edge within 0.01 ps.
.tran 50p {stop_time} 0 1n

.control
save time v(clk) v(clk8) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(xsram.precharge_b) v(xsram.wl_en) v(xsram.write_en) v(xsram.sense_en)
+ v(xsram.precharge_bi) v(xsram.wl_eni) v(xsram.write_eni) v(xsram.sense_eni)
+ v(xsram.wl0) v(xsram.wl7) v(xsram.wl8) v(xsram.wl15) v(xsram.xio.dl7) v(xsram.xio.dlb7)
+ v(xsram.bl0) v(xsram.bl1) v(xsram.bl2) v(xsram.bl3) v(xsram.bl4) v(xsram.bl5) v(xsram.bl6) v(xsram.bl7)
+ v(xsram.bl8) v(xsram.bl9) v(xsram.bl10) v(xsram.bl11) v(xsram.bl12) v(xsram.bl13) v(xsram.bl14) v(xsram.bl15)
+ v(xsram.blb0) v(xsram.blb1) v(xsram.blb2) v(xsram.blb3) v(xsram.blb4) v(xsram.blb5) v(xsram.blb6) v(xsram.blb7)
+ v(xsram.blb8) v(xsram.blb9) v(xsram.blb10) v(xsram.blb11) v(xsram.blb12) v(xsram.blb13) v(xsram.blb14) v(xsram.blb15)
run
set wr_singlescale
set wr_vecnames
wrdata clockstop.dat v(clk) v(clk8) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(xsram.precharge_b) v(xsram.wl_en) v(xsram.write_en) v(xsram.sense_en)
+ v(xsram.precharge_bi) v(xsram.wl_eni) v(xsram.write_eni) v(xsram.sense_eni)
+ v(xsram.wl0) v(xsram.wl7) v(xsram.wl8) v(xsram.wl15) v(xsram.xio.dl7) v(xsram.xio.dlb7)
+ v(xsram.bl0) v(xsram.bl1) v(xsram.bl2) v(xsram.bl3) v(xsram.bl4) v(xsram.bl5) v(xsram.bl6) v(xsram.bl7)
+ v(xsram.bl8) v(xsram.bl9) v(xsram.bl10) v(xsram.bl11) v(xsram.bl12) v(xsram.bl13) v(xsram.bl14) v(xsram.bl15)
+ v(xsram.blb0) v(xsram.blb1) v(xsram.blb2) v(xsram.blb3) v(xsram.blb4) v(xsram.blb5) v(xsram.blb6) v(xsram.blb7)
+ v(xsram.blb8) v(xsram.blb9) v(xsram.blb10) v(xsram.blb11) v(xsram.blb12) v(xsram.blb13) v(xsram.blb14) v(xsram.blb15)
.endc
.end
