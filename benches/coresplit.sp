* coresplit: far-cell read onto bl15, split of blb15 over bl15 one 625 ps step after wl15 rises
.param edge=80p

* supply
vdd_bench vdd 0 {vdd}

* drawn core
xcore bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ precharge_b vdd 0 hc_core

* Data: xcell_15_15 holds 0 and discharges bl15, every other cell holds 1, so
* the rest of column 15 leaks onto blb15 against the split. q alone is set;
* qb follows in the operating point.
.ic v(xcore.xcell_0_0.q)={vdd} v(xcore.xcell_0_1.q)={vdd} v(xcore.xcell_0_2.q)={vdd} v(xcore.xcell_0_3.q)={vdd} v(xcore.xcell_0_4.q)={vdd} v(xcore.xcell_0_5.q)={vdd} v(xcore.xcell_0_6.q)={vdd} v(xcore.xcell_0_7.q)={vdd}
+ v(xcore.xcell_0_8.q)={vdd} v(xcore.xcell_0_9.q)={vdd} v(xcore.xcell_0_10.q)={vdd} v(xcore.xcell_0_11.q)={vdd} v(xcore.xcell_0_12.q)={vdd} v(xcore.xcell_0_13.q)={vdd} v(xcore.xcell_0_14.q)={vdd} v(xcore.xcell_0_15.q)={vdd}
.ic v(xcore.xcell_1_0.q)={vdd} v(xcore.xcell_1_1.q)={vdd} v(xcore.xcell_1_2.q)={vdd} v(xcore.xcell_1_3.q)={vdd} v(xcore.xcell_1_4.q)={vdd} v(xcore.xcell_1_5.q)={vdd} v(xcore.xcell_1_6.q)={vdd} v(xcore.xcell_1_7.q)={vdd}
+ v(xcore.xcell_1_8.q)={vdd} v(xcore.xcell_1_9.q)={vdd} v(xcore.xcell_1_10.q)={vdd} v(xcore.xcell_1_11.q)={vdd} v(xcore.xcell_1_12.q)={vdd} v(xcore.xcell_1_13.q)={vdd} v(xcore.xcell_1_14.q)={vdd} v(xcore.xcell_1_15.q)={vdd}
.ic v(xcore.xcell_2_0.q)={vdd} v(xcore.xcell_2_1.q)={vdd} v(xcore.xcell_2_2.q)={vdd} v(xcore.xcell_2_3.q)={vdd} v(xcore.xcell_2_4.q)={vdd} v(xcore.xcell_2_5.q)={vdd} v(xcore.xcell_2_6.q)={vdd} v(xcore.xcell_2_7.q)={vdd}
+ v(xcore.xcell_2_8.q)={vdd} v(xcore.xcell_2_9.q)={vdd} v(xcore.xcell_2_10.q)={vdd} v(xcore.xcell_2_11.q)={vdd} v(xcore.xcell_2_12.q)={vdd} v(xcore.xcell_2_13.q)={vdd} v(xcore.xcell_2_14.q)={vdd} v(xcore.xcell_2_15.q)={vdd}
.ic v(xcore.xcell_3_0.q)={vdd} v(xcore.xcell_3_1.q)={vdd} v(xcore.xcell_3_2.q)={vdd} v(xcore.xcell_3_3.q)={vdd} v(xcore.xcell_3_4.q)={vdd} v(xcore.xcell_3_5.q)={vdd} v(xcore.xcell_3_6.q)={vdd} v(xcore.xcell_3_7.q)={vdd}
+ v(xcore.xcell_3_8.q)={vdd} v(xcore.xcell_3_9.q)={vdd} v(xcore.xcell_3_10.q)={vdd} v(xcore.xcell_3_11.q)={vdd} v(xcore.xcell_3_12.q)={vdd} v(xcore.xcell_3_13.q)={vdd} v(xcore.xcell_3_14.q)={vdd} v(xcore.xcell_3_15.q)={vdd}
.ic v(xcore.xcell_4_0.q)={vdd} v(xcore.xcell_4_1.q)={vdd} v(xcore.xcell_4_2.q)={vdd} v(xcore.xcell_4_3.q)={vdd} v(xcore.xcell_4_4.q)={vdd} v(xcore.xcell_4_5.q)={vdd} v(xcore.xcell_4_6.q)={vdd} v(xcore.xcell_4_7.q)={vdd}
+ v(xcore.xcell_4_8.q)={vdd} v(xcore.xcell_4_9.q)={vdd} v(xcore.xcell_4_10.q)={vdd} v(xcore.xcell_4_11.q)={vdd} v(xcore.xcell_4_12.q)={vdd} v(xcore.xcell_4_13.q)={vdd} v(xcore.xcell_4_14.q)={vdd} v(xcore.xcell_4_15.q)={vdd}
.ic v(xcore.xcell_5_0.q)={vdd} v(xcore.xcell_5_1.q)={vdd} v(xcore.xcell_5_2.q)={vdd} v(xcore.xcell_5_3.q)={vdd} v(xcore.xcell_5_4.q)={vdd} v(xcore.xcell_5_5.q)={vdd} v(xcore.xcell_5_6.q)={vdd} v(xcore.xcell_5_7.q)={vdd}
+ v(xcore.xcell_5_8.q)={vdd} v(xcore.xcell_5_9.q)={vdd} v(xcore.xcell_5_10.q)={vdd} v(xcore.xcell_5_11.q)={vdd} v(xcore.xcell_5_12.q)={vdd} v(xcore.xcell_5_13.q)={vdd} v(xcore.xcell_5_14.q)={vdd} v(xcore.xcell_5_15.q)={vdd}
.ic v(xcore.xcell_6_0.q)={vdd} v(xcore.xcell_6_1.q)={vdd} v(xcore.xcell_6_2.q)={vdd} v(xcore.xcell_6_3.q)={vdd} v(xcore.xcell_6_4.q)={vdd} v(xcore.xcell_6_5.q)={vdd} v(xcore.xcell_6_6.q)={vdd} v(xcore.xcell_6_7.q)={vdd}
+ v(xcore.xcell_6_8.q)={vdd} v(xcore.xcell_6_9.q)={vdd} v(xcore.xcell_6_10.q)={vdd} v(xcore.xcell_6_11.q)={vdd} v(xcore.xcell_6_12.q)={vdd} v(xcore.xcell_6_13.q)={vdd} v(xcore.xcell_6_14.q)={vdd} v(xcore.xcell_6_15.q)={vdd}
.ic v(xcore.xcell_7_0.q)={vdd} v(xcore.xcell_7_1.q)={vdd} v(xcore.xcell_7_2.q)={vdd} v(xcore.xcell_7_3.q)={vdd} v(xcore.xcell_7_4.q)={vdd} v(xcore.xcell_7_5.q)={vdd} v(xcore.xcell_7_6.q)={vdd} v(xcore.xcell_7_7.q)={vdd}
+ v(xcore.xcell_7_8.q)={vdd} v(xcore.xcell_7_9.q)={vdd} v(xcore.xcell_7_10.q)={vdd} v(xcore.xcell_7_11.q)={vdd} v(xcore.xcell_7_12.q)={vdd} v(xcore.xcell_7_13.q)={vdd} v(xcore.xcell_7_14.q)={vdd} v(xcore.xcell_7_15.q)={vdd}
.ic v(xcore.xcell_8_0.q)={vdd} v(xcore.xcell_8_1.q)={vdd} v(xcore.xcell_8_2.q)={vdd} v(xcore.xcell_8_3.q)={vdd} v(xcore.xcell_8_4.q)={vdd} v(xcore.xcell_8_5.q)={vdd} v(xcore.xcell_8_6.q)={vdd} v(xcore.xcell_8_7.q)={vdd}
+ v(xcore.xcell_8_8.q)={vdd} v(xcore.xcell_8_9.q)={vdd} v(xcore.xcell_8_10.q)={vdd} v(xcore.xcell_8_11.q)={vdd} v(xcore.xcell_8_12.q)={vdd} v(xcore.xcell_8_13.q)={vdd} v(xcore.xcell_8_14.q)={vdd} v(xcore.xcell_8_15.q)={vdd}
.ic v(xcore.xcell_9_0.q)={vdd} v(xcore.xcell_9_1.q)={vdd} v(xcore.xcell_9_2.q)={vdd} v(xcore.xcell_9_3.q)={vdd} v(xcore.xcell_9_4.q)={vdd} v(xcore.xcell_9_5.q)={vdd} v(xcore.xcell_9_6.q)={vdd} v(xcore.xcell_9_7.q)={vdd}
+ v(xcore.xcell_9_8.q)={vdd} v(xcore.xcell_9_9.q)={vdd} v(xcore.xcell_9_10.q)={vdd} v(xcore.xcell_9_11.q)={vdd} v(xcore.xcell_9_12.q)={vdd} v(xcore.xcell_9_13.q)={vdd} v(xcore.xcell_9_14.q)={vdd} v(xcore.xcell_9_15.q)={vdd}
.ic v(xcore.xcell_10_0.q)={vdd} v(xcore.xcell_10_1.q)={vdd} v(xcore.xcell_10_2.q)={vdd} v(xcore.xcell_10_3.q)={vdd} v(xcore.xcell_10_4.q)={vdd} v(xcore.xcell_10_5.q)={vdd} v(xcore.xcell_10_6.q)={vdd} v(xcore.xcell_10_7.q)={vdd}
+ v(xcore.xcell_10_8.q)={vdd} v(xcore.xcell_10_9.q)={vdd} v(xcore.xcell_10_10.q)={vdd} v(xcore.xcell_10_11.q)={vdd} v(xcore.xcell_10_12.q)={vdd} v(xcore.xcell_10_13.q)={vdd} v(xcore.xcell_10_14.q)={vdd} v(xcore.xcell_10_15.q)={vdd}
.ic v(xcore.xcell_11_0.q)={vdd} v(xcore.xcell_11_1.q)={vdd} v(xcore.xcell_11_2.q)={vdd} v(xcore.xcell_11_3.q)={vdd} v(xcore.xcell_11_4.q)={vdd} v(xcore.xcell_11_5.q)={vdd} v(xcore.xcell_11_6.q)={vdd} v(xcore.xcell_11_7.q)={vdd}
+ v(xcore.xcell_11_8.q)={vdd} v(xcore.xcell_11_9.q)={vdd} v(xcore.xcell_11_10.q)={vdd} v(xcore.xcell_11_11.q)={vdd} v(xcore.xcell_11_12.q)={vdd} v(xcore.xcell_11_13.q)={vdd} v(xcore.xcell_11_14.q)={vdd} v(xcore.xcell_11_15.q)={vdd}
.ic v(xcore.xcell_12_0.q)={vdd} v(xcore.xcell_12_1.q)={vdd} v(xcore.xcell_12_2.q)={vdd} v(xcore.xcell_12_3.q)={vdd} v(xcore.xcell_12_4.q)={vdd} v(xcore.xcell_12_5.q)={vdd} v(xcore.xcell_12_6.q)={vdd} v(xcore.xcell_12_7.q)={vdd}
+ v(xcore.xcell_12_8.q)={vdd} v(xcore.xcell_12_9.q)={vdd} v(xcore.xcell_12_10.q)={vdd} v(xcore.xcell_12_11.q)={vdd} v(xcore.xcell_12_12.q)={vdd} v(xcore.xcell_12_13.q)={vdd} v(xcore.xcell_12_14.q)={vdd} v(xcore.xcell_12_15.q)={vdd}
.ic v(xcore.xcell_13_0.q)={vdd} v(xcore.xcell_13_1.q)={vdd} v(xcore.xcell_13_2.q)={vdd} v(xcore.xcell_13_3.q)={vdd} v(xcore.xcell_13_4.q)={vdd} v(xcore.xcell_13_5.q)={vdd} v(xcore.xcell_13_6.q)={vdd} v(xcore.xcell_13_7.q)={vdd}
+ v(xcore.xcell_13_8.q)={vdd} v(xcore.xcell_13_9.q)={vdd} v(xcore.xcell_13_10.q)={vdd} v(xcore.xcell_13_11.q)={vdd} v(xcore.xcell_13_12.q)={vdd} v(xcore.xcell_13_13.q)={vdd} v(xcore.xcell_13_14.q)={vdd} v(xcore.xcell_13_15.q)={vdd}
.ic v(xcore.xcell_14_0.q)={vdd} v(xcore.xcell_14_1.q)={vdd} v(xcore.xcell_14_2.q)={vdd} v(xcore.xcell_14_3.q)={vdd} v(xcore.xcell_14_4.q)={vdd} v(xcore.xcell_14_5.q)={vdd} v(xcore.xcell_14_6.q)={vdd} v(xcore.xcell_14_7.q)={vdd}
+ v(xcore.xcell_14_8.q)={vdd} v(xcore.xcell_14_9.q)={vdd} v(xcore.xcell_14_10.q)={vdd} v(xcore.xcell_14_11.q)={vdd} v(xcore.xcell_14_12.q)={vdd} v(xcore.xcell_14_13.q)={vdd} v(xcore.xcell_14_14.q)={vdd} v(xcore.xcell_14_15.q)={vdd}
.ic v(xcore.xcell_15_0.q)={vdd} v(xcore.xcell_15_1.q)={vdd} v(xcore.xcell_15_2.q)={vdd} v(xcore.xcell_15_3.q)={vdd} v(xcore.xcell_15_4.q)={vdd} v(xcore.xcell_15_5.q)={vdd} v(xcore.xcell_15_6.q)={vdd} v(xcore.xcell_15_7.q)={vdd}
+ v(xcore.xcell_15_8.q)={vdd} v(xcore.xcell_15_9.q)={vdd} v(xcore.xcell_15_10.q)={vdd} v(xcore.xcell_15_11.q)={vdd} v(xcore.xcell_15_12.q)={vdd} v(xcore.xcell_15_13.q)={vdd} v(xcore.xcell_15_14.q)={vdd} v(xcore.xcell_15_15.q)=0

* next stage on columns 14 and 15: the bit-7 slice, column 15 selected, idle
.include build/cells/hc_colmux.spice
.include build/cells/hc_writedrv.spice
.include build/cells/hc_senseamp.spice
xmux bl14 blb14 bl15 blb15 sel0 sel0_b sel1 sel1_b dl dlb vdd 0 hc_colmux
xwrite 0 0 dl dlb vdd 0 hc_writedrv
xsense dl dlb 0 0 sa_q sa_qb vdd 0 vdd hc_senseamp
xcdl dl 0 cparasitic c=1.5f
xcdlb dlb 0 cparasitic c=1.5f
vsel0 sel0 0 0
vsel0_b sel0_b 0 {vdd}
vsel1 sel1 0 {vdd}
vsel1_b sel1_b 0 0

* controls through kit buffers: precharge off at 1.0 ns, wordline 15 up at 1.2 ns
xbuf_precharge precharge_b precharge_b_source vdd 0 sg13g2_buf_4
xbuf_wl15 wl15 wl15_source vdd 0 sg13g2_buf_4
vprecharge_b precharge_b_source 0 pwl(0 0 1n 0 {1n+edge} {vdd})
vwl15 wl15_source 0 pwl(0 0 1.2n 0 {1.2n+edge} {vdd})

* other wordlines held low by their drivers
xbuf_wl0 wl0 0 vdd 0 sg13g2_buf_4
xbuf_wl1 wl1 0 vdd 0 sg13g2_buf_4
xbuf_wl2 wl2 0 vdd 0 sg13g2_buf_4
xbuf_wl3 wl3 0 vdd 0 sg13g2_buf_4
xbuf_wl4 wl4 0 vdd 0 sg13g2_buf_4
xbuf_wl5 wl5 0 vdd 0 sg13g2_buf_4
xbuf_wl6 wl6 0 vdd 0 sg13g2_buf_4
xbuf_wl7 wl7 0 vdd 0 sg13g2_buf_4
xbuf_wl8 wl8 0 vdd 0 sg13g2_buf_4
xbuf_wl9 wl9 0 vdd 0 sg13g2_buf_4
xbuf_wl10 wl10 0 vdd 0 sg13g2_buf_4
xbuf_wl11 wl11 0 vdd 0 sg13g2_buf_4
xbuf_wl12 wl12 0 vdd 0 sg13g2_buf_4
xbuf_wl13 wl13 0 vdd 0 sg13g2_buf_4
xbuf_wl14 wl14 0 vdd 0 sg13g2_buf_4

.tran 2p 2.5n

.control
save v(wl15) v(precharge_b) v(bl15) v(blb15)
run
set wr_singlescale
set wr_vecnames
wrdata coresplit.dat v(wl15) v(precharge_b) v(bl15) v(blb15)
.endc
.end
