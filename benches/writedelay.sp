* writedelay: bitcell write through the column mux and write driver, wordline to storage node
.param edge=80p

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
* wordline comes through a wordline driver of the row decoder, as in the macro.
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
xwldrv vdd vdd wl_eni wl vdd 0 0 hc_wldrv
* the other 15 wordline drivers' NAND inputs (0.50 um PMOS, 1.20 um NMOS) and
* the decoder's 21 um of wl_en wire
xload_wl_en_n 0 wl_eni 0 0 sg13_lv_nmos w=18.0u l=0.13u ng=1 m=1
xload_wl_en_p vdd wl_eni vdd vdd sg13_lv_pmos w=7.5u l=0.13u ng=1 m=1
xcwlen_decoder wl_eni 0 cparasitic c=3.2f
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

* the rest of the precharge row and the other seven bit slices, as the gates
* they hang on the buffers: 15 precharge cells of 0.60 + 0.60 + 0.40 um PMOS,
* and on write_en 7 write drivers' 2 x 1.50 um NMOS and 7 sense amplifiers'
* 2 x 1.00 um PMOS
xload_precharge vdd precharge_bi vdd vdd sg13_lv_pmos w=24.0u l=0.13u ng=1 m=1
xload_write_n 0 write_eni 0 0 sg13_lv_nmos w=21.0u l=0.13u ng=1 m=1
xload_write_p vdd write_eni vdd vdd sg13_lv_pmos w=14.0u l=0.13u ng=1 m=1

.tran 2p 13n

.control
save v(wl) v(xcell.q) v(xcell.qb) v(bl) v(blb) v(dl) v(dlb) v(precharge_bi) v(write_eni) v(wl_eni)
run
set wr_singlescale
set wr_vecnames
wrdata writedelay.dat v(wl) v(xcell.q) v(xcell.qb) v(bl) v(blb) v(dl) v(dlb) v(precharge_bi) v(write_eni) v(wl_eni)
.endc
.end
