* model_control: the routed sequencer and its sleep control driving the control buffers, clk8 step edge to sense_en at its buffer output
.param edge=80p
.param step=625p
.param period={8*step}
.param first=@FIRST@

* supply
vdd_bench vdd 0 {vdd}

* clocks from one generator, rising together, each through a kit buffer
vclk8_source clk8_source 0 pulse(0 {vdd} {first-edge/2} {edge} {edge} {step/2-edge} {step})
vclk_source clk_source 0 pulse(0 {vdd} {first-edge/2} {edge} {edge} {period/2-edge} {period})
xbuf_clk8 clk8 clk8_source vdd 0 sg13g2_buf_8
xbuf_clk clk clk_source vdd 0 sg13g2_buf_8

* CLK to the sequencer through the kit delay cell, as in the macro
xdelay clk_d clk vdd 0 @DELAY_CELL@

* reset released in the middle of step 3, then reads of word 31 in every cycle
vrst_n_source rst_n_source 0 pwl(0 0 {first+3.5*step} 0 {first+3.5*step+edge} {vdd})
xbuf_rst_n rst_n rst_n_source vdd 0 sg13g2_buf_2
xbuf_sleep sleep 0 vdd 0 sg13g2_buf_2
xbuf_ce ce vdd vdd 0 sg13g2_buf_2
xbuf_we we 0 vdd 0 sg13g2_buf_2
xbuf_addr0 addr0 vdd vdd 0 sg13g2_buf_2
xbuf_addr1 addr1 vdd vdd 0 sg13g2_buf_2
xbuf_addr2 addr2 vdd vdd 0 sg13g2_buf_2
xbuf_addr3 addr3 vdd vdd 0 sg13g2_buf_2
xbuf_addr4 addr4 vdd vdd 0 sg13g2_buf_2
xbuf_din0 din0 0 vdd 0 sg13g2_buf_2
xbuf_din1 din1 0 vdd 0 sg13g2_buf_2
xbuf_din2 din2 0 vdd 0 sg13g2_buf_2
xbuf_din3 din3 0 vdd 0 sg13g2_buf_2
xbuf_din4 din4 0 vdd 0 sg13g2_buf_2
xbuf_din5 din5 0 vdd 0 sg13g2_buf_2
xbuf_din6 din6 0 vdd 0 sg13g2_buf_2
xbuf_din7 din7 0 vdd 0 sg13g2_buf_2
xbuf_sense_step0 sense_step0 @SENSE_STEP0@ vdd 0 sg13g2_buf_2
xbuf_sense_step1 sense_step1 @SENSE_STEP1@ vdd 0 sg13g2_buf_2

* the sequencer and its sleep control
xsleepctl clk rst_n sleep ce asleep clear_n running vdd 0 hc_sleepctl
xsequencer clk clk8 clk_d clear_n running ce we addr0 addr1 addr2 addr3 addr4
+ din0 din1 din2 din3 din4 din5 din6 din7 sense_step0 sense_step1
+ addr_q0 addr_q1 addr_q2 addr_q3 addr_q4 din_q0 din_q1 din_q2 din_q3 din_q4 din_q5 din_q6 din_q7
+ precharge_b wl_en write_en sense_en vdd 0 hc_sequencer

* control buffers and wire loads, as in hc_sram
xbuf_precharge precharge_b precharge_bi vdd 0 0 hc_ctlbuf
xbuf_wl_en wl_en wl_eni vdd 0 0 hc_ctlbuf
xbuf_write_en write_en write_eni vdd 0 0 hc_ctlbuf
xbuf_sense_en sense_en sense_eni vdd 0 0 hc_ctlbuf
xcprecharge precharge_bi 0 cparasitic c=9f
xcsense sense_eni 0 cparasitic c=9f
xcwrite write_eni 0 cparasitic c=9f
xcwlen wl_eni 0 cparasitic c=3f

* next stages: column select, row decoder, precharge row and the eight bit slices
* The data lines are tied to the rails, so that the sense amplifiers resolve at
* once and never sit metastable, which would cost the solver thousands of steps.
xcolsel addr_q0 sel0 sel0_b sel1 sel1_b vdd 0 hc_colsel
xrowdec addr_q1 addr_q2 addr_q3 addr_q4 wl_eni wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 0 hc_rowdec
xprecharge0 vdd vdd precharge_bi vdd hc_precharge
xprecharge1 vdd vdd precharge_bi vdd hc_precharge
xprecharge2 vdd vdd precharge_bi vdd hc_precharge
xprecharge3 vdd vdd precharge_bi vdd hc_precharge
xprecharge4 vdd vdd precharge_bi vdd hc_precharge
xprecharge5 vdd vdd precharge_bi vdd hc_precharge
xprecharge6 vdd vdd precharge_bi vdd hc_precharge
xprecharge7 vdd vdd precharge_bi vdd hc_precharge
xprecharge8 vdd vdd precharge_bi vdd hc_precharge
xprecharge9 vdd vdd precharge_bi vdd hc_precharge
xprecharge10 vdd vdd precharge_bi vdd hc_precharge
xprecharge11 vdd vdd precharge_bi vdd hc_precharge
xprecharge12 vdd vdd precharge_bi vdd hc_precharge
xprecharge13 vdd vdd precharge_bi vdd hc_precharge
xprecharge14 vdd vdd precharge_bi vdd hc_precharge
xprecharge15 vdd vdd precharge_bi vdd hc_precharge
xwrite0 din_q0 write_eni vdd 0 vdd 0 hc_writedrv
xsense0 vdd 0 sense_eni write_eni q0 qb0 vdd 0 vdd hc_senseamp
xlatch0 q0 qb0 sense_eni dout0 vdd 0 hc_outlatch
xcdout0 dout0 0 cparasitic c=10f
xwrite1 din_q1 write_eni vdd 0 vdd 0 hc_writedrv
xsense1 vdd 0 sense_eni write_eni q1 qb1 vdd 0 vdd hc_senseamp
xlatch1 q1 qb1 sense_eni dout1 vdd 0 hc_outlatch
xcdout1 dout1 0 cparasitic c=10f
xwrite2 din_q2 write_eni vdd 0 vdd 0 hc_writedrv
xsense2 vdd 0 sense_eni write_eni q2 qb2 vdd 0 vdd hc_senseamp
xlatch2 q2 qb2 sense_eni dout2 vdd 0 hc_outlatch
xcdout2 dout2 0 cparasitic c=10f
xwrite3 din_q3 write_eni vdd 0 vdd 0 hc_writedrv
xsense3 vdd 0 sense_eni write_eni q3 qb3 vdd 0 vdd hc_senseamp
xlatch3 q3 qb3 sense_eni dout3 vdd 0 hc_outlatch
xcdout3 dout3 0 cparasitic c=10f
xwrite4 din_q4 write_eni vdd 0 vdd 0 hc_writedrv
xsense4 vdd 0 sense_eni write_eni q4 qb4 vdd 0 vdd hc_senseamp
xlatch4 q4 qb4 sense_eni dout4 vdd 0 hc_outlatch
xcdout4 dout4 0 cparasitic c=10f
xwrite5 din_q5 write_eni vdd 0 vdd 0 hc_writedrv
xsense5 vdd 0 sense_eni write_eni q5 qb5 vdd 0 vdd hc_senseamp
xlatch5 q5 qb5 sense_eni dout5 vdd 0 hc_outlatch
xcdout5 dout5 0 cparasitic c=10f
xwrite6 din_q6 write_eni vdd 0 vdd 0 hc_writedrv
xsense6 vdd 0 sense_eni write_eni q6 qb6 vdd 0 vdd hc_senseamp
xlatch6 q6 qb6 sense_eni dout6 vdd 0 hc_outlatch
xcdout6 dout6 0 cparasitic c=10f
xwrite7 din_q7 write_eni vdd 0 vdd 0 hc_writedrv
xsense7 vdd 0 sense_eni write_eni q7 qb7 vdd 0 vdd hc_senseamp
xlatch7 q7 qb7 sense_eni dout7 vdd 0 hc_outlatch
xcdout7 dout7 0 cparasitic c=10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(clk8) v(clk_d) v(sense_eni) v(wl_eni)
tran 10p @STOP@
wrdata model_control.dat v(clk) v(clk8) v(clk_d) v(sense_eni) v(wl_eni)
.endc
.end
