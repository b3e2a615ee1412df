* writedelay: bitcell write through the column mux and write driver, wordline to storage node
.param edge=80p
.include spice/hc_rowdec.sp

* supply
vdd_bench vdd 0 {vdd}

* cell on its bitlines, starting at 0
xcell bl blb wl vdd 0 hc_bitcell
.ic v(xcell.q)=0 v(xcell.qb)={vdd}
xcbl bl 0 cparasitic c=17f
xcblb blb 0 cparasitic c=17f
xprecharge bl blb precharge_bi vdd hc_precharge

* bit slice: column 0 selected, column 1 held at its precharged level
xmux bl blb vdd vdd sel0 sel0_b sel1 sel1_b dl dlb vdd 0 hc_colmux
xwrite din write_eni dl dlb vdd 0 hc_writedrv
xsense dl dlb 0 write_eni sa_q sa_qb vdd 0 vdd hc_senseamp
xlatch sa_q sa_qb 0 dout vdd 0 hc_outlatch
xcdl dl 0 cparasitic c=1.5f
xcdlb dlb 0 cparasitic c=1.5f
vsel0 sel0 0 {vdd}
vsel0_b sel0_b 0 0
vsel1 sel1 0 0
vsel1_b sel1_b 0 {vdd}

* controls through their control buffers with the macro's loads
* Three 4 ns cycles: write 1 to set the cell, then write 0 and write 1, each
* flipping it, with the steps of a write (625 ps): precharge off and write_en
* on at step 1, wl_en on at step 2 and off at step 4, write_en off and
* precharge on at step 5. The flow gives precharge_b up to 43 ps behind
* wl_en at slow, so precharge_b and write_en start 50 ps late here. The
* wordline comes through the row decoder, as in the macro (row 15 addressed).
xbuf_precharge_source precharge_b precharge_b_source vdd 0 sg13g2_buf_4
xbuf_write_en_source write_en write_en_source vdd 0 sg13g2_buf_4
xbuf_wl_en_source wl_en wl_en_source vdd 0 sg13g2_buf_4
xbuf_precharge precharge_b precharge_bi vdd 0 0 hc_ctlbuf
xbuf_write_en write_en write_eni vdd 0 0 hc_ctlbuf
xbuf_wl_en wl_en wl_eni vdd 0 0 hc_ctlbuf
xcprecharge precharge_bi 0 cparasitic c=9f
xcwrite write_eni 0 cparasitic c=9f
xcwlen wl_eni 0 cparasitic c=3f
xbuf_din din din_source vdd 0 sg13g2_buf_2
xrowdec vdd vdd vdd vdd wl_eni wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl
+ vdd 0 0 hc_rowdec
xcwl wl 0 cparasitic c=9f
vprecharge_b precharge_b_source 0 pwl(0 0 1.05n 0 {1.05n+edge} {vdd} 3.5n {vdd} {3.5n+edge} 0
+ 5.05n 0 {5.05n+edge} {vdd} 7.5n {vdd} {7.5n+edge} 0
+ 9.05n 0 {9.05n+edge} {vdd} 11.5n {vdd} {11.5n+edge} 0)
vwrite_en write_en_source 0 pwl(0 0 1.05n 0 {1.05n+edge} {vdd} 3.5n {vdd} {3.5n+edge} 0
+ 5.05n 0 {5.05n+edge} {vdd} 7.5n {vdd} {7.5n+edge} 0
+ 9.05n 0 {9.05n+edge} {vdd} 11.5n {vdd} {11.5n+edge} 0)
vwl_en wl_en_source 0 pwl(0 0 1.625n 0 {1.625n+edge} {vdd} 2.875n {vdd} {2.875n+edge} 0
+ 5.625n 0 {5.625n+edge} {vdd} 6.875n {vdd} {6.875n+edge} 0
+ 9.625n 0 {9.625n+edge} {vdd} 10.875n {vdd} {10.875n+edge} 0)
vdin din_source 0 pwl(0 {vdd} 4.3n {vdd} {4.3n+edge} 0 8.3n 0 {8.3n+edge} {vdd})

* the rest of the precharge row and the other seven bit slices, as loads on the buffers
xprecharge_load0 vdd vdd precharge_bi vdd hc_precharge
xprecharge_load1 vdd vdd precharge_bi vdd hc_precharge
xprecharge_load2 vdd vdd precharge_bi vdd hc_precharge
xprecharge_load3 vdd vdd precharge_bi vdd hc_precharge
xprecharge_load4 vdd vdd precharge_bi vdd hc_precharge
xprecharge_load5 vdd vdd precharge_bi vdd hc_precharge
xprecharge_load6 vdd vdd precharge_bi vdd hc_precharge
xprecharge_load7 vdd vdd precharge_bi vdd hc_precharge
xprecharge_load8 vdd vdd precharge_bi vdd hc_precharge
xprecharge_load9 vdd vdd precharge_bi vdd hc_precharge
xprecharge_load10 vdd vdd precharge_bi vdd hc_precharge
xprecharge_load11 vdd vdd precharge_bi vdd hc_precharge
xprecharge_load12 vdd vdd precharge_bi vdd hc_precharge
xprecharge_load13 vdd vdd precharge_bi vdd hc_precharge
xprecharge_load14 vdd vdd precharge_bi vdd hc_precharge
xwrite_load0 0 write_eni vdd 0 vdd 0 hc_writedrv
xsense_load0 vdd 0 0 write_eni sa_load_q0 sa_load_qb0 vdd 0 vdd hc_senseamp
xwrite_load1 0 write_eni vdd 0 vdd 0 hc_writedrv
xsense_load1 vdd 0 0 write_eni sa_load_q1 sa_load_qb1 vdd 0 vdd hc_senseamp
xwrite_load2 0 write_eni vdd 0 vdd 0 hc_writedrv
xsense_load2 vdd 0 0 write_eni sa_load_q2 sa_load_qb2 vdd 0 vdd hc_senseamp
xwrite_load3 0 write_eni vdd 0 vdd 0 hc_writedrv
xsense_load3 vdd 0 0 write_eni sa_load_q3 sa_load_qb3 vdd 0 vdd hc_senseamp
xwrite_load4 0 write_eni vdd 0 vdd 0 hc_writedrv
xsense_load4 vdd 0 0 write_eni sa_load_q4 sa_load_qb4 vdd 0 vdd hc_senseamp
xwrite_load5 0 write_eni vdd 0 vdd 0 hc_writedrv
xsense_load5 vdd 0 0 write_eni sa_load_q5 sa_load_qb5 vdd 0 vdd hc_senseamp
xwrite_load6 0 write_eni vdd 0 vdd 0 hc_writedrv
xsense_load6 vdd 0 0 write_eni sa_load_q6 sa_load_qb6 vdd 0 vdd hc_senseamp

.tran 2p 13n

.control
save v(wl) v(xcell.q) v(xcell.qb) v(bl) v(blb) v(dl) v(dlb) v(precharge_bi) v(write_eni) v(wl_eni)
run
set wr_singlescale
set wr_vecnames
wrdata writedelay.dat v(wl) v(xcell.q) v(xcell.qb) v(bl) v(blb) v(dl) v(dlb) v(precharge_bi) v(write_eni) v(wl_eni)
.endc
.end
