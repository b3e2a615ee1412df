* hc_sequencer as its RTL, co-simulated in Icarus through d_cosim
* The deck defines the d_cosim model hc_sequencer_rtl. Bridges switch in 1 ps,
* since their 1 ns defaults are longer than a third of a step, and the digital
* outputs reach the macro through kit buffers, never straight from a bridge.

.subckt hc_sequencer clk clk8 clk_d clear_n running ce we addr0 addr1 addr2 addr3 addr4
+ din0 din1 din2 din3 din4 din5 din6 din7 sense_step0 sense_step1
+ addr_q0 addr_q1 addr_q2 addr_q3 addr_q4 din_q0 din_q1 din_q2 din_q3 din_q4 din_q5 din_q6 din_q7
+ precharge_b wl_en write_en sense_en vdd vss

* into the digital domain, in the module's port order, vectors from the top bit
ain [clk clk8 clk_d clear_n running ce we addr4 addr3 addr2 addr1 addr0
+ din7 din6 din5 din4 din3 din2 din1 din0 sense_step1 sense_step0]
+ [d_clk d_clk8 d_clk_d d_clear_n d_running d_ce d_we d_addr4 d_addr3 d_addr2 d_addr1 d_addr0
+ d_din7 d_din6 d_din5 d_din4 d_din3 d_din2 d_din1 d_din0 d_sense_step1 d_sense_step0] input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* the RTL
artl [d_clk d_clk8 d_clk_d d_clear_n d_running d_ce d_we d_addr4 d_addr3 d_addr2 d_addr1 d_addr0
+ d_din7 d_din6 d_din5 d_din4 d_din3 d_din2 d_din1 d_din0 d_sense_step1 d_sense_step0]
+ [d_addr_q4 d_addr_q3 d_addr_q2 d_addr_q1 d_addr_q0
+ d_din_q7 d_din_q6 d_din_q5 d_din_q4 d_din_q3 d_din_q2 d_din_q1 d_din_q0
+ d_precharge_b d_wl_en d_write_en d_sense_en] null hc_sequencer_rtl

* back to levels
aout [d_addr_q4 d_addr_q3 d_addr_q2 d_addr_q1 d_addr_q0
+ d_din_q7 d_din_q6 d_din_q5 d_din_q4 d_din_q3 d_din_q2 d_din_q1 d_din_q0
+ d_precharge_b d_wl_en d_write_en d_sense_en]
+ [b_addr_q4 b_addr_q3 b_addr_q2 b_addr_q1 b_addr_q0
+ b_din_q7 b_din_q6 b_din_q5 b_din_q4 b_din_q3 b_din_q2 b_din_q1 b_din_q0
+ b_precharge_b b_wl_en b_write_en b_sense_en] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1p t_fall=1p

* kit buffers, as the routed netlist's output cells
xbuf_addr_q0 addr_q0 b_addr_q0 vdd vss sg13g2_buf_2
xbuf_addr_q1 addr_q1 b_addr_q1 vdd vss sg13g2_buf_2
xbuf_addr_q2 addr_q2 b_addr_q2 vdd vss sg13g2_buf_2
xbuf_addr_q3 addr_q3 b_addr_q3 vdd vss sg13g2_buf_2
xbuf_addr_q4 addr_q4 b_addr_q4 vdd vss sg13g2_buf_2
xbuf_din_q0 din_q0 b_din_q0 vdd vss sg13g2_buf_2
xbuf_din_q1 din_q1 b_din_q1 vdd vss sg13g2_buf_2
xbuf_din_q2 din_q2 b_din_q2 vdd vss sg13g2_buf_2
xbuf_din_q3 din_q3 b_din_q3 vdd vss sg13g2_buf_2
xbuf_din_q4 din_q4 b_din_q4 vdd vss sg13g2_buf_2
xbuf_din_q5 din_q5 b_din_q5 vdd vss sg13g2_buf_2
xbuf_din_q6 din_q6 b_din_q6 vdd vss sg13g2_buf_2
xbuf_din_q7 din_q7 b_din_q7 vdd vss sg13g2_buf_2
xbuf_precharge_b precharge_b b_precharge_b vdd vss sg13g2_buf_4
xbuf_wl_en wl_en b_wl_en vdd vss sg13g2_buf_4
xbuf_write_en write_en b_write_en vdd vss sg13g2_buf_4
xbuf_sense_en sense_en b_sense_en vdd vss sg13g2_buf_4

.ends hc_sequencer
