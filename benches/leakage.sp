* leakage: standby current of every supply pin without and with sleep, checkerboard stored, then wake and read back
.include spice/hc_core.sp
.include spice/hc_rowdec.sp
.include spice/hc_io.sp
.include spice/hc_sram.sp
.include build/sequencer/hc_sequencer_routed.sp
.include build/sequencer/hc_sleepctl_routed.sp
.include benches/leakage_stimulus.sp
.include benches/macro_drive.sp

* The cells, output latches and the sequencer's flops are set by .ic, so the
* operating point starts from the written state. The first window, clocks
* stopped and awake, gives the standby current without sleep; sleep is taken
* at the next CLK rise, and the second window, with the switched rails down,
* gives the standby current of the row. A 50 ps print step gave the same
* figures as 20 ps at ff and ss. Steps of at most 100 ps: with 200 ps, gear
* stopped with "timestep too small" at ff, 27 C as the sequencer's rail came
* up through half the supply after the wake.

.tran 50p {stop_time} 0 100p

.control
save time v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ i(vdd_array) i(vdd_macro) i(vdd_sequencer)
+ v(xsram.vvdd) v(xsram.vvdd_seq) v(xsram.asleep) v(xsram.clear_n) v(xsram.running)
+ v(xsram.precharge_bi) v(xsram.wl_eni) v(xsram.sense_eni) v(xsram.wl0) v(xsram.wl15)
+ v(xsram.xio.dl7) v(xsram.xio.dlb7) v(xsram.bl15) v(xsram.blb15)
+ @n.xsram.xheader_periphery0.xmph.nsg13_hv_pmos[ids] @n.xsram.xheader_periphery1.xmph.nsg13_hv_pmos[ids]
+ @n.xsram.xheader_seq0.xmph.nsg13_hv_pmos[ids] @n.xsram.xheader_seq1.xmph.nsg13_hv_pmos[ids]
+ v(xsram.xcore.xcell_0_0_q) v(xsram.xcore.xcell_0_15_q) v(xsram.xcore.xcell_15_0_q) v(xsram.xcore.xcell_15_15_q)
run
let header_periphery = @n.xsram.xheader_periphery0.xmph.nsg13_hv_pmos[ids] + @n.xsram.xheader_periphery1.xmph.nsg13_hv_pmos[ids]
let header_sequencer = @n.xsram.xheader_seq0.xmph.nsg13_hv_pmos[ids] + @n.xsram.xheader_seq1.xmph.nsg13_hv_pmos[ids]
set wr_singlescale
set wr_vecnames
wrdata leakage.dat v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ i(vdd_array) i(vdd_macro) i(vdd_sequencer)
+ v(xsram.vvdd) v(xsram.vvdd_seq) v(xsram.asleep) v(xsram.clear_n) v(xsram.running)
+ v(xsram.precharge_bi) v(xsram.wl_eni) v(xsram.sense_eni) v(xsram.wl0) v(xsram.wl15)
+ v(xsram.xio.dl7) v(xsram.xio.dlb7) v(xsram.bl15) v(xsram.blb15)
+ header_periphery header_sequencer
+ v(xsram.xcore.xcell_0_0_q) v(xsram.xcore.xcell_0_15_q) v(xsram.xcore.xcell_15_0_q) v(xsram.xcore.xcell_15_15_q)
.endc
.end
