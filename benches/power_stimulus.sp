* power stimulus: written by benches/stimulus.py, do not edit

.param sense_step=2
.param stop_time=4.162500e-08
.param core_loads=1

* clocks, CLK the reference for read access
vclk_source clk_source 0 pwl(
+ 0 {0*vdd}
+ {5.850000e-10} {0*vdd}
+ {5.850000e-10+8.000e-11} {1*vdd}
+ {3.085000e-09} {1*vdd}
+ {3.085000e-09+8.000e-11} {0*vdd}
+ {5.585000e-09} {0*vdd}
+ {5.585000e-09+8.000e-11} {1*vdd}
+ {8.085000e-09} {1*vdd}
+ {8.085000e-09+8.000e-11} {0*vdd}
+ {1.058500e-08} {0*vdd}
+ {1.058500e-08+8.000e-11} {1*vdd}
+ {1.308500e-08} {1*vdd}
+ {1.308500e-08+8.000e-11} {0*vdd}
+ {1.558500e-08} {0*vdd}
+ {1.558500e-08+8.000e-11} {1*vdd}
+ {1.808500e-08} {1*vdd}
+ {1.808500e-08+8.000e-11} {0*vdd}
+ {2.058500e-08} {0*vdd}
+ {2.058500e-08+8.000e-11} {1*vdd}
+ {2.308500e-08} {1*vdd}
+ {2.308500e-08+8.000e-11} {0*vdd}
+ {2.558500e-08} {0*vdd}
+ {2.558500e-08+8.000e-11} {1*vdd}
+ {2.808500e-08} {1*vdd}
+ {2.808500e-08+8.000e-11} {0*vdd}
+ {3.058500e-08} {0*vdd}
+ {3.058500e-08+8.000e-11} {1*vdd}
+ {3.308500e-08} {1*vdd}
+ {3.308500e-08+8.000e-11} {0*vdd}
+ {3.558500e-08} {0*vdd}
+ {3.558500e-08+8.000e-11} {1*vdd}
+ {3.808500e-08} {1*vdd}
+ {3.808500e-08+8.000e-11} {0*vdd}
+ {4.058500e-08} {0*vdd}
+ {4.058500e-08+8.000e-11} {1*vdd}
+ {4.308500e-08} {1*vdd}
+ {4.308500e-08+8.000e-11} {0*vdd})
vclk8_source clk8_source 0 pwl(
+ 0 {0*vdd}
+ {5.850000e-10} {0*vdd}
+ {5.850000e-10+8.000e-11} {1*vdd}
+ {8.975000e-10} {1*vdd}
+ {8.975000e-10+8.000e-11} {0*vdd}
+ {1.210000e-09} {0*vdd}
+ {1.210000e-09+8.000e-11} {1*vdd}
+ {1.522500e-09} {1*vdd}
+ {1.522500e-09+8.000e-11} {0*vdd}
+ {1.835000e-09} {0*vdd}
+ {1.835000e-09+8.000e-11} {1*vdd}
+ {2.147500e-09} {1*vdd}
+ {2.147500e-09+8.000e-11} {0*vdd}
+ {2.460000e-09} {0*vdd}
+ {2.460000e-09+8.000e-11} {1*vdd}
+ {2.772500e-09} {1*vdd}
+ {2.772500e-09+8.000e-11} {0*vdd}
+ {3.085000e-09} {0*vdd}
+ {3.085000e-09+8.000e-11} {1*vdd}
+ {3.397500e-09} {1*vdd}
+ {3.397500e-09+8.000e-11} {0*vdd}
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
+ {9.960000e-09} {0*vdd}
+ {9.960000e-09+8.000e-11} {1*vdd}
+ {1.027250e-08} {1*vdd}
+ {1.027250e-08+8.000e-11} {0*vdd}
+ {1.058500e-08} {0*vdd}
+ {1.058500e-08+8.000e-11} {1*vdd}
+ {1.089750e-08} {1*vdd}
+ {1.089750e-08+8.000e-11} {0*vdd}
+ {1.121000e-08} {0*vdd}
+ {1.121000e-08+8.000e-11} {1*vdd}
+ {1.152250e-08} {1*vdd}
+ {1.152250e-08+8.000e-11} {0*vdd}
+ {1.183500e-08} {0*vdd}
+ {1.183500e-08+8.000e-11} {1*vdd}
+ {1.214750e-08} {1*vdd}
+ {1.214750e-08+8.000e-11} {0*vdd}
+ {1.246000e-08} {0*vdd}
+ {1.246000e-08+8.000e-11} {1*vdd}
+ {1.277250e-08} {1*vdd}
+ {1.277250e-08+8.000e-11} {0*vdd}
+ {1.308500e-08} {0*vdd}
+ {1.308500e-08+8.000e-11} {1*vdd}
+ {1.339750e-08} {1*vdd}
+ {1.339750e-08+8.000e-11} {0*vdd}
+ {1.371000e-08} {0*vdd}
+ {1.371000e-08+8.000e-11} {1*vdd}
+ {1.402250e-08} {1*vdd}
+ {1.402250e-08+8.000e-11} {0*vdd}
+ {1.433500e-08} {0*vdd}
+ {1.433500e-08+8.000e-11} {1*vdd}
+ {1.464750e-08} {1*vdd}
+ {1.464750e-08+8.000e-11} {0*vdd}
+ {1.496000e-08} {0*vdd}
+ {1.496000e-08+8.000e-11} {1*vdd}
+ {1.527250e-08} {1*vdd}
+ {1.527250e-08+8.000e-11} {0*vdd}
+ {1.558500e-08} {0*vdd}
+ {1.558500e-08+8.000e-11} {1*vdd}
+ {1.589750e-08} {1*vdd}
+ {1.589750e-08+8.000e-11} {0*vdd}
+ {1.621000e-08} {0*vdd}
+ {1.621000e-08+8.000e-11} {1*vdd}
+ {1.652250e-08} {1*vdd}
+ {1.652250e-08+8.000e-11} {0*vdd}
+ {1.683500e-08} {0*vdd}
+ {1.683500e-08+8.000e-11} {1*vdd}
+ {1.714750e-08} {1*vdd}
+ {1.714750e-08+8.000e-11} {0*vdd}
+ {1.746000e-08} {0*vdd}
+ {1.746000e-08+8.000e-11} {1*vdd}
+ {1.777250e-08} {1*vdd}
+ {1.777250e-08+8.000e-11} {0*vdd}
+ {1.808500e-08} {0*vdd}
+ {1.808500e-08+8.000e-11} {1*vdd}
+ {1.839750e-08} {1*vdd}
+ {1.839750e-08+8.000e-11} {0*vdd}
+ {1.871000e-08} {0*vdd}
+ {1.871000e-08+8.000e-11} {1*vdd}
+ {1.902250e-08} {1*vdd}
+ {1.902250e-08+8.000e-11} {0*vdd}
+ {1.933500e-08} {0*vdd}
+ {1.933500e-08+8.000e-11} {1*vdd}
+ {1.964750e-08} {1*vdd}
+ {1.964750e-08+8.000e-11} {0*vdd}
+ {1.996000e-08} {0*vdd}
+ {1.996000e-08+8.000e-11} {1*vdd}
+ {2.027250e-08} {1*vdd}
+ {2.027250e-08+8.000e-11} {0*vdd}
+ {2.058500e-08} {0*vdd}
+ {2.058500e-08+8.000e-11} {1*vdd}
+ {2.089750e-08} {1*vdd}
+ {2.089750e-08+8.000e-11} {0*vdd}
+ {2.121000e-08} {0*vdd}
+ {2.121000e-08+8.000e-11} {1*vdd}
+ {2.152250e-08} {1*vdd}
+ {2.152250e-08+8.000e-11} {0*vdd}
+ {2.183500e-08} {0*vdd}
+ {2.183500e-08+8.000e-11} {1*vdd}
+ {2.214750e-08} {1*vdd}
+ {2.214750e-08+8.000e-11} {0*vdd}
+ {2.246000e-08} {0*vdd}
+ {2.246000e-08+8.000e-11} {1*vdd}
+ {2.277250e-08} {1*vdd}
+ {2.277250e-08+8.000e-11} {0*vdd}
+ {2.308500e-08} {0*vdd}
+ {2.308500e-08+8.000e-11} {1*vdd}
+ {2.339750e-08} {1*vdd}
+ {2.339750e-08+8.000e-11} {0*vdd}
+ {2.371000e-08} {0*vdd}
+ {2.371000e-08+8.000e-11} {1*vdd}
+ {2.402250e-08} {1*vdd}
+ {2.402250e-08+8.000e-11} {0*vdd}
+ {2.433500e-08} {0*vdd}
+ {2.433500e-08+8.000e-11} {1*vdd}
+ {2.464750e-08} {1*vdd}
+ {2.464750e-08+8.000e-11} {0*vdd}
+ {2.496000e-08} {0*vdd}
+ {2.496000e-08+8.000e-11} {1*vdd}
+ {2.527250e-08} {1*vdd}
+ {2.527250e-08+8.000e-11} {0*vdd}
+ {2.558500e-08} {0*vdd}
+ {2.558500e-08+8.000e-11} {1*vdd}
+ {2.589750e-08} {1*vdd}
+ {2.589750e-08+8.000e-11} {0*vdd}
+ {2.621000e-08} {0*vdd}
+ {2.621000e-08+8.000e-11} {1*vdd}
+ {2.652250e-08} {1*vdd}
+ {2.652250e-08+8.000e-11} {0*vdd}
+ {2.683500e-08} {0*vdd}
+ {2.683500e-08+8.000e-11} {1*vdd}
+ {2.714750e-08} {1*vdd}
+ {2.714750e-08+8.000e-11} {0*vdd}
+ {2.746000e-08} {0*vdd}
+ {2.746000e-08+8.000e-11} {1*vdd}
+ {2.777250e-08} {1*vdd}
+ {2.777250e-08+8.000e-11} {0*vdd}
+ {2.808500e-08} {0*vdd}
+ {2.808500e-08+8.000e-11} {1*vdd}
+ {2.839750e-08} {1*vdd}
+ {2.839750e-08+8.000e-11} {0*vdd}
+ {2.871000e-08} {0*vdd}
+ {2.871000e-08+8.000e-11} {1*vdd}
+ {2.902250e-08} {1*vdd}
+ {2.902250e-08+8.000e-11} {0*vdd}
+ {2.933500e-08} {0*vdd}
+ {2.933500e-08+8.000e-11} {1*vdd}
+ {2.964750e-08} {1*vdd}
+ {2.964750e-08+8.000e-11} {0*vdd}
+ {2.996000e-08} {0*vdd}
+ {2.996000e-08+8.000e-11} {1*vdd}
+ {3.027250e-08} {1*vdd}
+ {3.027250e-08+8.000e-11} {0*vdd}
+ {3.058500e-08} {0*vdd}
+ {3.058500e-08+8.000e-11} {1*vdd}
+ {3.089750e-08} {1*vdd}
+ {3.089750e-08+8.000e-11} {0*vdd}
+ {3.121000e-08} {0*vdd}
+ {3.121000e-08+8.000e-11} {1*vdd}
+ {3.152250e-08} {1*vdd}
+ {3.152250e-08+8.000e-11} {0*vdd}
+ {3.183500e-08} {0*vdd}
+ {3.183500e-08+8.000e-11} {1*vdd}
+ {3.214750e-08} {1*vdd}
+ {3.214750e-08+8.000e-11} {0*vdd}
+ {3.246000e-08} {0*vdd}
+ {3.246000e-08+8.000e-11} {1*vdd}
+ {3.277250e-08} {1*vdd}
+ {3.277250e-08+8.000e-11} {0*vdd}
+ {3.308500e-08} {0*vdd}
+ {3.308500e-08+8.000e-11} {1*vdd}
+ {3.339750e-08} {1*vdd}
+ {3.339750e-08+8.000e-11} {0*vdd}
+ {3.371000e-08} {0*vdd}
+ {3.371000e-08+8.000e-11} {1*vdd}
+ {3.402250e-08} {1*vdd}
+ {3.402250e-08+8.000e-11} {0*vdd}
+ {3.433500e-08} {0*vdd}
+ {3.433500e-08+8.000e-11} {1*vdd}
+ {3.464750e-08} {1*vdd}
+ {3.464750e-08+8.000e-11} {0*vdd}
+ {3.496000e-08} {0*vdd}
+ {3.496000e-08+8.000e-11} {1*vdd}
+ {3.527250e-08} {1*vdd}
+ {3.527250e-08+8.000e-11} {0*vdd}
+ {3.558500e-08} {0*vdd}
+ {3.558500e-08+8.000e-11} {1*vdd}
+ {3.589750e-08} {1*vdd}
+ {3.589750e-08+8.000e-11} {0*vdd}
+ {3.621000e-08} {0*vdd}
+ {3.621000e-08+8.000e-11} {1*vdd}
+ {3.652250e-08} {1*vdd}
+ {3.652250e-08+8.000e-11} {0*vdd}
+ {3.683500e-08} {0*vdd}
+ {3.683500e-08+8.000e-11} {1*vdd}
+ {3.714750e-08} {1*vdd}
+ {3.714750e-08+8.000e-11} {0*vdd}
+ {3.746000e-08} {0*vdd}
+ {3.746000e-08+8.000e-11} {1*vdd}
+ {3.777250e-08} {1*vdd}
+ {3.777250e-08+8.000e-11} {0*vdd}
+ {3.808500e-08} {0*vdd}
+ {3.808500e-08+8.000e-11} {1*vdd}
+ {3.839750e-08} {1*vdd}
+ {3.839750e-08+8.000e-11} {0*vdd}
+ {3.871000e-08} {0*vdd}
+ {3.871000e-08+8.000e-11} {1*vdd}
+ {3.902250e-08} {1*vdd}
+ {3.902250e-08+8.000e-11} {0*vdd}
+ {3.933500e-08} {0*vdd}
+ {3.933500e-08+8.000e-11} {1*vdd}
+ {3.964750e-08} {1*vdd}
+ {3.964750e-08+8.000e-11} {0*vdd}
+ {3.996000e-08} {0*vdd}
+ {3.996000e-08+8.000e-11} {1*vdd}
+ {4.027250e-08} {1*vdd}
+ {4.027250e-08+8.000e-11} {0*vdd}
+ {4.058500e-08} {0*vdd}
+ {4.058500e-08+8.000e-11} {1*vdd}
+ {4.089750e-08} {1*vdd}
+ {4.089750e-08+8.000e-11} {0*vdd}
+ {4.121000e-08} {0*vdd}
+ {4.121000e-08+8.000e-11} {1*vdd}
+ {4.152250e-08} {1*vdd}
+ {4.152250e-08+8.000e-11} {0*vdd})
xbuf_clk8 clk8_drive clk8_source vddb 0 sg13g2_buf_8
vclk8_meter clk8_drive clk8 0

* reset not asserted, the sequencer's flops start by .ic
vrst_n_source rst_n_source 0 {vdd}

* awake throughout
vsleep_source sleep_source 0 0

* synchronous inputs, zero hold after CLK
vce_source ce_source 0 pwl(
+ 0 {1*vdd}
+ {3.568500e-08} {1*vdd}
+ {3.568500e-08+8.000e-11} {0*vdd})
vwe_source we_source 0 pwl(
+ 0 {1*vdd}
+ {6.850000e-10} {1*vdd}
+ {6.850000e-10+8.000e-11} {0*vdd}
+ {5.685000e-09} {0*vdd}
+ {5.685000e-09+8.000e-11} {1*vdd}
+ {1.068500e-08} {1*vdd}
+ {1.068500e-08+8.000e-11} {0*vdd}
+ {1.568500e-08} {0*vdd}
+ {1.568500e-08+8.000e-11} {1*vdd}
+ {2.068500e-08} {1*vdd}
+ {2.068500e-08+8.000e-11} {0*vdd}
+ {2.568500e-08} {0*vdd}
+ {2.568500e-08+8.000e-11} {1*vdd}
+ {3.068500e-08} {1*vdd}
+ {3.068500e-08+8.000e-11} {0*vdd})
va0_source a0_source 0 pwl(
+ 0 {1*vdd}
+ {5.685000e-09} {1*vdd}
+ {5.685000e-09+8.000e-11} {0*vdd}
+ {1.568500e-08} {0*vdd}
+ {1.568500e-08+8.000e-11} {1*vdd}
+ {2.568500e-08} {1*vdd}
+ {2.568500e-08+8.000e-11} {0*vdd})
va1_source a1_source 0 pwl(
+ 0 {0*vdd}
+ {5.685000e-09} {0*vdd}
+ {5.685000e-09+8.000e-11} {1*vdd}
+ {2.568500e-08} {1*vdd}
+ {2.568500e-08+8.000e-11} {0*vdd})
va2_source a2_source 0 pwl(
+ 0 {0*vdd}
+ {5.685000e-09} {0*vdd}
+ {5.685000e-09+8.000e-11} {1*vdd}
+ {2.568500e-08} {1*vdd}
+ {2.568500e-08+8.000e-11} {0*vdd})
va3_source a3_source 0 pwl(
+ 0 {0*vdd}
+ {5.685000e-09} {0*vdd}
+ {5.685000e-09+8.000e-11} {1*vdd}
+ {2.568500e-08} {1*vdd}
+ {2.568500e-08+8.000e-11} {0*vdd})
va4_source a4_source 0 pwl(
+ 0 {0*vdd}
+ {5.685000e-09} {0*vdd}
+ {5.685000e-09+8.000e-11} {1*vdd}
+ {1.568500e-08} {1*vdd}
+ {1.568500e-08+8.000e-11} {0*vdd}
+ {2.568500e-08} {0*vdd}
+ {2.568500e-08+8.000e-11} {1*vdd})
vdin0_source din0_source 0 pwl(
+ 0 {0*vdd}
+ {5.685000e-09} {0*vdd}
+ {5.685000e-09+8.000e-11} {1*vdd}
+ {1.068500e-08} {1*vdd}
+ {1.068500e-08+8.000e-11} {0*vdd}
+ {2.568500e-08} {0*vdd}
+ {2.568500e-08+8.000e-11} {1*vdd}
+ {3.068500e-08} {1*vdd}
+ {3.068500e-08+8.000e-11} {0*vdd})
vdin1_source din1_source 0 pwl(
+ 0 {1*vdd}
+ {6.850000e-10} {1*vdd}
+ {6.850000e-10+8.000e-11} {0*vdd}
+ {2.568500e-08} {0*vdd}
+ {2.568500e-08+8.000e-11} {1*vdd}
+ {3.068500e-08} {1*vdd}
+ {3.068500e-08+8.000e-11} {0*vdd})
vdin2_source din2_source 0 pwl(
+ 0 {0*vdd}
+ {5.685000e-09} {0*vdd}
+ {5.685000e-09+8.000e-11} {1*vdd}
+ {1.068500e-08} {1*vdd}
+ {1.068500e-08+8.000e-11} {0*vdd}
+ {1.568500e-08} {0*vdd}
+ {1.568500e-08+8.000e-11} {1*vdd}
+ {2.068500e-08} {1*vdd}
+ {2.068500e-08+8.000e-11} {0*vdd})
vdin3_source din3_source 0 pwl(
+ 0 {1*vdd}
+ {6.850000e-10} {1*vdd}
+ {6.850000e-10+8.000e-11} {0*vdd}
+ {1.568500e-08} {0*vdd}
+ {1.568500e-08+8.000e-11} {1*vdd}
+ {2.068500e-08} {1*vdd}
+ {2.068500e-08+8.000e-11} {0*vdd})
vdin4_source din4_source 0 pwl(
+ 0 {1*vdd}
+ {6.850000e-10} {1*vdd}
+ {6.850000e-10+8.000e-11} {0*vdd}
+ {1.568500e-08} {0*vdd}
+ {1.568500e-08+8.000e-11} {1*vdd}
+ {2.068500e-08} {1*vdd}
+ {2.068500e-08+8.000e-11} {0*vdd})
vdin5_source din5_source 0 pwl(
+ 0 {0*vdd}
+ {5.685000e-09} {0*vdd}
+ {5.685000e-09+8.000e-11} {1*vdd}
+ {1.068500e-08} {1*vdd}
+ {1.068500e-08+8.000e-11} {0*vdd}
+ {1.568500e-08} {0*vdd}
+ {1.568500e-08+8.000e-11} {1*vdd}
+ {2.068500e-08} {1*vdd}
+ {2.068500e-08+8.000e-11} {0*vdd})
vdin6_source din6_source 0 pwl(
+ 0 {1*vdd}
+ {6.850000e-10} {1*vdd}
+ {6.850000e-10+8.000e-11} {0*vdd}
+ {2.568500e-08} {0*vdd}
+ {2.568500e-08+8.000e-11} {1*vdd}
+ {3.068500e-08} {1*vdd}
+ {3.068500e-08+8.000e-11} {0*vdd})
vdin7_source din7_source 0 pwl(
+ 0 {0*vdd}
+ {5.685000e-09} {0*vdd}
+ {5.685000e-09+8.000e-11} {1*vdd}
+ {1.068500e-08} {1*vdd}
+ {1.068500e-08+8.000e-11} {0*vdd}
+ {2.568500e-08} {0*vdd}
+ {2.568500e-08+8.000e-11} {1*vdd}
+ {3.068500e-08} {1*vdd}
+ {3.068500e-08+8.000e-11} {0*vdd})

* static sense_step pins
vsense_step0_source sense_step0_source 0 {vdd*(sense_step-2-2*floor((sense_step-2)/2))}
vsense_step1_source sense_step1_source 0 {vdd*floor((sense_step-2)/2)}

* initial cell and output latch contents
.ic v(xsram.xcore.xcell_0_0_q)={1*vdd} v(xsram.xcore.xcell_0_0_qb)={0*vdd}
.ic v(xsram.xcore.xcell_0_1_q)={1*vdd} v(xsram.xcore.xcell_0_1_qb)={0*vdd}
.ic v(xsram.xcore.xcell_0_2_q)={1*vdd} v(xsram.xcore.xcell_0_2_qb)={0*vdd}
.ic v(xsram.xcore.xcell_0_3_q)={1*vdd} v(xsram.xcore.xcell_0_3_qb)={0*vdd}
.ic v(xsram.xcore.xcell_0_4_q)={1*vdd} v(xsram.xcore.xcell_0_4_qb)={0*vdd}
.ic v(xsram.xcore.xcell_0_5_q)={1*vdd} v(xsram.xcore.xcell_0_5_qb)={0*vdd}
.ic v(xsram.xcore.xcell_0_6_q)={1*vdd} v(xsram.xcore.xcell_0_6_qb)={0*vdd}
.ic v(xsram.xcore.xcell_0_7_q)={1*vdd} v(xsram.xcore.xcell_0_7_qb)={0*vdd}
.ic v(xsram.xcore.xcell_0_8_q)={1*vdd} v(xsram.xcore.xcell_0_8_qb)={0*vdd}
.ic v(xsram.xcore.xcell_0_9_q)={1*vdd} v(xsram.xcore.xcell_0_9_qb)={0*vdd}
.ic v(xsram.xcore.xcell_0_10_q)={1*vdd} v(xsram.xcore.xcell_0_10_qb)={0*vdd}
.ic v(xsram.xcore.xcell_0_11_q)={1*vdd} v(xsram.xcore.xcell_0_11_qb)={0*vdd}
.ic v(xsram.xcore.xcell_0_12_q)={1*vdd} v(xsram.xcore.xcell_0_12_qb)={0*vdd}
.ic v(xsram.xcore.xcell_0_13_q)={1*vdd} v(xsram.xcore.xcell_0_13_qb)={0*vdd}
.ic v(xsram.xcore.xcell_0_14_q)={1*vdd} v(xsram.xcore.xcell_0_14_qb)={0*vdd}
.ic v(xsram.xcore.xcell_0_15_q)={1*vdd} v(xsram.xcore.xcell_0_15_qb)={0*vdd}
.ic v(xsram.xcore.xcell_7_0_q)={1*vdd} v(xsram.xcore.xcell_7_0_qb)={0*vdd}
.ic v(xsram.xcore.xcell_7_1_q)={1*vdd} v(xsram.xcore.xcell_7_1_qb)={0*vdd}
.ic v(xsram.xcore.xcell_7_2_q)={1*vdd} v(xsram.xcore.xcell_7_2_qb)={0*vdd}
.ic v(xsram.xcore.xcell_7_3_q)={1*vdd} v(xsram.xcore.xcell_7_3_qb)={0*vdd}
.ic v(xsram.xcore.xcell_7_4_q)={1*vdd} v(xsram.xcore.xcell_7_4_qb)={0*vdd}
.ic v(xsram.xcore.xcell_7_5_q)={1*vdd} v(xsram.xcore.xcell_7_5_qb)={0*vdd}
.ic v(xsram.xcore.xcell_7_6_q)={1*vdd} v(xsram.xcore.xcell_7_6_qb)={0*vdd}
.ic v(xsram.xcore.xcell_7_7_q)={1*vdd} v(xsram.xcore.xcell_7_7_qb)={0*vdd}
.ic v(xsram.xcore.xcell_7_8_q)={1*vdd} v(xsram.xcore.xcell_7_8_qb)={0*vdd}
.ic v(xsram.xcore.xcell_7_9_q)={1*vdd} v(xsram.xcore.xcell_7_9_qb)={0*vdd}
.ic v(xsram.xcore.xcell_7_10_q)={1*vdd} v(xsram.xcore.xcell_7_10_qb)={0*vdd}
.ic v(xsram.xcore.xcell_7_11_q)={1*vdd} v(xsram.xcore.xcell_7_11_qb)={0*vdd}
.ic v(xsram.xcore.xcell_7_12_q)={1*vdd} v(xsram.xcore.xcell_7_12_qb)={0*vdd}
.ic v(xsram.xcore.xcell_7_13_q)={1*vdd} v(xsram.xcore.xcell_7_13_qb)={0*vdd}
.ic v(xsram.xcore.xcell_7_14_q)={1*vdd} v(xsram.xcore.xcell_7_14_qb)={0*vdd}
.ic v(xsram.xcore.xcell_7_15_q)={1*vdd} v(xsram.xcore.xcell_7_15_qb)={0*vdd}
.ic v(xsram.xcore.xcell_8_0_q)={1*vdd} v(xsram.xcore.xcell_8_0_qb)={0*vdd}
.ic v(xsram.xcore.xcell_8_1_q)={1*vdd} v(xsram.xcore.xcell_8_1_qb)={0*vdd}
.ic v(xsram.xcore.xcell_8_2_q)={1*vdd} v(xsram.xcore.xcell_8_2_qb)={0*vdd}
.ic v(xsram.xcore.xcell_8_3_q)={1*vdd} v(xsram.xcore.xcell_8_3_qb)={0*vdd}
.ic v(xsram.xcore.xcell_8_4_q)={1*vdd} v(xsram.xcore.xcell_8_4_qb)={0*vdd}
.ic v(xsram.xcore.xcell_8_5_q)={1*vdd} v(xsram.xcore.xcell_8_5_qb)={0*vdd}
.ic v(xsram.xcore.xcell_8_6_q)={1*vdd} v(xsram.xcore.xcell_8_6_qb)={0*vdd}
.ic v(xsram.xcore.xcell_8_7_q)={1*vdd} v(xsram.xcore.xcell_8_7_qb)={0*vdd}
.ic v(xsram.xcore.xcell_8_8_q)={1*vdd} v(xsram.xcore.xcell_8_8_qb)={0*vdd}
.ic v(xsram.xcore.xcell_8_9_q)={1*vdd} v(xsram.xcore.xcell_8_9_qb)={0*vdd}
.ic v(xsram.xcore.xcell_8_10_q)={1*vdd} v(xsram.xcore.xcell_8_10_qb)={0*vdd}
.ic v(xsram.xcore.xcell_8_11_q)={1*vdd} v(xsram.xcore.xcell_8_11_qb)={0*vdd}
.ic v(xsram.xcore.xcell_8_12_q)={1*vdd} v(xsram.xcore.xcell_8_12_qb)={0*vdd}
.ic v(xsram.xcore.xcell_8_13_q)={1*vdd} v(xsram.xcore.xcell_8_13_qb)={0*vdd}
.ic v(xsram.xcore.xcell_8_14_q)={1*vdd} v(xsram.xcore.xcell_8_14_qb)={0*vdd}
.ic v(xsram.xcore.xcell_8_15_q)={1*vdd} v(xsram.xcore.xcell_8_15_qb)={0*vdd}
.ic v(xsram.xcore.xcell_15_0_q)={1*vdd} v(xsram.xcore.xcell_15_0_qb)={0*vdd}
.ic v(xsram.xcore.xcell_15_1_q)={1*vdd} v(xsram.xcore.xcell_15_1_qb)={0*vdd}
.ic v(xsram.xcore.xcell_15_2_q)={1*vdd} v(xsram.xcore.xcell_15_2_qb)={0*vdd}
.ic v(xsram.xcore.xcell_15_3_q)={1*vdd} v(xsram.xcore.xcell_15_3_qb)={0*vdd}
.ic v(xsram.xcore.xcell_15_4_q)={1*vdd} v(xsram.xcore.xcell_15_4_qb)={0*vdd}
.ic v(xsram.xcore.xcell_15_5_q)={1*vdd} v(xsram.xcore.xcell_15_5_qb)={0*vdd}
.ic v(xsram.xcore.xcell_15_6_q)={1*vdd} v(xsram.xcore.xcell_15_6_qb)={0*vdd}
.ic v(xsram.xcore.xcell_15_7_q)={1*vdd} v(xsram.xcore.xcell_15_7_qb)={0*vdd}
.ic v(xsram.xcore.xcell_15_8_q)={1*vdd} v(xsram.xcore.xcell_15_8_qb)={0*vdd}
.ic v(xsram.xcore.xcell_15_9_q)={1*vdd} v(xsram.xcore.xcell_15_9_qb)={0*vdd}
.ic v(xsram.xcore.xcell_15_10_q)={1*vdd} v(xsram.xcore.xcell_15_10_qb)={0*vdd}
.ic v(xsram.xcore.xcell_15_11_q)={1*vdd} v(xsram.xcore.xcell_15_11_qb)={0*vdd}
.ic v(xsram.xcore.xcell_15_12_q)={1*vdd} v(xsram.xcore.xcell_15_12_qb)={0*vdd}
.ic v(xsram.xcore.xcell_15_13_q)={1*vdd} v(xsram.xcore.xcell_15_13_qb)={0*vdd}
.ic v(xsram.xcore.xcell_15_14_q)={1*vdd} v(xsram.xcore.xcell_15_14_qb)={0*vdd}
.ic v(xsram.xcore.xcell_15_15_q)={1*vdd} v(xsram.xcore.xcell_15_15_qb)={0*vdd}
.ic v(xsram.xio.xlatch0.hold)=0 v(xsram.xio.xlatch0.hold_b)={vdd}
.ic v(xsram.xio.xlatch1.hold)=0 v(xsram.xio.xlatch1.hold_b)={vdd}
.ic v(xsram.xio.xlatch2.hold)=0 v(xsram.xio.xlatch2.hold_b)={vdd}
.ic v(xsram.xio.xlatch3.hold)=0 v(xsram.xio.xlatch3.hold_b)={vdd}
.ic v(xsram.xio.xlatch4.hold)=0 v(xsram.xio.xlatch4.hold_b)={vdd}
.ic v(xsram.xio.xlatch5.hold)=0 v(xsram.xio.xlatch5.hold_b)={vdd}
.ic v(xsram.xio.xlatch6.hold)=0 v(xsram.xio.xlatch6.hold_b)={vdd}
.ic v(xsram.xio.xlatch7.hold)=0 v(xsram.xio.xlatch7.hold_b)={vdd}

* sequencer out of reset, no command, step register at step 0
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
