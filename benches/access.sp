* access: far-cell reads in both polarities at 200 MHz, each after a read of the opposite data
.include spice/hc_core.sp
.include spice/hc_rowdec.sp
.include spice/hc_io.sp
.include spice/hc_sram.sp
.include build/sequencer/hc_sequencer_routed.sp
.include build/sequencer/hc_sleepctl_routed.sp
.include benches/access_stimulus.sp
.include benches/macro_drive.sp

.tran 50p {stop_time} 0 200p

.control
* every bit's data lines and the wordlines that the reads raise
save time v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(xsram.sense_eni) v(xsram.precharge_b) v(xsram.wl_en) v(xsram.write_en) v(xsram.sense_en)
+ v(xsram.vvdd) v(xsram.vvdd_seq) v(xsram.wl_eni) v(xsram.wl0) v(xsram.wl7) v(xsram.wl15)
+ v(xsram.bl15) v(xsram.blb15) v(xsram.xio.q7) v(xsram.xio.qb7)
+ v(xsram.xio.dl0) v(xsram.xio.dl1) v(xsram.xio.dl2) v(xsram.xio.dl3) v(xsram.xio.dl4) v(xsram.xio.dl5) v(xsram.xio.dl6) v(xsram.xio.dl7)
+ v(xsram.xio.dlb0) v(xsram.xio.dlb1) v(xsram.xio.dlb2) v(xsram.xio.dlb3) v(xsram.xio.dlb4) v(xsram.xio.dlb5) v(xsram.xio.dlb6) v(xsram.xio.dlb7)
run
set wr_singlescale
set wr_vecnames
wrdata access.dat v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(xsram.sense_eni) v(xsram.precharge_b) v(xsram.wl_en) v(xsram.write_en) v(xsram.sense_en)
+ v(xsram.vvdd) v(xsram.vvdd_seq) v(xsram.wl_eni) v(xsram.wl0) v(xsram.wl7) v(xsram.wl15)
+ v(xsram.bl15) v(xsram.blb15) v(xsram.xio.q7) v(xsram.xio.qb7)
+ v(xsram.xio.dl0) v(xsram.xio.dl1) v(xsram.xio.dl2) v(xsram.xio.dl3) v(xsram.xio.dl4) v(xsram.xio.dl5) v(xsram.xio.dl6) v(xsram.xio.dl7)
+ v(xsram.xio.dlb0) v(xsram.xio.dlb1) v(xsram.xio.dlb2) v(xsram.xio.dlb3) v(xsram.xio.dlb4) v(xsram.xio.dlb5) v(xsram.xio.dlb6) v(xsram.xio.dlb7)
.endc
.end
