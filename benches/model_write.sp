* model_write: bitcell written through the column mux and write driver, on the measured bitline capacitance
.param edge=80p

* supply
vdd_bench vdd 0 {vdd}

* cell on its bitlines, starting at 0
xcell bl blb wl vdd 0 hc_bitcell
.ic v(xcell.q)=0 v(xcell.qb)={vdd}
xcbl bl 0 cparasitic c=@C_BITLINE@
xcblb blb 0 cparasitic c=@C_BITLINE@
xprecharge bl blb precharge_b vdd hc_precharge

* bit slice: column 0 selected, column 1 held at its precharged level
xmux bl blb vdd vdd sel0 sel0_b sel1 sel1_b dl dlb vdd 0 hc_colmux
xwrite din write_en dl dlb vdd 0 hc_writedrv
xsense dl dlb 0 write_en sa_q sa_qb vdd 0 vdd hc_senseamp
xlatch sa_q sa_qb 0 dout vdd 0 hc_outlatch
xcdl dl 0 cparasitic c=1.5f
xcdlb dlb 0 cparasitic c=1.5f
vsel0 sel0 0 {vdd}
vsel0_b sel0_b 0 0
vsel1 sel1 0 0
vsel1_b sel1_b 0 {vdd}

* controls through kit buffers
* Three 3 ns cycles: write 1 to set the cell, then write 0 and write 1, each
* flipping it. Precharge is released and write_en and the wordline rise on one
* edge, as at step 1. In the macro the wordline comes a decoder's delay later,
* so the bitlines have longer to split there.
xbuf_precharge precharge_b precharge_b_source vdd 0 sg13g2_buf_4
xbuf_wl wl wl_source vdd 0 sg13g2_buf_4
xbuf_write_en write_en write_en_source vdd 0 sg13g2_buf_2
xbuf_din din din_source vdd 0 sg13g2_buf_2
xcwl wl 0 cparasitic c=9f
vprecharge_b precharge_b_source 0 pwl(0 0 1n 0 {1n+edge} {vdd} 2.4n {vdd} {2.4n+edge} 0
+ 4n 0 {4n+edge} {vdd} 5.4n {vdd} {5.4n+edge} 0
+ 7n 0 {7n+edge} {vdd} 8.4n {vdd} {8.4n+edge} 0)
vwrite_en write_en_source 0 pwl(0 0 1n 0 {1n+edge} {vdd} 2.2n {vdd} {2.2n+edge} 0
+ 4n 0 {4n+edge} {vdd} 5.2n {vdd} {5.2n+edge} 0
+ 7n 0 {7n+edge} {vdd} 8.2n {vdd} {8.2n+edge} 0)
vwl wl_source 0 pwl(0 0 1n 0 {1n+edge} {vdd} 2n {vdd} {2n+edge} 0
+ 4n 0 {4n+edge} {vdd} 5n {vdd} {5n+edge} 0
+ 7n 0 {7n+edge} {vdd} 8n {vdd} {8n+edge} 0)
vdin din_source 0 pwl(0 {vdd} 3.3n {vdd} {3.3n+edge} 0 6.3n 0 {6.3n+edge} {vdd})

.tran 2p 9n

.control
set num_threads=1
save v(wl) v(xcell.q) v(xcell.qb) v(bl) v(blb) v(dl) v(dlb) v(precharge_b) v(write_en)
run
set wr_singlescale
set wr_vecnames
wrdata model_write.dat v(wl) v(xcell.q) v(xcell.qb) v(bl) v(blb) v(dl) v(dlb) v(precharge_b) v(write_en)
.endc
.end
