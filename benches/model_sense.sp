* model_sense: sense amplifier and output latch, sense_en at its control buffer to dout, at several bitline splits
.param edge=80p
.param split=@SPLIT_FIRST@

* supply
vdd_bench vdd 0 {vdd}

* sense_en through its control buffer, with the macro's wire load, up at 0.3 ns
xbuf_sense_source sense_en sense_en_source vdd 0 sg13g2_buf_4
xbuf_sense_en sense_en sense_eni vdd 0 0 hc_ctlbuf
xcsense sense_eni 0 cparasitic c=9f
vsense_en sense_en_source 0 pwl(0 0 0.3n 0 {0.3n+edge} {vdd})

* even columns selected
xbuf_a0 a0 0 vdd 0 sg13g2_buf_2
xcolsel a0 sel0 sel0_b sel1 sel1_b vdd 0 hc_colsel

* Bitlines are the measured bitline capacitance, set to the split by .ic and
* left floating, as after precharge. Even slices read 0 (bl low), odd slices
* read 1, and each output latch starts at the other value, so dout must move.

* bit 0, reads 0
xcbl0 bl0 0 cparasitic c=@C_BITLINE@
xcblb0 blb0 0 cparasitic c=@C_BITLINE@
xcbl1 bl1 0 cparasitic c=@C_BITLINE@
xcblb1 blb1 0 cparasitic c=@C_BITLINE@
.ic v(bl0)={vdd-split} v(blb0)={vdd} v(bl1)={vdd} v(blb1)={vdd}
xmux0 bl0 blb0 bl1 blb1 sel0 sel0_b sel1 sel1_b dl0 dlb0 vdd 0 hc_colmux
xcdl0 dl0 0 cparasitic c=1.5f
xcdlb0 dlb0 0 cparasitic c=1.5f
xwrite0 0 0 dl0 dlb0 vdd 0 hc_writedrv
xsense0 dl0 dlb0 sense_eni 0 q0 qb0 vdd 0 vdd hc_senseamp
xlatch0 q0 qb0 sense_eni dout0 vdd 0 hc_outlatch
.ic v(xlatch0.hold)={vdd} v(xlatch0.hold_b)={0}
xcdout0 dout0 0 cparasitic c=10f

* bit 1, reads 1
xcbl2 bl2 0 cparasitic c=@C_BITLINE@
xcblb2 blb2 0 cparasitic c=@C_BITLINE@
xcbl3 bl3 0 cparasitic c=@C_BITLINE@
xcblb3 blb3 0 cparasitic c=@C_BITLINE@
.ic v(blb2)={vdd-split} v(bl2)={vdd} v(bl3)={vdd} v(blb3)={vdd}
xmux1 bl2 blb2 bl3 blb3 sel0 sel0_b sel1 sel1_b dl1 dlb1 vdd 0 hc_colmux
xcdl1 dl1 0 cparasitic c=1.5f
xcdlb1 dlb1 0 cparasitic c=1.5f
xwrite1 0 0 dl1 dlb1 vdd 0 hc_writedrv
xsense1 dl1 dlb1 sense_eni 0 q1 qb1 vdd 0 vdd hc_senseamp
xlatch1 q1 qb1 sense_eni dout1 vdd 0 hc_outlatch
.ic v(xlatch1.hold)={0} v(xlatch1.hold_b)={vdd}
xcdout1 dout1 0 cparasitic c=10f

* bit 2, reads 0
xcbl4 bl4 0 cparasitic c=@C_BITLINE@
xcblb4 blb4 0 cparasitic c=@C_BITLINE@
xcbl5 bl5 0 cparasitic c=@C_BITLINE@
xcblb5 blb5 0 cparasitic c=@C_BITLINE@
.ic v(bl4)={vdd-split} v(blb4)={vdd} v(bl5)={vdd} v(blb5)={vdd}
xmux2 bl4 blb4 bl5 blb5 sel0 sel0_b sel1 sel1_b dl2 dlb2 vdd 0 hc_colmux
xcdl2 dl2 0 cparasitic c=1.5f
xcdlb2 dlb2 0 cparasitic c=1.5f
xwrite2 0 0 dl2 dlb2 vdd 0 hc_writedrv
xsense2 dl2 dlb2 sense_eni 0 q2 qb2 vdd 0 vdd hc_senseamp
xlatch2 q2 qb2 sense_eni dout2 vdd 0 hc_outlatch
.ic v(xlatch2.hold)={vdd} v(xlatch2.hold_b)={0}
xcdout2 dout2 0 cparasitic c=10f

* bit 3, reads 1
xcbl6 bl6 0 cparasitic c=@C_BITLINE@
xcblb6 blb6 0 cparasitic c=@C_BITLINE@
xcbl7 bl7 0 cparasitic c=@C_BITLINE@
xcblb7 blb7 0 cparasitic c=@C_BITLINE@
.ic v(blb6)={vdd-split} v(bl6)={vdd} v(bl7)={vdd} v(blb7)={vdd}
xmux3 bl6 blb6 bl7 blb7 sel0 sel0_b sel1 sel1_b dl3 dlb3 vdd 0 hc_colmux
xcdl3 dl3 0 cparasitic c=1.5f
xcdlb3 dlb3 0 cparasitic c=1.5f
xwrite3 0 0 dl3 dlb3 vdd 0 hc_writedrv
xsense3 dl3 dlb3 sense_eni 0 q3 qb3 vdd 0 vdd hc_senseamp
xlatch3 q3 qb3 sense_eni dout3 vdd 0 hc_outlatch
.ic v(xlatch3.hold)={0} v(xlatch3.hold_b)={vdd}
xcdout3 dout3 0 cparasitic c=10f

* bit 4, reads 0
xcbl8 bl8 0 cparasitic c=@C_BITLINE@
xcblb8 blb8 0 cparasitic c=@C_BITLINE@
xcbl9 bl9 0 cparasitic c=@C_BITLINE@
xcblb9 blb9 0 cparasitic c=@C_BITLINE@
.ic v(bl8)={vdd-split} v(blb8)={vdd} v(bl9)={vdd} v(blb9)={vdd}
xmux4 bl8 blb8 bl9 blb9 sel0 sel0_b sel1 sel1_b dl4 dlb4 vdd 0 hc_colmux
xcdl4 dl4 0 cparasitic c=1.5f
xcdlb4 dlb4 0 cparasitic c=1.5f
xwrite4 0 0 dl4 dlb4 vdd 0 hc_writedrv
xsense4 dl4 dlb4 sense_eni 0 q4 qb4 vdd 0 vdd hc_senseamp
xlatch4 q4 qb4 sense_eni dout4 vdd 0 hc_outlatch
.ic v(xlatch4.hold)={vdd} v(xlatch4.hold_b)={0}
xcdout4 dout4 0 cparasitic c=10f

* bit 5, reads 1
xcbl10 bl10 0 cparasitic c=@C_BITLINE@
xcblb10 blb10 0 cparasitic c=@C_BITLINE@
xcbl11 bl11 0 cparasitic c=@C_BITLINE@
xcblb11 blb11 0 cparasitic c=@C_BITLINE@
.ic v(blb10)={vdd-split} v(bl10)={vdd} v(bl11)={vdd} v(blb11)={vdd}
xmux5 bl10 blb10 bl11 blb11 sel0 sel0_b sel1 sel1_b dl5 dlb5 vdd 0 hc_colmux
xcdl5 dl5 0 cparasitic c=1.5f
xcdlb5 dlb5 0 cparasitic c=1.5f
xwrite5 0 0 dl5 dlb5 vdd 0 hc_writedrv
xsense5 dl5 dlb5 sense_eni 0 q5 qb5 vdd 0 vdd hc_senseamp
xlatch5 q5 qb5 sense_eni dout5 vdd 0 hc_outlatch
.ic v(xlatch5.hold)={0} v(xlatch5.hold_b)={vdd}
xcdout5 dout5 0 cparasitic c=10f

* bit 6, reads 0
xcbl12 bl12 0 cparasitic c=@C_BITLINE@
xcblb12 blb12 0 cparasitic c=@C_BITLINE@
xcbl13 bl13 0 cparasitic c=@C_BITLINE@
xcblb13 blb13 0 cparasitic c=@C_BITLINE@
.ic v(bl12)={vdd-split} v(blb12)={vdd} v(bl13)={vdd} v(blb13)={vdd}
xmux6 bl12 blb12 bl13 blb13 sel0 sel0_b sel1 sel1_b dl6 dlb6 vdd 0 hc_colmux
xcdl6 dl6 0 cparasitic c=1.5f
xcdlb6 dlb6 0 cparasitic c=1.5f
xwrite6 0 0 dl6 dlb6 vdd 0 hc_writedrv
xsense6 dl6 dlb6 sense_eni 0 q6 qb6 vdd 0 vdd hc_senseamp
xlatch6 q6 qb6 sense_eni dout6 vdd 0 hc_outlatch
.ic v(xlatch6.hold)={vdd} v(xlatch6.hold_b)={0}
xcdout6 dout6 0 cparasitic c=10f

* bit 7, reads 1
xcbl14 bl14 0 cparasitic c=@C_BITLINE@
xcblb14 blb14 0 cparasitic c=@C_BITLINE@
xcbl15 bl15 0 cparasitic c=@C_BITLINE@
xcblb15 blb15 0 cparasitic c=@C_BITLINE@
.ic v(blb14)={vdd-split} v(bl14)={vdd} v(bl15)={vdd} v(blb15)={vdd}
xmux7 bl14 blb14 bl15 blb15 sel0 sel0_b sel1 sel1_b dl7 dlb7 vdd 0 hc_colmux
xcdl7 dl7 0 cparasitic c=1.5f
xcdlb7 dlb7 0 cparasitic c=1.5f
xwrite7 0 0 dl7 dlb7 vdd 0 hc_writedrv
xsense7 dl7 dlb7 sense_eni 0 q7 qb7 vdd 0 vdd hc_senseamp
xlatch7 q7 qb7 sense_eni dout7 vdd 0 hc_outlatch
.ic v(xlatch7.hold)={0} v(xlatch7.hold_b)={vdd}
xcdout7 dout7 0 cparasitic c=10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
@RUNS@
.endc
.end
