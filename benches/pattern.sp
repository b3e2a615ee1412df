* pattern: eight words written and read back through the whole macro
.include spice/hc_core.sp
.include spice/hc_rowdec.sp
.include spice/hc_io.sp
.include spice/hc_sram.sp
.include benches/pattern_stimulus.sp
.include benches/macro_drive.sp

.tran 50p {stop_time}

.control
* set launch so that every control reaches its pin the arrival time after CLK
tran 10p 2.2n
meas tran probe_delay trig v(probe_source) val=$&half rise=1 targ v(probe_pin) val=$&half rise=1
meas tran clock_delay trig v(clk_source) val=$&half rise=1 targ v(clk) val=$&half rise=1
let launch_value = arrival + clock_delay - half_edge - probe_delay
alterparam launch = $&launch_value
reset

save time v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(xsram.wl0) v(xsram.wl1) v(xsram.wl2) v(xsram.wl3) v(xsram.wl4) v(xsram.wl5) v(xsram.wl6) v(xsram.wl7)
+ v(xsram.wl8) v(xsram.wl9) v(xsram.wl10) v(xsram.wl11) v(xsram.wl12) v(xsram.wl13) v(xsram.wl14) v(xsram.wl15)
run
set wr_singlescale
set wr_vecnames
wrdata pattern.dat v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(xsram.wl0) v(xsram.wl1) v(xsram.wl2) v(xsram.wl3) v(xsram.wl4) v(xsram.wl5) v(xsram.wl6) v(xsram.wl7)
+ v(xsram.wl8) v(xsram.wl9) v(xsram.wl10) v(xsram.wl11) v(xsram.wl12) v(xsram.wl13) v(xsram.wl14) v(xsram.wl15)
.endc
.end
