* power: the macro alone at 200 MHz, alternating write and read
.include spice/hc_core.sp
.include spice/hc_rowdec.sp
.include spice/hc_io.sp
.include spice/hc_sram.sp
.include benches/power_stimulus.sp
.include benches/macro_drive.sp

.tran 20p {stop_time}

.control
* set launch so that every control reaches its pin the arrival time after CLK
tran 10p 2.2n
meas tran probe_delay trig v(probe_source) val=$&half rise=1 targ v(probe_pin) val=$&half rise=1
meas tran clock_delay trig v(clk_source) val=$&half rise=1 targ v(clk) val=$&half rise=1
let launch_value = arrival + clock_delay - half_edge - probe_delay
alterparam launch = $&launch_value
reset

save time v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) i(vdd_macro)
run
set wr_singlescale
set wr_vecnames
wrdata power.dat v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) i(vdd_macro)
.endc
.end
