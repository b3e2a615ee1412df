* hc_io: eight bit slices of column mux, write driver, sense amplifier and output latch
* Slice i serves columns 2i (sel0, a0 = 0) and 2i+1 (sel1, a0 = 1). The write
* drivers, sense amplifiers and output latches run from the switched rail
* vvdd. The n-wells of the mux and sense amplifier PMOS, whose diffusions
* reach the bitlines and data lines, stay on the kept vdd.

.subckt hc_io bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ sel0 sel0_b sel1 sel1_b din0 din1 din2 din3 din4 din5 din6 din7 write_en sense_en
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 vdd vvdd vss

* bit 0
xmux0 bl0 blb0 bl1 blb1 sel0 sel0_b sel1 sel1_b dl0 dlb0 vdd vss hc_colmux
xwrite0 din0 write_en dl0 dlb0 vvdd vss hc_writedrv
xsense0 dl0 dlb0 sense_en write_en q0 qb0 vvdd vss vdd hc_senseamp
xlatch0 q0 qb0 sense_en dout0 vvdd vss hc_outlatch

* bit 1
xmux1 bl2 blb2 bl3 blb3 sel0 sel0_b sel1 sel1_b dl1 dlb1 vdd vss hc_colmux
xwrite1 din1 write_en dl1 dlb1 vvdd vss hc_writedrv
xsense1 dl1 dlb1 sense_en write_en q1 qb1 vvdd vss vdd hc_senseamp
xlatch1 q1 qb1 sense_en dout1 vvdd vss hc_outlatch

* bit 2
xmux2 bl4 blb4 bl5 blb5 sel0 sel0_b sel1 sel1_b dl2 dlb2 vdd vss hc_colmux
xwrite2 din2 write_en dl2 dlb2 vvdd vss hc_writedrv
xsense2 dl2 dlb2 sense_en write_en q2 qb2 vvdd vss vdd hc_senseamp
xlatch2 q2 qb2 sense_en dout2 vvdd vss hc_outlatch

* bit 3
xmux3 bl6 blb6 bl7 blb7 sel0 sel0_b sel1 sel1_b dl3 dlb3 vdd vss hc_colmux
xwrite3 din3 write_en dl3 dlb3 vvdd vss hc_writedrv
xsense3 dl3 dlb3 sense_en write_en q3 qb3 vvdd vss vdd hc_senseamp
xlatch3 q3 qb3 sense_en dout3 vvdd vss hc_outlatch

* bit 4
xmux4 bl8 blb8 bl9 blb9 sel0 sel0_b sel1 sel1_b dl4 dlb4 vdd vss hc_colmux
xwrite4 din4 write_en dl4 dlb4 vvdd vss hc_writedrv
xsense4 dl4 dlb4 sense_en write_en q4 qb4 vvdd vss vdd hc_senseamp
xlatch4 q4 qb4 sense_en dout4 vvdd vss hc_outlatch

* bit 5
xmux5 bl10 blb10 bl11 blb11 sel0 sel0_b sel1 sel1_b dl5 dlb5 vdd vss hc_colmux
xwrite5 din5 write_en dl5 dlb5 vvdd vss hc_writedrv
xsense5 dl5 dlb5 sense_en write_en q5 qb5 vvdd vss vdd hc_senseamp
xlatch5 q5 qb5 sense_en dout5 vvdd vss hc_outlatch

* bit 6
xmux6 bl12 blb12 bl13 blb13 sel0 sel0_b sel1 sel1_b dl6 dlb6 vdd vss hc_colmux
xwrite6 din6 write_en dl6 dlb6 vvdd vss hc_writedrv
xsense6 dl6 dlb6 sense_en write_en q6 qb6 vvdd vss vdd hc_senseamp
xlatch6 q6 qb6 sense_en dout6 vvdd vss hc_outlatch

* bit 7
xmux7 bl14 blb14 bl15 blb15 sel0 sel0_b sel1 sel1_b dl7 dlb7 vdd vss hc_colmux
xwrite7 din7 write_en dl7 dlb7 vvdd vss hc_writedrv
xsense7 dl7 dlb7 sense_en write_en q7 qb7 vvdd vss vdd hc_senseamp
xlatch7 q7 qb7 sense_en dout7 vvdd vss hc_outlatch

* estimated wire loads: 8 um of data line on Metal2 between mux, driver and sense amplifier
xcdl0 dl0 vss cparasitic c=1.5f
xcdlb0 dlb0 vss cparasitic c=1.5f
xcdl1 dl1 vss cparasitic c=1.5f
xcdlb1 dlb1 vss cparasitic c=1.5f
xcdl2 dl2 vss cparasitic c=1.5f
xcdlb2 dlb2 vss cparasitic c=1.5f
xcdl3 dl3 vss cparasitic c=1.5f
xcdlb3 dlb3 vss cparasitic c=1.5f
xcdl4 dl4 vss cparasitic c=1.5f
xcdlb4 dlb4 vss cparasitic c=1.5f
xcdl5 dl5 vss cparasitic c=1.5f
xcdlb5 dlb5 vss cparasitic c=1.5f
xcdl6 dl6 vss cparasitic c=1.5f
xcdlb6 dlb6 vss cparasitic c=1.5f
xcdl7 dl7 vss cparasitic c=1.5f
xcdlb7 dlb7 vss cparasitic c=1.5f

.ends hc_io
