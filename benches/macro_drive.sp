* hc_sram with bench-driven controls: kit buffers after every source, loaded outputs
* Included by the pattern and access testbenches after their stimulus.

* supplies: the macro on its own source, so its current can be measured
vdd_macro vdd 0 {vdd}
vdd_bench vddb 0 {vdd}

.csparam half={vdd/2}

* launch probe: the controls' kit buffer and pin load, timed by each deck at its own corner
vprobe_source probe_source 0 pwl(0 0 0.3n 0 0.38n {vdd})
xbuf_probe probe_pin probe_source vddb 0 sg13g2_buf_4
xprobe_load probe_pin probe_out vddb 0 hc_ctlbuf
xcprobe probe_out 0 cparasitic c=60f

* clock reference
xbuf_clk clk clk_source vddb 0 sg13g2_buf_2
xload_clk clk_load clk vddb 0 sg13g2_buf_1

* controls through kit buffers, as the sequencer's output cells will drive them
xbuf_precharge precharge_b precharge_b_source vddb 0 sg13g2_buf_4
xbuf_wl_en wl_en wl_en_source vddb 0 sg13g2_buf_4
xbuf_write_en write_en write_en_source vddb 0 sg13g2_buf_4
xbuf_sense_en sense_en sense_en_source vddb 0 sg13g2_buf_4

* address and data, as from the input registers
xbuf_a0 a0 a0_source vddb 0 sg13g2_buf_2
xbuf_a1 a1 a1_source vddb 0 sg13g2_buf_2
xbuf_a2 a2 a2_source vddb 0 sg13g2_buf_2
xbuf_a3 a3 a3_source vddb 0 sg13g2_buf_2
xbuf_a4 a4 a4_source vddb 0 sg13g2_buf_2
xbuf_din0 din0 din0_source vddb 0 sg13g2_buf_2
xbuf_din1 din1 din1_source vddb 0 sg13g2_buf_2
xbuf_din2 din2 din2_source vddb 0 sg13g2_buf_2
xbuf_din3 din3 din3_source vddb 0 sg13g2_buf_2
xbuf_din4 din4 din4_source vddb 0 sg13g2_buf_2
xbuf_din5 din5 din5_source vddb 0 sg13g2_buf_2
xbuf_din6 din6 din6_source vddb 0 sg13g2_buf_2
xbuf_din7 din7 din7_source vddb 0 sg13g2_buf_2

* the macro
xsram a0 a1 a2 a3 a4 din0 din1 din2 din3 din4 din5 din6 din7
+ precharge_b wl_en write_en sense_en dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 vdd 0 hc_sram

* 10 fF on each output: a processor input and its wire
xcdout0 dout0 0 cparasitic c=10f
xcdout1 dout1 0 cparasitic c=10f
xcdout2 dout2 0 cparasitic c=10f
xcdout3 dout3 0 cparasitic c=10f
xcdout4 dout4 0 cparasitic c=10f
xcdout5 dout5 0 cparasitic c=10f
xcdout6 dout6 0 cparasitic c=10f
xcdout7 dout7 0 cparasitic c=10f
