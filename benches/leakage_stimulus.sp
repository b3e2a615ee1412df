* leakage stimulus: written by benches/stimulus.py, do not edit

.param sense_step=2
.param stop_time=7.500000e-08
.param core_loads=0

* clocks: stopped, one idle cycle that takes sleep, stopped through sleep, then CLK
* from the wake and clk8 from four steps before the first read
vclk_source clk_source 0 pwl(
+ 0 {0*vdd}
+ {4.960000e-09} {0*vdd}
+ {4.960000e-09+8.000e-11} {1*vdd}
+ {7.460000e-09} {1*vdd}
+ {7.460000e-09+8.000e-11} {0*vdd}
+ {4.996000e-08} {0*vdd}
+ {4.996000e-08+8.000e-11} {1*vdd}
+ {5.246000e-08} {1*vdd}
+ {5.246000e-08+8.000e-11} {0*vdd}
+ {5.496000e-08} {0*vdd}
+ {5.496000e-08+8.000e-11} {1*vdd}
+ {5.746000e-08} {1*vdd}
+ {5.746000e-08+8.000e-11} {0*vdd}
+ {5.996000e-08} {0*vdd}
+ {5.996000e-08+8.000e-11} {1*vdd}
+ {6.246000e-08} {1*vdd}
+ {6.246000e-08+8.000e-11} {0*vdd}
+ {6.496000e-08} {0*vdd}
+ {6.496000e-08+8.000e-11} {1*vdd}
+ {6.746000e-08} {1*vdd}
+ {6.746000e-08+8.000e-11} {0*vdd}
+ {6.996000e-08} {0*vdd}
+ {6.996000e-08+8.000e-11} {1*vdd}
+ {7.246000e-08} {1*vdd}
+ {7.246000e-08+8.000e-11} {0*vdd})
vclk8_source clk8_source 0 pwl(
+ 0 {0*vdd}
+ {3.710000e-09} {0*vdd}
+ {3.710000e-09+8.000e-11} {1*vdd}
+ {4.022500e-09} {1*vdd}
+ {4.022500e-09+8.000e-11} {0*vdd}
+ {4.335000e-09} {0*vdd}
+ {4.335000e-09+8.000e-11} {1*vdd}
+ {4.647500e-09} {1*vdd}
+ {4.647500e-09+8.000e-11} {0*vdd}
+ {4.960000e-09} {0*vdd}
+ {4.960000e-09+8.000e-11} {1*vdd}
+ {5.272500e-09} {1*vdd}
+ {5.272500e-09+8.000e-11} {0*vdd}
+ {5.585000e-09} {0*vdd}
+ {5.585000e-09+8.000e-11} {1*vdd}
+ {5.897500e-09} {1*vdd}
+ {5.897500e-09+8.000e-11} {0*vdd}
+ {6.210000e-09} {0*vdd}
+ {6.210000e-09+8.000e-11} {1*vdd}
+ {6.522500e-09} {1*vdd}
+ {6.522500e-09+8.000e-11} {0*vdd}
+ {6.835000e-09} {0*vdd}
+ {6.835000e-09+8.000e-11} {1*vdd}
+ {7.147500e-09} {1*vdd}
+ {7.147500e-09+8.000e-11} {0*vdd}
+ {7.460000e-09} {0*vdd}
+ {7.460000e-09+8.000e-11} {1*vdd}
+ {7.772500e-09} {1*vdd}
+ {7.772500e-09+8.000e-11} {0*vdd}
+ {8.085000e-09} {0*vdd}
+ {8.085000e-09+8.000e-11} {1*vdd}
+ {8.397500e-09} {1*vdd}
+ {8.397500e-09+8.000e-11} {0*vdd}
+ {8.710000e-09} {0*vdd}
+ {8.710000e-09+8.000e-11} {1*vdd}
+ {9.022500e-09} {1*vdd}
+ {9.022500e-09+8.000e-11} {0*vdd}
+ {9.335000e-09} {0*vdd}
+ {9.335000e-09+8.000e-11} {1*vdd}
+ {9.647500e-09} {1*vdd}
+ {9.647500e-09+8.000e-11} {0*vdd}
+ {6.246000e-08} {0*vdd}
+ {6.246000e-08+8.000e-11} {1*vdd}
+ {6.277250e-08} {1*vdd}
+ {6.277250e-08+8.000e-11} {0*vdd}
+ {6.308500e-08} {0*vdd}
+ {6.308500e-08+8.000e-11} {1*vdd}
+ {6.339750e-08} {1*vdd}
+ {6.339750e-08+8.000e-11} {0*vdd}
+ {6.371000e-08} {0*vdd}
+ {6.371000e-08+8.000e-11} {1*vdd}
+ {6.402250e-08} {1*vdd}
+ {6.402250e-08+8.000e-11} {0*vdd}
+ {6.433500e-08} {0*vdd}
+ {6.433500e-08+8.000e-11} {1*vdd}
+ {6.464750e-08} {1*vdd}
+ {6.464750e-08+8.000e-11} {0*vdd}
+ {6.496000e-08} {0*vdd}
+ {6.496000e-08+8.000e-11} {1*vdd}
+ {6.527250e-08} {1*vdd}
+ {6.527250e-08+8.000e-11} {0*vdd}
+ {6.558500e-08} {0*vdd}
+ {6.558500e-08+8.000e-11} {1*vdd}
+ {6.589750e-08} {1*vdd}
+ {6.589750e-08+8.000e-11} {0*vdd}
+ {6.621000e-08} {0*vdd}
+ {6.621000e-08+8.000e-11} {1*vdd}
+ {6.652250e-08} {1*vdd}
+ {6.652250e-08+8.000e-11} {0*vdd}
+ {6.683500e-08} {0*vdd}
+ {6.683500e-08+8.000e-11} {1*vdd}
+ {6.714750e-08} {1*vdd}
+ {6.714750e-08+8.000e-11} {0*vdd}
+ {6.746000e-08} {0*vdd}
+ {6.746000e-08+8.000e-11} {1*vdd}
+ {6.777250e-08} {1*vdd}
+ {6.777250e-08+8.000e-11} {0*vdd}
+ {6.808500e-08} {0*vdd}
+ {6.808500e-08+8.000e-11} {1*vdd}
+ {6.839750e-08} {1*vdd}
+ {6.839750e-08+8.000e-11} {0*vdd}
+ {6.871000e-08} {0*vdd}
+ {6.871000e-08+8.000e-11} {1*vdd}
+ {6.902250e-08} {1*vdd}
+ {6.902250e-08+8.000e-11} {0*vdd}
+ {6.933500e-08} {0*vdd}
+ {6.933500e-08+8.000e-11} {1*vdd}
+ {6.964750e-08} {1*vdd}
+ {6.964750e-08+8.000e-11} {0*vdd}
+ {6.996000e-08} {0*vdd}
+ {6.996000e-08+8.000e-11} {1*vdd}
+ {7.027250e-08} {1*vdd}
+ {7.027250e-08+8.000e-11} {0*vdd}
+ {7.058500e-08} {0*vdd}
+ {7.058500e-08+8.000e-11} {1*vdd}
+ {7.089750e-08} {1*vdd}
+ {7.089750e-08+8.000e-11} {0*vdd}
+ {7.121000e-08} {0*vdd}
+ {7.121000e-08+8.000e-11} {1*vdd}
+ {7.152250e-08} {1*vdd}
+ {7.152250e-08+8.000e-11} {0*vdd}
+ {7.183500e-08} {0*vdd}
+ {7.183500e-08+8.000e-11} {1*vdd}
+ {7.214750e-08} {1*vdd}
+ {7.214750e-08+8.000e-11} {0*vdd}
+ {7.246000e-08} {0*vdd}
+ {7.246000e-08+8.000e-11} {1*vdd}
+ {7.277250e-08} {1*vdd}
+ {7.277250e-08+8.000e-11} {0*vdd}
+ {7.308500e-08} {0*vdd}
+ {7.308500e-08+8.000e-11} {1*vdd}
+ {7.339750e-08} {1*vdd}
+ {7.339750e-08+8.000e-11} {0*vdd}
+ {7.371000e-08} {0*vdd}
+ {7.371000e-08+8.000e-11} {1*vdd}
+ {7.402250e-08} {1*vdd}
+ {7.402250e-08+8.000e-11} {0*vdd}
+ {7.433500e-08} {0*vdd}
+ {7.433500e-08+8.000e-11} {1*vdd}
+ {7.464750e-08} {1*vdd}
+ {7.464750e-08+8.000e-11} {0*vdd}
+ {7.496000e-08} {0*vdd}
+ {7.496000e-08+8.000e-11} {1*vdd}
+ {7.527250e-08} {1*vdd}
+ {7.527250e-08+8.000e-11} {0*vdd})
xbuf_clk8 clk8_drive clk8_source vddb 0 sg13g2_buf_8
vclk8_meter clk8_drive clk8 0

* reset not asserted, the sequencer's flops start by .ic
vrst_n_source rst_n_source 0 {vdd}

* sleep, taken at the idle cycle's CLK rise and dropped before the wake
vsleep_source sleep_source 0 pwl(
+ 0 {1*vdd}
+ {4.596000e-08} {1*vdd}
+ {4.596000e-08+8.000e-11} {0*vdd})

* two reads from the third CLK rise after the wake, zero hold after CLK
vce_source ce_source 0 pwl(
+ 0 {0*vdd}
+ {6.006000e-08} {0*vdd}
+ {6.006000e-08+8.000e-11} {1*vdd}
+ {7.006000e-08} {1*vdd}
+ {7.006000e-08+8.000e-11} {0*vdd})
vwe_source we_source 0 pwl(
+ 0 {0*vdd})
va0_source a0_source 0 pwl(
+ 0 {0*vdd}
+ {6.006000e-08} {0*vdd}
+ {6.006000e-08+8.000e-11} {1*vdd})
va1_source a1_source 0 pwl(
+ 0 {0*vdd}
+ {6.006000e-08} {0*vdd}
+ {6.006000e-08+8.000e-11} {1*vdd}
+ {6.506000e-08} {1*vdd}
+ {6.506000e-08+8.000e-11} {0*vdd})
va2_source a2_source 0 pwl(
+ 0 {0*vdd}
+ {6.006000e-08} {0*vdd}
+ {6.006000e-08+8.000e-11} {1*vdd}
+ {6.506000e-08} {1*vdd}
+ {6.506000e-08+8.000e-11} {0*vdd})
va3_source a3_source 0 pwl(
+ 0 {0*vdd}
+ {6.006000e-08} {0*vdd}
+ {6.006000e-08+8.000e-11} {1*vdd}
+ {6.506000e-08} {1*vdd}
+ {6.506000e-08+8.000e-11} {0*vdd})
va4_source a4_source 0 pwl(
+ 0 {0*vdd}
+ {6.006000e-08} {0*vdd}
+ {6.006000e-08+8.000e-11} {1*vdd}
+ {6.506000e-08} {1*vdd}
+ {6.506000e-08+8.000e-11} {0*vdd})
vdin0_source din0_source 0 pwl(
+ 0 {0*vdd})
vdin1_source din1_source 0 pwl(
+ 0 {0*vdd})
vdin2_source din2_source 0 pwl(
+ 0 {0*vdd})
vdin3_source din3_source 0 pwl(
+ 0 {0*vdd})
vdin4_source din4_source 0 pwl(
+ 0 {0*vdd})
vdin5_source din5_source 0 pwl(
+ 0 {0*vdd})
vdin6_source din6_source 0 pwl(
+ 0 {0*vdd})
vdin7_source din7_source 0 pwl(
+ 0 {0*vdd})

* static sense_step pins
vsense_step0_source sense_step0_source 0 {vdd*(sense_step-2-2*floor((sense_step-2)/2))}
vsense_step1_source sense_step1_source 0 {vdd*floor((sense_step-2)/2)}

* checkerboard, q high where row plus column is even
.ic v(xsram.xcore.xcell_0_0_q)={1*vdd} v(xsram.xcore.xcell_0_0_qb)={0*vdd}
.ic v(xsram.xcore.xcell_0_1_q)={0*vdd} v(xsram.xcore.xcell_0_1_qb)={1*vdd}
.ic v(xsram.xcore.xcell_0_2_q)={1*vdd} v(xsram.xcore.xcell_0_2_qb)={0*vdd}
.ic v(xsram.xcore.xcell_0_3_q)={0*vdd} v(xsram.xcore.xcell_0_3_qb)={1*vdd}
.ic v(xsram.xcore.xcell_0_4_q)={1*vdd} v(xsram.xcore.xcell_0_4_qb)={0*vdd}
.ic v(xsram.xcore.xcell_0_5_q)={0*vdd} v(xsram.xcore.xcell_0_5_qb)={1*vdd}
.ic v(xsram.xcore.xcell_0_6_q)={1*vdd} v(xsram.xcore.xcell_0_6_qb)={0*vdd}
.ic v(xsram.xcore.xcell_0_7_q)={0*vdd} v(xsram.xcore.xcell_0_7_qb)={1*vdd}
.ic v(xsram.xcore.xcell_0_8_q)={1*vdd} v(xsram.xcore.xcell_0_8_qb)={0*vdd}
.ic v(xsram.xcore.xcell_0_9_q)={0*vdd} v(xsram.xcore.xcell_0_9_qb)={1*vdd}
.ic v(xsram.xcore.xcell_0_10_q)={1*vdd} v(xsram.xcore.xcell_0_10_qb)={0*vdd}
.ic v(xsram.xcore.xcell_0_11_q)={0*vdd} v(xsram.xcore.xcell_0_11_qb)={1*vdd}
.ic v(xsram.xcore.xcell_0_12_q)={1*vdd} v(xsram.xcore.xcell_0_12_qb)={0*vdd}
.ic v(xsram.xcore.xcell_0_13_q)={0*vdd} v(xsram.xcore.xcell_0_13_qb)={1*vdd}
.ic v(xsram.xcore.xcell_0_14_q)={1*vdd} v(xsram.xcore.xcell_0_14_qb)={0*vdd}
.ic v(xsram.xcore.xcell_0_15_q)={0*vdd} v(xsram.xcore.xcell_0_15_qb)={1*vdd}
.ic v(xsram.xcore.xcell_1_0_q)={0*vdd} v(xsram.xcore.xcell_1_0_qb)={1*vdd}
.ic v(xsram.xcore.xcell_1_1_q)={1*vdd} v(xsram.xcore.xcell_1_1_qb)={0*vdd}
.ic v(xsram.xcore.xcell_1_2_q)={0*vdd} v(xsram.xcore.xcell_1_2_qb)={1*vdd}
.ic v(xsram.xcore.xcell_1_3_q)={1*vdd} v(xsram.xcore.xcell_1_3_qb)={0*vdd}
.ic v(xsram.xcore.xcell_1_4_q)={0*vdd} v(xsram.xcore.xcell_1_4_qb)={1*vdd}
.ic v(xsram.xcore.xcell_1_5_q)={1*vdd} v(xsram.xcore.xcell_1_5_qb)={0*vdd}
.ic v(xsram.xcore.xcell_1_6_q)={0*vdd} v(xsram.xcore.xcell_1_6_qb)={1*vdd}
.ic v(xsram.xcore.xcell_1_7_q)={1*vdd} v(xsram.xcore.xcell_1_7_qb)={0*vdd}
.ic v(xsram.xcore.xcell_1_8_q)={0*vdd} v(xsram.xcore.xcell_1_8_qb)={1*vdd}
.ic v(xsram.xcore.xcell_1_9_q)={1*vdd} v(xsram.xcore.xcell_1_9_qb)={0*vdd}
.ic v(xsram.xcore.xcell_1_10_q)={0*vdd} v(xsram.xcore.xcell_1_10_qb)={1*vdd}
.ic v(xsram.xcore.xcell_1_11_q)={1*vdd} v(xsram.xcore.xcell_1_11_qb)={0*vdd}
.ic v(xsram.xcore.xcell_1_12_q)={0*vdd} v(xsram.xcore.xcell_1_12_qb)={1*vdd}
.ic v(xsram.xcore.xcell_1_13_q)={1*vdd} v(xsram.xcore.xcell_1_13_qb)={0*vdd}
.ic v(xsram.xcore.xcell_1_14_q)={0*vdd} v(xsram.xcore.xcell_1_14_qb)={1*vdd}
.ic v(xsram.xcore.xcell_1_15_q)={1*vdd} v(xsram.xcore.xcell_1_15_qb)={0*vdd}
.ic v(xsram.xcore.xcell_2_0_q)={1*vdd} v(xsram.xcore.xcell_2_0_qb)={0*vdd}
.ic v(xsram.xcore.xcell_2_1_q)={0*vdd} v(xsram.xcore.xcell_2_1_qb)={1*vdd}
.ic v(xsram.xcore.xcell_2_2_q)={1*vdd} v(xsram.xcore.xcell_2_2_qb)={0*vdd}
.ic v(xsram.xcore.xcell_2_3_q)={0*vdd} v(xsram.xcore.xcell_2_3_qb)={1*vdd}
.ic v(xsram.xcore.xcell_2_4_q)={1*vdd} v(xsram.xcore.xcell_2_4_qb)={0*vdd}
.ic v(xsram.xcore.xcell_2_5_q)={0*vdd} v(xsram.xcore.xcell_2_5_qb)={1*vdd}
.ic v(xsram.xcore.xcell_2_6_q)={1*vdd} v(xsram.xcore.xcell_2_6_qb)={0*vdd}
.ic v(xsram.xcore.xcell_2_7_q)={0*vdd} v(xsram.xcore.xcell_2_7_qb)={1*vdd}
.ic v(xsram.xcore.xcell_2_8_q)={1*vdd} v(xsram.xcore.xcell_2_8_qb)={0*vdd}
.ic v(xsram.xcore.xcell_2_9_q)={0*vdd} v(xsram.xcore.xcell_2_9_qb)={1*vdd}
.ic v(xsram.xcore.xcell_2_10_q)={1*vdd} v(xsram.xcore.xcell_2_10_qb)={0*vdd}
.ic v(xsram.xcore.xcell_2_11_q)={0*vdd} v(xsram.xcore.xcell_2_11_qb)={1*vdd}
.ic v(xsram.xcore.xcell_2_12_q)={1*vdd} v(xsram.xcore.xcell_2_12_qb)={0*vdd}
.ic v(xsram.xcore.xcell_2_13_q)={0*vdd} v(xsram.xcore.xcell_2_13_qb)={1*vdd}
.ic v(xsram.xcore.xcell_2_14_q)={1*vdd} v(xsram.xcore.xcell_2_14_qb)={0*vdd}
.ic v(xsram.xcore.xcell_2_15_q)={0*vdd} v(xsram.xcore.xcell_2_15_qb)={1*vdd}
.ic v(xsram.xcore.xcell_3_0_q)={0*vdd} v(xsram.xcore.xcell_3_0_qb)={1*vdd}
.ic v(xsram.xcore.xcell_3_1_q)={1*vdd} v(xsram.xcore.xcell_3_1_qb)={0*vdd}
.ic v(xsram.xcore.xcell_3_2_q)={0*vdd} v(xsram.xcore.xcell_3_2_qb)={1*vdd}
.ic v(xsram.xcore.xcell_3_3_q)={1*vdd} v(xsram.xcore.xcell_3_3_qb)={0*vdd}
.ic v(xsram.xcore.xcell_3_4_q)={0*vdd} v(xsram.xcore.xcell_3_4_qb)={1*vdd}
.ic v(xsram.xcore.xcell_3_5_q)={1*vdd} v(xsram.xcore.xcell_3_5_qb)={0*vdd}
.ic v(xsram.xcore.xcell_3_6_q)={0*vdd} v(xsram.xcore.xcell_3_6_qb)={1*vdd}
.ic v(xsram.xcore.xcell_3_7_q)={1*vdd} v(xsram.xcore.xcell_3_7_qb)={0*vdd}
.ic v(xsram.xcore.xcell_3_8_q)={0*vdd} v(xsram.xcore.xcell_3_8_qb)={1*vdd}
.ic v(xsram.xcore.xcell_3_9_q)={1*vdd} v(xsram.xcore.xcell_3_9_qb)={0*vdd}
.ic v(xsram.xcore.xcell_3_10_q)={0*vdd} v(xsram.xcore.xcell_3_10_qb)={1*vdd}
.ic v(xsram.xcore.xcell_3_11_q)={1*vdd} v(xsram.xcore.xcell_3_11_qb)={0*vdd}
.ic v(xsram.xcore.xcell_3_12_q)={0*vdd} v(xsram.xcore.xcell_3_12_qb)={1*vdd}
.ic v(xsram.xcore.xcell_3_13_q)={1*vdd} v(xsram.xcore.xcell_3_13_qb)={0*vdd}
.ic v(xsram.xcore.xcell_3_14_q)={0*vdd} v(xsram.xcore.xcell_3_14_qb)={1*vdd}
.ic v(xsram.xcore.xcell_3_15_q)={1*vdd} v(xsram.xcore.xcell_3_15_qb)={0*vdd}
.ic v(xsram.xcore.xcell_4_0_q)={1*vdd} v(xsram.xcore.xcell_4_0_qb)={0*vdd}
.ic v(xsram.xcore.xcell_4_1_q)={0*vdd} v(xsram.xcore.xcell_4_1_qb)={1*vdd}
.ic v(xsram.xcore.xcell_4_2_q)={1*vdd} v(xsram.xcore.xcell_4_2_qb)={0*vdd}
.ic v(xsram.xcore.xcell_4_3_q)={0*vdd} v(xsram.xcore.xcell_4_3_qb)={1*vdd}
.ic v(xsram.xcore.xcell_4_4_q)={1*vdd} v(xsram.xcore.xcell_4_4_qb)={0*vdd}
.ic v(xsram.xcore.xcell_4_5_q)={0*vdd} v(xsram.xcore.xcell_4_5_qb)={1*vdd}
.ic v(xsram.xcore.xcell_4_6_q)={1*vdd} v(xsram.xcore.xcell_4_6_qb)={0*vdd}
.ic v(xsram.xcore.xcell_4_7_q)={0*vdd} v(xsram.xcore.xcell_4_7_qb)={1*vdd}
.ic v(xsram.xcore.xcell_4_8_q)={1*vdd} v(xsram.xcore.xcell_4_8_qb)={0*vdd}
.ic v(xsram.xcore.xcell_4_9_q)={0*vdd} v(xsram.xcore.xcell_4_9_qb)={1*vdd}
.ic v(xsram.xcore.xcell_4_10_q)={1*vdd} v(xsram.xcore.xcell_4_10_qb)={0*vdd}
.ic v(xsram.xcore.xcell_4_11_q)={0*vdd} v(xsram.xcore.xcell_4_11_qb)={1*vdd}
.ic v(xsram.xcore.xcell_4_12_q)={1*vdd} v(xsram.xcore.xcell_4_12_qb)={0*vdd}
.ic v(xsram.xcore.xcell_4_13_q)={0*vdd} v(xsram.xcore.xcell_4_13_qb)={1*vdd}
.ic v(xsram.xcore.xcell_4_14_q)={1*vdd} v(xsram.xcore.xcell_4_14_qb)={0*vdd}
.ic v(xsram.xcore.xcell_4_15_q)={0*vdd} v(xsram.xcore.xcell_4_15_qb)={1*vdd}
.ic v(xsram.xcore.xcell_5_0_q)={0*vdd} v(xsram.xcore.xcell_5_0_qb)={1*vdd}
.ic v(xsram.xcore.xcell_5_1_q)={1*vdd} v(xsram.xcore.xcell_5_1_qb)={0*vdd}
.ic v(xsram.xcore.xcell_5_2_q)={0*vdd} v(xsram.xcore.xcell_5_2_qb)={1*vdd}
.ic v(xsram.xcore.xcell_5_3_q)={1*vdd} v(xsram.xcore.xcell_5_3_qb)={0*vdd}
.ic v(xsram.xcore.xcell_5_4_q)={0*vdd} v(xsram.xcore.xcell_5_4_qb)={1*vdd}
.ic v(xsram.xcore.xcell_5_5_q)={1*vdd} v(xsram.xcore.xcell_5_5_qb)={0*vdd}
.ic v(xsram.xcore.xcell_5_6_q)={0*vdd} v(xsram.xcore.xcell_5_6_qb)={1*vdd}
.ic v(xsram.xcore.xcell_5_7_q)={1*vdd} v(xsram.xcore.xcell_5_7_qb)={0*vdd}
.ic v(xsram.xcore.xcell_5_8_q)={0*vdd} v(xsram.xcore.xcell_5_8_qb)={1*vdd}
.ic v(xsram.xcore.xcell_5_9_q)={1*vdd} v(xsram.xcore.xcell_5_9_qb)={0*vdd}
.ic v(xsram.xcore.xcell_5_10_q)={0*vdd} v(xsram.xcore.xcell_5_10_qb)={1*vdd}
.ic v(xsram.xcore.xcell_5_11_q)={1*vdd} v(xsram.xcore.xcell_5_11_qb)={0*vdd}
.ic v(xsram.xcore.xcell_5_12_q)={0*vdd} v(xsram.xcore.xcell_5_12_qb)={1*vdd}
.ic v(xsram.xcore.xcell_5_13_q)={1*vdd} v(xsram.xcore.xcell_5_13_qb)={0*vdd}
.ic v(xsram.xcore.xcell_5_14_q)={0*vdd} v(xsram.xcore.xcell_5_14_qb)={1*vdd}
.ic v(xsram.xcore.xcell_5_15_q)={1*vdd} v(xsram.xcore.xcell_5_15_qb)={0*vdd}
.ic v(xsram.xcore.xcell_6_0_q)={1*vdd} v(xsram.xcore.xcell_6_0_qb)={0*vdd}
.ic v(xsram.xcore.xcell_6_1_q)={0*vdd} v(xsram.xcore.xcell_6_1_qb)={1*vdd}
.ic v(xsram.xcore.xcell_6_2_q)={1*vdd} v(xsram.xcore.xcell_6_2_qb)={0*vdd}
.ic v(xsram.xcore.xcell_6_3_q)={0*vdd} v(xsram.xcore.xcell_6_3_qb)={1*vdd}
.ic v(xsram.xcore.xcell_6_4_q)={1*vdd} v(xsram.xcore.xcell_6_4_qb)={0*vdd}
.ic v(xsram.xcore.xcell_6_5_q)={0*vdd} v(xsram.xcore.xcell_6_5_qb)={1*vdd}
.ic v(xsram.xcore.xcell_6_6_q)={1*vdd} v(xsram.xcore.xcell_6_6_qb)={0*vdd}
.ic v(xsram.xcore.xcell_6_7_q)={0*vdd} v(xsram.xcore.xcell_6_7_qb)={1*vdd}
.ic v(xsram.xcore.xcell_6_8_q)={1*vdd} v(xsram.xcore.xcell_6_8_qb)={0*vdd}
.ic v(xsram.xcore.xcell_6_9_q)={0*vdd} v(xsram.xcore.xcell_6_9_qb)={1*vdd}
.ic v(xsram.xcore.xcell_6_10_q)={1*vdd} v(xsram.xcore.xcell_6_10_qb)={0*vdd}
.ic v(xsram.xcore.xcell_6_11_q)={0*vdd} v(xsram.xcore.xcell_6_11_qb)={1*vdd}
.ic v(xsram.xcore.xcell_6_12_q)={1*vdd} v(xsram.xcore.xcell_6_12_qb)={0*vdd}
.ic v(xsram.xcore.xcell_6_13_q)={0*vdd} v(xsram.xcore.xcell_6_13_qb)={1*vdd}
.ic v(xsram.xcore.xcell_6_14_q)={1*vdd} v(xsram.xcore.xcell_6_14_qb)={0*vdd}
.ic v(xsram.xcore.xcell_6_15_q)={0*vdd} v(xsram.xcore.xcell_6_15_qb)={1*vdd}
.ic v(xsram.xcore.xcell_7_0_q)={0*vdd} v(xsram.xcore.xcell_7_0_qb)={1*vdd}
.ic v(xsram.xcore.xcell_7_1_q)={1*vdd} v(xsram.xcore.xcell_7_1_qb)={0*vdd}
.ic v(xsram.xcore.xcell_7_2_q)={0*vdd} v(xsram.xcore.xcell_7_2_qb)={1*vdd}
.ic v(xsram.xcore.xcell_7_3_q)={1*vdd} v(xsram.xcore.xcell_7_3_qb)={0*vdd}
.ic v(xsram.xcore.xcell_7_4_q)={0*vdd} v(xsram.xcore.xcell_7_4_qb)={1*vdd}
.ic v(xsram.xcore.xcell_7_5_q)={1*vdd} v(xsram.xcore.xcell_7_5_qb)={0*vdd}
.ic v(xsram.xcore.xcell_7_6_q)={0*vdd} v(xsram.xcore.xcell_7_6_qb)={1*vdd}
.ic v(xsram.xcore.xcell_7_7_q)={1*vdd} v(xsram.xcore.xcell_7_7_qb)={0*vdd}
.ic v(xsram.xcore.xcell_7_8_q)={0*vdd} v(xsram.xcore.xcell_7_8_qb)={1*vdd}
.ic v(xsram.xcore.xcell_7_9_q)={1*vdd} v(xsram.xcore.xcell_7_9_qb)={0*vdd}
.ic v(xsram.xcore.xcell_7_10_q)={0*vdd} v(xsram.xcore.xcell_7_10_qb)={1*vdd}
.ic v(xsram.xcore.xcell_7_11_q)={1*vdd} v(xsram.xcore.xcell_7_11_qb)={0*vdd}
.ic v(xsram.xcore.xcell_7_12_q)={0*vdd} v(xsram.xcore.xcell_7_12_qb)={1*vdd}
.ic v(xsram.xcore.xcell_7_13_q)={1*vdd} v(xsram.xcore.xcell_7_13_qb)={0*vdd}
.ic v(xsram.xcore.xcell_7_14_q)={0*vdd} v(xsram.xcore.xcell_7_14_qb)={1*vdd}
.ic v(xsram.xcore.xcell_7_15_q)={1*vdd} v(xsram.xcore.xcell_7_15_qb)={0*vdd}
.ic v(xsram.xcore.xcell_8_0_q)={1*vdd} v(xsram.xcore.xcell_8_0_qb)={0*vdd}
.ic v(xsram.xcore.xcell_8_1_q)={0*vdd} v(xsram.xcore.xcell_8_1_qb)={1*vdd}
.ic v(xsram.xcore.xcell_8_2_q)={1*vdd} v(xsram.xcore.xcell_8_2_qb)={0*vdd}
.ic v(xsram.xcore.xcell_8_3_q)={0*vdd} v(xsram.xcore.xcell_8_3_qb)={1*vdd}
.ic v(xsram.xcore.xcell_8_4_q)={1*vdd} v(xsram.xcore.xcell_8_4_qb)={0*vdd}
.ic v(xsram.xcore.xcell_8_5_q)={0*vdd} v(xsram.xcore.xcell_8_5_qb)={1*vdd}
.ic v(xsram.xcore.xcell_8_6_q)={1*vdd} v(xsram.xcore.xcell_8_6_qb)={0*vdd}
.ic v(xsram.xcore.xcell_8_7_q)={0*vdd} v(xsram.xcore.xcell_8_7_qb)={1*vdd}
.ic v(xsram.xcore.xcell_8_8_q)={1*vdd} v(xsram.xcore.xcell_8_8_qb)={0*vdd}
.ic v(xsram.xcore.xcell_8_9_q)={0*vdd} v(xsram.xcore.xcell_8_9_qb)={1*vdd}
.ic v(xsram.xcore.xcell_8_10_q)={1*vdd} v(xsram.xcore.xcell_8_10_qb)={0*vdd}
.ic v(xsram.xcore.xcell_8_11_q)={0*vdd} v(xsram.xcore.xcell_8_11_qb)={1*vdd}
.ic v(xsram.xcore.xcell_8_12_q)={1*vdd} v(xsram.xcore.xcell_8_12_qb)={0*vdd}
.ic v(xsram.xcore.xcell_8_13_q)={0*vdd} v(xsram.xcore.xcell_8_13_qb)={1*vdd}
.ic v(xsram.xcore.xcell_8_14_q)={1*vdd} v(xsram.xcore.xcell_8_14_qb)={0*vdd}
.ic v(xsram.xcore.xcell_8_15_q)={0*vdd} v(xsram.xcore.xcell_8_15_qb)={1*vdd}
.ic v(xsram.xcore.xcell_9_0_q)={0*vdd} v(xsram.xcore.xcell_9_0_qb)={1*vdd}
.ic v(xsram.xcore.xcell_9_1_q)={1*vdd} v(xsram.xcore.xcell_9_1_qb)={0*vdd}
.ic v(xsram.xcore.xcell_9_2_q)={0*vdd} v(xsram.xcore.xcell_9_2_qb)={1*vdd}
.ic v(xsram.xcore.xcell_9_3_q)={1*vdd} v(xsram.xcore.xcell_9_3_qb)={0*vdd}
.ic v(xsram.xcore.xcell_9_4_q)={0*vdd} v(xsram.xcore.xcell_9_4_qb)={1*vdd}
.ic v(xsram.xcore.xcell_9_5_q)={1*vdd} v(xsram.xcore.xcell_9_5_qb)={0*vdd}
.ic v(xsram.xcore.xcell_9_6_q)={0*vdd} v(xsram.xcore.xcell_9_6_qb)={1*vdd}
.ic v(xsram.xcore.xcell_9_7_q)={1*vdd} v(xsram.xcore.xcell_9_7_qb)={0*vdd}
.ic v(xsram.xcore.xcell_9_8_q)={0*vdd} v(xsram.xcore.xcell_9_8_qb)={1*vdd}
.ic v(xsram.xcore.xcell_9_9_q)={1*vdd} v(xsram.xcore.xcell_9_9_qb)={0*vdd}
.ic v(xsram.xcore.xcell_9_10_q)={0*vdd} v(xsram.xcore.xcell_9_10_qb)={1*vdd}
.ic v(xsram.xcore.xcell_9_11_q)={1*vdd} v(xsram.xcore.xcell_9_11_qb)={0*vdd}
.ic v(xsram.xcore.xcell_9_12_q)={0*vdd} v(xsram.xcore.xcell_9_12_qb)={1*vdd}
.ic v(xsram.xcore.xcell_9_13_q)={1*vdd} v(xsram.xcore.xcell_9_13_qb)={0*vdd}
.ic v(xsram.xcore.xcell_9_14_q)={0*vdd} v(xsram.xcore.xcell_9_14_qb)={1*vdd}
.ic v(xsram.xcore.xcell_9_15_q)={1*vdd} v(xsram.xcore.xcell_9_15_qb)={0*vdd}
.ic v(xsram.xcore.xcell_10_0_q)={1*vdd} v(xsram.xcore.xcell_10_0_qb)={0*vdd}
.ic v(xsram.xcore.xcell_10_1_q)={0*vdd} v(xsram.xcore.xcell_10_1_qb)={1*vdd}
.ic v(xsram.xcore.xcell_10_2_q)={1*vdd} v(xsram.xcore.xcell_10_2_qb)={0*vdd}
.ic v(xsram.xcore.xcell_10_3_q)={0*vdd} v(xsram.xcore.xcell_10_3_qb)={1*vdd}
.ic v(xsram.xcore.xcell_10_4_q)={1*vdd} v(xsram.xcore.xcell_10_4_qb)={0*vdd}
.ic v(xsram.xcore.xcell_10_5_q)={0*vdd} v(xsram.xcore.xcell_10_5_qb)={1*vdd}
.ic v(xsram.xcore.xcell_10_6_q)={1*vdd} v(xsram.xcore.xcell_10_6_qb)={0*vdd}
.ic v(xsram.xcore.xcell_10_7_q)={0*vdd} v(xsram.xcore.xcell_10_7_qb)={1*vdd}
.ic v(xsram.xcore.xcell_10_8_q)={1*vdd} v(xsram.xcore.xcell_10_8_qb)={0*vdd}
.ic v(xsram.xcore.xcell_10_9_q)={0*vdd} v(xsram.xcore.xcell_10_9_qb)={1*vdd}
.ic v(xsram.xcore.xcell_10_10_q)={1*vdd} v(xsram.xcore.xcell_10_10_qb)={0*vdd}
.ic v(xsram.xcore.xcell_10_11_q)={0*vdd} v(xsram.xcore.xcell_10_11_qb)={1*vdd}
.ic v(xsram.xcore.xcell_10_12_q)={1*vdd} v(xsram.xcore.xcell_10_12_qb)={0*vdd}
.ic v(xsram.xcore.xcell_10_13_q)={0*vdd} v(xsram.xcore.xcell_10_13_qb)={1*vdd}
.ic v(xsram.xcore.xcell_10_14_q)={1*vdd} v(xsram.xcore.xcell_10_14_qb)={0*vdd}
.ic v(xsram.xcore.xcell_10_15_q)={0*vdd} v(xsram.xcore.xcell_10_15_qb)={1*vdd}
.ic v(xsram.xcore.xcell_11_0_q)={0*vdd} v(xsram.xcore.xcell_11_0_qb)={1*vdd}
.ic v(xsram.xcore.xcell_11_1_q)={1*vdd} v(xsram.xcore.xcell_11_1_qb)={0*vdd}
.ic v(xsram.xcore.xcell_11_2_q)={0*vdd} v(xsram.xcore.xcell_11_2_qb)={1*vdd}
.ic v(xsram.xcore.xcell_11_3_q)={1*vdd} v(xsram.xcore.xcell_11_3_qb)={0*vdd}
.ic v(xsram.xcore.xcell_11_4_q)={0*vdd} v(xsram.xcore.xcell_11_4_qb)={1*vdd}
.ic v(xsram.xcore.xcell_11_5_q)={1*vdd} v(xsram.xcore.xcell_11_5_qb)={0*vdd}
.ic v(xsram.xcore.xcell_11_6_q)={0*vdd} v(xsram.xcore.xcell_11_6_qb)={1*vdd}
.ic v(xsram.xcore.xcell_11_7_q)={1*vdd} v(xsram.xcore.xcell_11_7_qb)={0*vdd}
.ic v(xsram.xcore.xcell_11_8_q)={0*vdd} v(xsram.xcore.xcell_11_8_qb)={1*vdd}
.ic v(xsram.xcore.xcell_11_9_q)={1*vdd} v(xsram.xcore.xcell_11_9_qb)={0*vdd}
.ic v(xsram.xcore.xcell_11_10_q)={0*vdd} v(xsram.xcore.xcell_11_10_qb)={1*vdd}
.ic v(xsram.xcore.xcell_11_11_q)={1*vdd} v(xsram.xcore.xcell_11_11_qb)={0*vdd}
.ic v(xsram.xcore.xcell_11_12_q)={0*vdd} v(xsram.xcore.xcell_11_12_qb)={1*vdd}
.ic v(xsram.xcore.xcell_11_13_q)={1*vdd} v(xsram.xcore.xcell_11_13_qb)={0*vdd}
.ic v(xsram.xcore.xcell_11_14_q)={0*vdd} v(xsram.xcore.xcell_11_14_qb)={1*vdd}
.ic v(xsram.xcore.xcell_11_15_q)={1*vdd} v(xsram.xcore.xcell_11_15_qb)={0*vdd}
.ic v(xsram.xcore.xcell_12_0_q)={1*vdd} v(xsram.xcore.xcell_12_0_qb)={0*vdd}
.ic v(xsram.xcore.xcell_12_1_q)={0*vdd} v(xsram.xcore.xcell_12_1_qb)={1*vdd}
.ic v(xsram.xcore.xcell_12_2_q)={1*vdd} v(xsram.xcore.xcell_12_2_qb)={0*vdd}
.ic v(xsram.xcore.xcell_12_3_q)={0*vdd} v(xsram.xcore.xcell_12_3_qb)={1*vdd}
.ic v(xsram.xcore.xcell_12_4_q)={1*vdd} v(xsram.xcore.xcell_12_4_qb)={0*vdd}
.ic v(xsram.xcore.xcell_12_5_q)={0*vdd} v(xsram.xcore.xcell_12_5_qb)={1*vdd}
.ic v(xsram.xcore.xcell_12_6_q)={1*vdd} v(xsram.xcore.xcell_12_6_qb)={0*vdd}
.ic v(xsram.xcore.xcell_12_7_q)={0*vdd} v(xsram.xcore.xcell_12_7_qb)={1*vdd}
.ic v(xsram.xcore.xcell_12_8_q)={1*vdd} v(xsram.xcore.xcell_12_8_qb)={0*vdd}
.ic v(xsram.xcore.xcell_12_9_q)={0*vdd} v(xsram.xcore.xcell_12_9_qb)={1*vdd}
.ic v(xsram.xcore.xcell_12_10_q)={1*vdd} v(xsram.xcore.xcell_12_10_qb)={0*vdd}
.ic v(xsram.xcore.xcell_12_11_q)={0*vdd} v(xsram.xcore.xcell_12_11_qb)={1*vdd}
.ic v(xsram.xcore.xcell_12_12_q)={1*vdd} v(xsram.xcore.xcell_12_12_qb)={0*vdd}
.ic v(xsram.xcore.xcell_12_13_q)={0*vdd} v(xsram.xcore.xcell_12_13_qb)={1*vdd}
.ic v(xsram.xcore.xcell_12_14_q)={1*vdd} v(xsram.xcore.xcell_12_14_qb)={0*vdd}
.ic v(xsram.xcore.xcell_12_15_q)={0*vdd} v(xsram.xcore.xcell_12_15_qb)={1*vdd}
.ic v(xsram.xcore.xcell_13_0_q)={0*vdd} v(xsram.xcore.xcell_13_0_qb)={1*vdd}
.ic v(xsram.xcore.xcell_13_1_q)={1*vdd} v(xsram.xcore.xcell_13_1_qb)={0*vdd}
.ic v(xsram.xcore.xcell_13_2_q)={0*vdd} v(xsram.xcore.xcell_13_2_qb)={1*vdd}
.ic v(xsram.xcore.xcell_13_3_q)={1*vdd} v(xsram.xcore.xcell_13_3_qb)={0*vdd}
.ic v(xsram.xcore.xcell_13_4_q)={0*vdd} v(xsram.xcore.xcell_13_4_qb)={1*vdd}
.ic v(xsram.xcore.xcell_13_5_q)={1*vdd} v(xsram.xcore.xcell_13_5_qb)={0*vdd}
.ic v(xsram.xcore.xcell_13_6_q)={0*vdd} v(xsram.xcore.xcell_13_6_qb)={1*vdd}
.ic v(xsram.xcore.xcell_13_7_q)={1*vdd} v(xsram.xcore.xcell_13_7_qb)={0*vdd}
.ic v(xsram.xcore.xcell_13_8_q)={0*vdd} v(xsram.xcore.xcell_13_8_qb)={1*vdd}
.ic v(xsram.xcore.xcell_13_9_q)={1*vdd} v(xsram.xcore.xcell_13_9_qb)={0*vdd}
.ic v(xsram.xcore.xcell_13_10_q)={0*vdd} v(xsram.xcore.xcell_13_10_qb)={1*vdd}
.ic v(xsram.xcore.xcell_13_11_q)={1*vdd} v(xsram.xcore.xcell_13_11_qb)={0*vdd}
.ic v(xsram.xcore.xcell_13_12_q)={0*vdd} v(xsram.xcore.xcell_13_12_qb)={1*vdd}
.ic v(xsram.xcore.xcell_13_13_q)={1*vdd} v(xsram.xcore.xcell_13_13_qb)={0*vdd}
.ic v(xsram.xcore.xcell_13_14_q)={0*vdd} v(xsram.xcore.xcell_13_14_qb)={1*vdd}
.ic v(xsram.xcore.xcell_13_15_q)={1*vdd} v(xsram.xcore.xcell_13_15_qb)={0*vdd}
.ic v(xsram.xcore.xcell_14_0_q)={1*vdd} v(xsram.xcore.xcell_14_0_qb)={0*vdd}
.ic v(xsram.xcore.xcell_14_1_q)={0*vdd} v(xsram.xcore.xcell_14_1_qb)={1*vdd}
.ic v(xsram.xcore.xcell_14_2_q)={1*vdd} v(xsram.xcore.xcell_14_2_qb)={0*vdd}
.ic v(xsram.xcore.xcell_14_3_q)={0*vdd} v(xsram.xcore.xcell_14_3_qb)={1*vdd}
.ic v(xsram.xcore.xcell_14_4_q)={1*vdd} v(xsram.xcore.xcell_14_4_qb)={0*vdd}
.ic v(xsram.xcore.xcell_14_5_q)={0*vdd} v(xsram.xcore.xcell_14_5_qb)={1*vdd}
.ic v(xsram.xcore.xcell_14_6_q)={1*vdd} v(xsram.xcore.xcell_14_6_qb)={0*vdd}
.ic v(xsram.xcore.xcell_14_7_q)={0*vdd} v(xsram.xcore.xcell_14_7_qb)={1*vdd}
.ic v(xsram.xcore.xcell_14_8_q)={1*vdd} v(xsram.xcore.xcell_14_8_qb)={0*vdd}
.ic v(xsram.xcore.xcell_14_9_q)={0*vdd} v(xsram.xcore.xcell_14_9_qb)={1*vdd}
.ic v(xsram.xcore.xcell_14_10_q)={1*vdd} v(xsram.xcore.xcell_14_10_qb)={0*vdd}
.ic v(xsram.xcore.xcell_14_11_q)={0*vdd} v(xsram.xcore.xcell_14_11_qb)={1*vdd}
.ic v(xsram.xcore.xcell_14_12_q)={1*vdd} v(xsram.xcore.xcell_14_12_qb)={0*vdd}
.ic v(xsram.xcore.xcell_14_13_q)={0*vdd} v(xsram.xcore.xcell_14_13_qb)={1*vdd}
.ic v(xsram.xcore.xcell_14_14_q)={1*vdd} v(xsram.xcore.xcell_14_14_qb)={0*vdd}
.ic v(xsram.xcore.xcell_14_15_q)={0*vdd} v(xsram.xcore.xcell_14_15_qb)={1*vdd}
.ic v(xsram.xcore.xcell_15_0_q)={0*vdd} v(xsram.xcore.xcell_15_0_qb)={1*vdd}
.ic v(xsram.xcore.xcell_15_1_q)={1*vdd} v(xsram.xcore.xcell_15_1_qb)={0*vdd}
.ic v(xsram.xcore.xcell_15_2_q)={0*vdd} v(xsram.xcore.xcell_15_2_qb)={1*vdd}
.ic v(xsram.xcore.xcell_15_3_q)={1*vdd} v(xsram.xcore.xcell_15_3_qb)={0*vdd}
.ic v(xsram.xcore.xcell_15_4_q)={0*vdd} v(xsram.xcore.xcell_15_4_qb)={1*vdd}
.ic v(xsram.xcore.xcell_15_5_q)={1*vdd} v(xsram.xcore.xcell_15_5_qb)={0*vdd}
.ic v(xsram.xcore.xcell_15_6_q)={0*vdd} v(xsram.xcore.xcell_15_6_qb)={1*vdd}
.ic v(xsram.xcore.xcell_15_7_q)={1*vdd} v(xsram.xcore.xcell_15_7_qb)={0*vdd}
.ic v(xsram.xcore.xcell_15_8_q)={0*vdd} v(xsram.xcore.xcell_15_8_qb)={1*vdd}
.ic v(xsram.xcore.xcell_15_9_q)={1*vdd} v(xsram.xcore.xcell_15_9_qb)={0*vdd}
.ic v(xsram.xcore.xcell_15_10_q)={0*vdd} v(xsram.xcore.xcell_15_10_qb)={1*vdd}
.ic v(xsram.xcore.xcell_15_11_q)={1*vdd} v(xsram.xcore.xcell_15_11_qb)={0*vdd}
.ic v(xsram.xcore.xcell_15_12_q)={0*vdd} v(xsram.xcore.xcell_15_12_qb)={1*vdd}
.ic v(xsram.xcore.xcell_15_13_q)={1*vdd} v(xsram.xcore.xcell_15_13_qb)={0*vdd}
.ic v(xsram.xcore.xcell_15_14_q)={0*vdd} v(xsram.xcore.xcell_15_14_qb)={1*vdd}
.ic v(xsram.xcore.xcell_15_15_q)={1*vdd} v(xsram.xcore.xcell_15_15_qb)={0*vdd}
.ic v(xsram.xio.xlatch0.hold)=0 v(xsram.xio.xlatch0.hold_b)={vdd}
.ic v(xsram.xio.xlatch1.hold)=0 v(xsram.xio.xlatch1.hold_b)={vdd}
.ic v(xsram.xio.xlatch2.hold)=0 v(xsram.xio.xlatch2.hold_b)={vdd}
.ic v(xsram.xio.xlatch3.hold)=0 v(xsram.xio.xlatch3.hold_b)={vdd}
.ic v(xsram.xio.xlatch4.hold)=0 v(xsram.xio.xlatch4.hold_b)={vdd}
.ic v(xsram.xio.xlatch5.hold)=0 v(xsram.xio.xlatch5.hold_b)={vdd}
.ic v(xsram.xio.xlatch6.hold)=0 v(xsram.xio.xlatch6.hold_b)={vdd}
.ic v(xsram.xio.xlatch7.hold)=0 v(xsram.xio.xlatch7.hold_b)={vdd}

* sequencer out of reset and awake, no command, step register at step 0
.ic v(xsram.xsleepctl.xasleep__DFF_PN0_.net5)={0*vdd} v(xsram.xsleepctl.xasleep__DFF_PN0_.net2)={1*vdd}
.ic v(xsram.xsleepctl.xclear_n__DFF_PN0_.net5)={1*vdd} v(xsram.xsleepctl.xclear_n__DFF_PN0_.net2)={0*vdd}
.ic v(xsram.xsleepctl.xrunning__DFF_PN0_.net5)={1*vdd} v(xsram.xsleepctl.xrunning__DFF_PN0_.net2)={0*vdd}
.ic v(xsram.xseq.xwrite__DFF_PN0_.net5)={0*vdd} v(xsram.xseq.xwrite__DFF_PN0_.net2)={1*vdd}
.ic v(xsram.xseq.xread_at_0___DFF_PN0_.net5)={0*vdd} v(xsram.xseq.xread_at_0___DFF_PN0_.net2)={1*vdd}
.ic v(xsram.xseq.xread_at_1___DFF_PN0_.net5)={0*vdd} v(xsram.xseq.xread_at_1___DFF_PN0_.net2)={1*vdd}
.ic v(xsram.xseq.xread_at_2___DFF_PN0_.net5)={0*vdd} v(xsram.xseq.xread_at_2___DFF_PN0_.net2)={1*vdd}
.ic v(xsram.xseq.xread_at_3___DFF_PN0_.net5)={0*vdd} v(xsram.xseq.xread_at_3___DFF_PN0_.net2)={1*vdd}
.ic v(xsram.xseq.xaddr_q_0___DFF_PN0_.net5)={0*vdd} v(xsram.xseq.xaddr_q_0___DFF_PN0_.net2)={1*vdd}
.ic v(xsram.xseq.xaddr_q_1___DFF_PN0_.net5)={0*vdd} v(xsram.xseq.xaddr_q_1___DFF_PN0_.net2)={1*vdd}
.ic v(xsram.xseq.xaddr_q_2___DFF_PN0_.net5)={0*vdd} v(xsram.xseq.xaddr_q_2___DFF_PN0_.net2)={1*vdd}
.ic v(xsram.xseq.xaddr_q_3___DFF_PN0_.net5)={0*vdd} v(xsram.xseq.xaddr_q_3___DFF_PN0_.net2)={1*vdd}
.ic v(xsram.xseq.xaddr_q_4___DFF_PN0_.net5)={0*vdd} v(xsram.xseq.xaddr_q_4___DFF_PN0_.net2)={1*vdd}
.ic v(xsram.xseq.xdin_q_0___DFF_PN0_.net5)={0*vdd} v(xsram.xseq.xdin_q_0___DFF_PN0_.net2)={1*vdd}
.ic v(xsram.xseq.xdin_q_1___DFF_PN0_.net5)={0*vdd} v(xsram.xseq.xdin_q_1___DFF_PN0_.net2)={1*vdd}
.ic v(xsram.xseq.xdin_q_2___DFF_PN0_.net5)={0*vdd} v(xsram.xseq.xdin_q_2___DFF_PN0_.net2)={1*vdd}
.ic v(xsram.xseq.xdin_q_3___DFF_PN0_.net5)={0*vdd} v(xsram.xseq.xdin_q_3___DFF_PN0_.net2)={1*vdd}
.ic v(xsram.xseq.xdin_q_4___DFF_PN0_.net5)={0*vdd} v(xsram.xseq.xdin_q_4___DFF_PN0_.net2)={1*vdd}
.ic v(xsram.xseq.xdin_q_5___DFF_PN0_.net5)={0*vdd} v(xsram.xseq.xdin_q_5___DFF_PN0_.net2)={1*vdd}
.ic v(xsram.xseq.xdin_q_6___DFF_PN0_.net5)={0*vdd} v(xsram.xseq.xdin_q_6___DFF_PN0_.net2)={1*vdd}
.ic v(xsram.xseq.xdin_q_7___DFF_PN0_.net5)={0*vdd} v(xsram.xseq.xdin_q_7___DFF_PN0_.net2)={1*vdd}
.ic v(xsram.xseq.xs_1___DFF_P_.net5)={0*vdd} v(xsram.xseq.xs_1___DFF_P_.net2)={1*vdd}
.ic v(xsram.xseq.xs_2___DFF_P_.net5)={0*vdd} v(xsram.xseq.xs_2___DFF_P_.net2)={1*vdd}
.ic v(xsram.xseq.xs_3___DFF_P_.net5)={0*vdd} v(xsram.xseq.xs_3___DFF_P_.net2)={1*vdd}
.ic v(xsram.xseq.xs_4___DFF_P_.net5)={0*vdd} v(xsram.xseq.xs_4___DFF_P_.net2)={1*vdd}
