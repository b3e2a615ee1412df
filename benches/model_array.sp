* model_array: wordline decode to the far row, and the far cell's read current and bitline capacitance
.param edge=80p
.param extra=@EXTRA_LOW@

* supply
vdd_bench vdd 0 {vdd}

* wl_en and precharge_b through their control buffers, with the macro's wire loads
xbuf_wl_en_source wl_en wl_en_source vdd 0 sg13g2_buf_4
xbuf_wl_en wl_en wl_eni vdd 0 0 hc_ctlbuf
xcwlen wl_eni 0 cparasitic c=3f
xbuf_precharge_source precharge_b precharge_b_source vdd 0 sg13g2_buf_4
xbuf_precharge precharge_b precharge_bi vdd 0 0 hc_ctlbuf
xcprecharge precharge_bi 0 cparasitic c=9f

* precharge off and wl_en up on one edge at 0.1 ns, as at step 1
vprecharge_b precharge_b_source 0 pwl(0 0 0.1n 0 {0.1n+edge} {vdd})
vwl_en wl_en_source 0 pwl(0 0 0.1n 0 {0.1n+edge} {vdd})

* row 15 addressed
xbuf_a1 a1 vdd vdd 0 sg13g2_buf_2
xbuf_a2 a2 vdd vdd 0 sg13g2_buf_2
xbuf_a3 a3 vdd vdd 0 sg13g2_buf_2
xbuf_a4 a4 vdd vdd 0 sg13g2_buf_2
xrowdec a1 a2 a3 a4 wl_eni wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 0 hc_rowdec

* drawn core, xcell_15_15 holding 0 and every other cell 1
xcore bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ precharge_bi vdd 0 hc_core
@CELLS@

* known load added to bl15
xcextra bl15 0 cparasitic c={extra}

* bit-7 slice on columns 14 and 15, column 15 selected, idle
xbuf_a0 a0 vdd vdd 0 sg13g2_buf_2
xcolsel a0 sel0 sel0_b sel1 sel1_b vdd 0 hc_colsel
xmux bl14 blb14 bl15 blb15 sel0 sel0_b sel1 sel1_b dl dlb vdd 0 hc_colmux
xwrite 0 0 dl dlb vdd 0 hc_writedrv
xsense dl dlb 0 0 sa_q sa_qb vdd 0 vdd hc_senseamp
xcdl dl 0 cparasitic c=1.5f
xcdlb dlb 0 cparasitic c=1.5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(wl_eni) v(wl15) v(precharge_bi) v(bl15) v(blb15)
tran 10p 1.1n
wrdata model_array_low.dat v(wl_eni) v(wl15) v(precharge_bi) v(bl15) v(blb15)
alterparam extra=@EXTRA_HIGH@
reset
save v(wl_eni) v(wl15) v(precharge_bi) v(bl15) v(blb15)
tran 10p 1.1n
wrdata model_array_high.dat v(wl_eni) v(wl15) v(precharge_bi) v(bl15) v(blb15)
.endc
.end
