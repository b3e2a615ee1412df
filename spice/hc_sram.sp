* hc_sram: 256-bit macro, 32 words of 8 bits, with its sequencer
* a0 is the column (mux) bit, a4..a1 the row. The array (cells and precharge
* row), the periphery and the sequencer each have their own supply pin, vdd_array,
* vdd and vdd_seq, so that the current of each is measured apart.

.subckt hc_sram clk clk8 rst_n ce we a0 a1 a2 a3 a4 din0 din1 din2 din3 din4 din5 din6 din7
+ sense_step0 sense_step1 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 vdd_array vdd vdd_seq vss

* CLK through a delay cell, so that the step register never samples its rise on a clk8 edge
xdelay_clk clk_d clk vdd_seq vss sg13g2_dlygate4sd2_1

* sequencer: the routed netlist, or its RTL in co-simulation
xseq clk clk8 clk_d rst_n ce we a0 a1 a2 a3 a4 din0 din1 din2 din3 din4 din5 din6 din7
+ sense_step0 sense_step1 addr_q0 addr_q1 addr_q2 addr_q3 addr_q4
+ din_q0 din_q1 din_q2 din_q3 din_q4 din_q5 din_q6 din_q7
+ precharge_b wl_en write_en sense_en vdd_seq vss hc_sequencer

* control buffers
xbuf_precharge precharge_b precharge_bi vdd vss hc_ctlbuf
xbuf_wl_en wl_en wl_eni vdd vss hc_ctlbuf
xbuf_write_en write_en write_eni vdd vss hc_ctlbuf
xbuf_sense_en sense_en sense_eni vdd vss hc_ctlbuf

* column select and row decoder
xcolsel addr_q0 sel0 sel0_b sel1 sel1_b vdd vss hc_colsel
xrowdec addr_q1 addr_q2 addr_q3 addr_q4 wl_eni wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss hc_rowdec

* array and precharge row. Benches that address only rows 0, 7, 8 and 15 set
* core_loads and take hc_core_loads, the extracted core with the other rows'
* cells reduced to their access devices on held storage nodes.
.if (core_loads == 1)
xcore bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 precharge_bi vdd_array vss hc_core_loads
.else
xcore bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 precharge_bi vdd_array vss hc_core
.endif

* bit slices
xio bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ sel0 sel0_b sel1 sel1_b din_q0 din_q1 din_q2 din_q3 din_q4 din_q5 din_q6 din_q7 write_eni sense_eni
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 vdd vss hc_io

* estimated wire loads
* precharge_b, sense_en, write_en and the mux selects cross all 16 columns (61 um, 0.15 fF/um)
xcprecharge precharge_bi vss cparasitic c=9f
xcsense sense_eni vss cparasitic c=9f
xcwrite write_eni vss cparasitic c=9f
xcsel0 sel0 vss cparasitic c=9f
xcsel0b sel0_b vss cparasitic c=9f
xcsel1 sel1 vss cparasitic c=9f
xcsel1b sel1_b vss cparasitic c=9f
* wl_en runs from the control corner to the decoder
xcwlen wl_eni vss cparasitic c=3f

.ends hc_sram
