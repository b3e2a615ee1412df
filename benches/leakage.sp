* leakage: standby current of every supply pin of the macro with a checkerboard stored, clocks stopped
.include spice/hc_core.sp
.include spice/hc_rowdec.sp
.include spice/hc_io.sp
.include spice/hc_sram.sp
.include build/sequencer/hc_sequencer_routed.sp
.include benches/leakage_stimulus.sp
.include benches/macro_drive.sp

* The cells and output latches are set by .ic, so the operating point starts
* from the written state and the transient lets every node settle before the
* current is taken.

.tran 10p 3n

.control
save time i(vdd_array) i(vdd_macro) i(vdd_sequencer) v(xsram.xcore.xcell_0_0_q) v(xsram.xcore.xcell_0_15_q)
+ v(xsram.xcore.xcell_15_0_q) v(xsram.xcore.xcell_15_15_q)
run
set wr_singlescale
set wr_vecnames
wrdata leakage.dat i(vdd_array) i(vdd_macro) i(vdd_sequencer) v(xsram.xcore.xcell_0_0_q) v(xsram.xcore.xcell_0_15_q)
+ v(xsram.xcore.xcell_15_0_q) v(xsram.xcore.xcell_15_15_q)
.endc
.end
