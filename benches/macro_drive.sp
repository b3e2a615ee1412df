* hc_sram driven as a processor drives it: kit buffers after every source, loaded outputs
* Included by the pattern, access, power and leakage testbenches after their stimulus.

* supplies: the array, the periphery, the sequencer and the bench, each on its own source
vdd_array vdd_array 0 {vdd}
vdd_macro vdd 0 {vdd}
vdd_sequencer vdd_seq 0 {vdd}
vdd_bench vddb 0 {vdd}

* CLK from the clock generator through a kit buffer; clk8's driver comes with the stimulus
* The meters give the charge that the generator puts into the macro's clock
* pins, which the power bench counts with the macro.
xbuf_clk clk_drive clk_source vddb 0 sg13g2_buf_8
vclk_meter clk_drive clk 0

* reset and synchronous inputs, as from the processor's registers
xbuf_rst_n rst_n rst_n_source vddb 0 sg13g2_buf_2
xbuf_ce ce ce_source vddb 0 sg13g2_buf_2
xbuf_we we we_source vddb 0 sg13g2_buf_2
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
xbuf_sense_step0 sense_step0 sense_step0_source vddb 0 sg13g2_buf_2
xbuf_sense_step1 sense_step1 sense_step1_source vddb 0 sg13g2_buf_2
xbuf_sleep sleep sleep_source vddb 0 sg13g2_buf_2

* the macro
xsram clk clk8 rst_n ce we a0 a1 a2 a3 a4 din0 din1 din2 din3 din4 din5 din6 din7
+ sense_step0 sense_step1 sleep dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 vdd_array vdd vdd_seq 0 hc_sram

* 10 fF on each output: a processor input and its wire
xcdout0 dout0 0 cparasitic c=10f
xcdout1 dout1 0 cparasitic c=10f
xcdout2 dout2 0 cparasitic c=10f
xcdout3 dout3 0 cparasitic c=10f
xcdout4 dout4 0 cparasitic c=10f
xcdout5 dout5 0 cparasitic c=10f
xcdout6 dout6 0 cparasitic c=10f
xcdout7 dout7 0 cparasitic c=10f
