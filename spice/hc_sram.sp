* hc_sram: 256-bit macro, 32 words of 8 bits, with its sequencer
* a0 is the column (mux) bit, a4..a1 the row. The array (cells and precharge
* row), the periphery and the sequencer each have their own supply pin, vdd_array,
* vdd and vdd_seq, so that the current of each is measured apart. While asleep
* the periphery's rail vvdd and the sequencer's rail vvdd_seq are switched off
* by headers; the array and hc_sleepctl stay on the pins.

.subckt hc_sram clk clk8 rst_n ce we a0 a1 a2 a3 a4 din0 din1 din2 din3 din4 din5 din6 din7
+ sense_step0 sense_step1 sleep dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 vdd_array vdd vdd_seq vss

* sleep register and reset synchroniser, on the kept vdd_seq
xsleepctl clk rst_n sleep ce asleep clear_n running vdd_seq vss hc_sleepctl
* The control buffers and the wordline drivers hold their outputs low while
* the sequencer is cleared, so the switched rail's ramp at wake raises no
* control, and no wordline floats in sleep.
xinv_clear clear clear_n vdd_seq vss sg13g2_inv_1

* power switches
* Each header's gate is driven from the kept side of its own rail. Two
* headers on each rail keep the droop near 45 mV at ss, -20 C: with one, the
* sequencer's timing and the output latches' edges lost 0.03 to 0.5 ns.
xdrive_seq asleep_seq asleep vdd_seq vss sg13g2_buf_4
xheader_seq0 asleep_seq vdd_seq vvdd_seq vss hc_header
xheader_seq1 asleep_seq vdd_seq vvdd_seq vss hc_header
xdrive_periphery asleep_periphery asleep vdd vss sg13g2_buf_4
xheader_periphery0 asleep_periphery vdd vvdd vss hc_header
xheader_periphery1 asleep_periphery vdd vvdd vss hc_header

* decoupling on the switched rails, MIM above the periphery, so that the
* headers carry the average current and the decoupling the edges
xdecap_seq0 vvdd_seq vss cap_cmim w=30u l=30u
xdecap_seq1 vvdd_seq vss cap_cmim w=30u l=30u
xdecap_periphery0 vvdd vss cap_cmim w=30u l=30u
xdecap_periphery1 vvdd vss cap_cmim w=30u l=30u
xdecap_periphery2 vvdd vss cap_cmim w=30u l=30u
xdecap_periphery3 vvdd vss cap_cmim w=30u l=30u

* CLK through a delay cell, so that the step register never samples its rise on a clk8 edge
xdelay_clk clk_d clk vvdd_seq vss sg13g2_dlygate4sd2_1

* sequencer: the routed netlist, or its RTL in co-simulation
xseq clk clk8 clk_d clear_n running ce we a0 a1 a2 a3 a4 din0 din1 din2 din3 din4 din5 din6 din7
+ sense_step0 sense_step1 addr_q0 addr_q1 addr_q2 addr_q3 addr_q4
+ din_q0 din_q1 din_q2 din_q3 din_q4 din_q5 din_q6 din_q7
+ precharge_b wl_en write_en sense_en vvdd_seq vss hc_sequencer

* control buffers
xbuf_precharge precharge_b precharge_bi vvdd vss clear hc_ctlbuf
xbuf_wl_en wl_en wl_eni vvdd vss clear hc_ctlbuf
xbuf_write_en write_en write_eni vvdd vss clear hc_ctlbuf
xbuf_sense_en sense_en sense_eni vvdd vss clear hc_ctlbuf

* column select and row decoder
xcolsel addr_q0 sel0 sel0_b sel1 sel1_b vvdd vss hc_colsel
xrowdec addr_q1 addr_q2 addr_q3 addr_q4 wl_eni wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vvdd vss clear hc_rowdec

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
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 vdd vvdd vss hc_io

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
