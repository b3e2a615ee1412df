* hc_core: written by spice/gen_core.py, do not edit
* 256-bit array, 16 rows by 16 columns, with its precharge row
.subckt hc_core bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 precharge_b vdd vss
* cells, row r at wordline r
xcell_0_0 bl0 blb0 wl0 vdd vss hc_bitcell
xcell_0_1 bl1 blb1 wl0 vdd vss hc_bitcell
xcell_0_2 bl2 blb2 wl0 vdd vss hc_bitcell
xcell_0_3 bl3 blb3 wl0 vdd vss hc_bitcell
xcell_0_4 bl4 blb4 wl0 vdd vss hc_bitcell
xcell_0_5 bl5 blb5 wl0 vdd vss hc_bitcell
xcell_0_6 bl6 blb6 wl0 vdd vss hc_bitcell
xcell_0_7 bl7 blb7 wl0 vdd vss hc_bitcell
xcell_0_8 bl8 blb8 wl0 vdd vss hc_bitcell
xcell_0_9 bl9 blb9 wl0 vdd vss hc_bitcell
xcell_0_10 bl10 blb10 wl0 vdd vss hc_bitcell
xcell_0_11 bl11 blb11 wl0 vdd vss hc_bitcell
xcell_0_12 bl12 blb12 wl0 vdd vss hc_bitcell
xcell_0_13 bl13 blb13 wl0 vdd vss hc_bitcell
xcell_0_14 bl14 blb14 wl0 vdd vss hc_bitcell
xcell_0_15 bl15 blb15 wl0 vdd vss hc_bitcell
xcell_1_0 bl0 blb0 wl1 vdd vss hc_bitcell
xcell_1_1 bl1 blb1 wl1 vdd vss hc_bitcell
xcell_1_2 bl2 blb2 wl1 vdd vss hc_bitcell
xcell_1_3 bl3 blb3 wl1 vdd vss hc_bitcell
xcell_1_4 bl4 blb4 wl1 vdd vss hc_bitcell
xcell_1_5 bl5 blb5 wl1 vdd vss hc_bitcell
xcell_1_6 bl6 blb6 wl1 vdd vss hc_bitcell
xcell_1_7 bl7 blb7 wl1 vdd vss hc_bitcell
xcell_1_8 bl8 blb8 wl1 vdd vss hc_bitcell
xcell_1_9 bl9 blb9 wl1 vdd vss hc_bitcell
xcell_1_10 bl10 blb10 wl1 vdd vss hc_bitcell
xcell_1_11 bl11 blb11 wl1 vdd vss hc_bitcell
xcell_1_12 bl12 blb12 wl1 vdd vss hc_bitcell
xcell_1_13 bl13 blb13 wl1 vdd vss hc_bitcell
xcell_1_14 bl14 blb14 wl1 vdd vss hc_bitcell
xcell_1_15 bl15 blb15 wl1 vdd vss hc_bitcell
xcell_2_0 bl0 blb0 wl2 vdd vss hc_bitcell
xcell_2_1 bl1 blb1 wl2 vdd vss hc_bitcell
xcell_2_2 bl2 blb2 wl2 vdd vss hc_bitcell
xcell_2_3 bl3 blb3 wl2 vdd vss hc_bitcell
xcell_2_4 bl4 blb4 wl2 vdd vss hc_bitcell
xcell_2_5 bl5 blb5 wl2 vdd vss hc_bitcell
xcell_2_6 bl6 blb6 wl2 vdd vss hc_bitcell
xcell_2_7 bl7 blb7 wl2 vdd vss hc_bitcell
xcell_2_8 bl8 blb8 wl2 vdd vss hc_bitcell
xcell_2_9 bl9 blb9 wl2 vdd vss hc_bitcell
xcell_2_10 bl10 blb10 wl2 vdd vss hc_bitcell
xcell_2_11 bl11 blb11 wl2 vdd vss hc_bitcell
xcell_2_12 bl12 blb12 wl2 vdd vss hc_bitcell
xcell_2_13 bl13 blb13 wl2 vdd vss hc_bitcell
xcell_2_14 bl14 blb14 wl2 vdd vss hc_bitcell
xcell_2_15 bl15 blb15 wl2 vdd vss hc_bitcell
xcell_3_0 bl0 blb0 wl3 vdd vss hc_bitcell
xcell_3_1 bl1 blb1 wl3 vdd vss hc_bitcell
xcell_3_2 bl2 blb2 wl3 vdd vss hc_bitcell
xcell_3_3 bl3 blb3 wl3 vdd vss hc_bitcell
xcell_3_4 bl4 blb4 wl3 vdd vss hc_bitcell
xcell_3_5 bl5 blb5 wl3 vdd vss hc_bitcell
xcell_3_6 bl6 blb6 wl3 vdd vss hc_bitcell
xcell_3_7 bl7 blb7 wl3 vdd vss hc_bitcell
xcell_3_8 bl8 blb8 wl3 vdd vss hc_bitcell
xcell_3_9 bl9 blb9 wl3 vdd vss hc_bitcell
xcell_3_10 bl10 blb10 wl3 vdd vss hc_bitcell
xcell_3_11 bl11 blb11 wl3 vdd vss hc_bitcell
xcell_3_12 bl12 blb12 wl3 vdd vss hc_bitcell
xcell_3_13 bl13 blb13 wl3 vdd vss hc_bitcell
xcell_3_14 bl14 blb14 wl3 vdd vss hc_bitcell
xcell_3_15 bl15 blb15 wl3 vdd vss hc_bitcell
xcell_4_0 bl0 blb0 wl4 vdd vss hc_bitcell
xcell_4_1 bl1 blb1 wl4 vdd vss hc_bitcell
xcell_4_2 bl2 blb2 wl4 vdd vss hc_bitcell
xcell_4_3 bl3 blb3 wl4 vdd vss hc_bitcell
xcell_4_4 bl4 blb4 wl4 vdd vss hc_bitcell
xcell_4_5 bl5 blb5 wl4 vdd vss hc_bitcell
xcell_4_6 bl6 blb6 wl4 vdd vss hc_bitcell
xcell_4_7 bl7 blb7 wl4 vdd vss hc_bitcell
xcell_4_8 bl8 blb8 wl4 vdd vss hc_bitcell
xcell_4_9 bl9 blb9 wl4 vdd vss hc_bitcell
xcell_4_10 bl10 blb10 wl4 vdd vss hc_bitcell
xcell_4_11 bl11 blb11 wl4 vdd vss hc_bitcell
xcell_4_12 bl12 blb12 wl4 vdd vss hc_bitcell
xcell_4_13 bl13 blb13 wl4 vdd vss hc_bitcell
xcell_4_14 bl14 blb14 wl4 vdd vss hc_bitcell
xcell_4_15 bl15 blb15 wl4 vdd vss hc_bitcell
xcell_5_0 bl0 blb0 wl5 vdd vss hc_bitcell
xcell_5_1 bl1 blb1 wl5 vdd vss hc_bitcell
xcell_5_2 bl2 blb2 wl5 vdd vss hc_bitcell
xcell_5_3 bl3 blb3 wl5 vdd vss hc_bitcell
xcell_5_4 bl4 blb4 wl5 vdd vss hc_bitcell
xcell_5_5 bl5 blb5 wl5 vdd vss hc_bitcell
xcell_5_6 bl6 blb6 wl5 vdd vss hc_bitcell
xcell_5_7 bl7 blb7 wl5 vdd vss hc_bitcell
xcell_5_8 bl8 blb8 wl5 vdd vss hc_bitcell
xcell_5_9 bl9 blb9 wl5 vdd vss hc_bitcell
xcell_5_10 bl10 blb10 wl5 vdd vss hc_bitcell
xcell_5_11 bl11 blb11 wl5 vdd vss hc_bitcell
xcell_5_12 bl12 blb12 wl5 vdd vss hc_bitcell
xcell_5_13 bl13 blb13 wl5 vdd vss hc_bitcell
xcell_5_14 bl14 blb14 wl5 vdd vss hc_bitcell
xcell_5_15 bl15 blb15 wl5 vdd vss hc_bitcell
xcell_6_0 bl0 blb0 wl6 vdd vss hc_bitcell
xcell_6_1 bl1 blb1 wl6 vdd vss hc_bitcell
xcell_6_2 bl2 blb2 wl6 vdd vss hc_bitcell
xcell_6_3 bl3 blb3 wl6 vdd vss hc_bitcell
xcell_6_4 bl4 blb4 wl6 vdd vss hc_bitcell
xcell_6_5 bl5 blb5 wl6 vdd vss hc_bitcell
xcell_6_6 bl6 blb6 wl6 vdd vss hc_bitcell
xcell_6_7 bl7 blb7 wl6 vdd vss hc_bitcell
xcell_6_8 bl8 blb8 wl6 vdd vss hc_bitcell
xcell_6_9 bl9 blb9 wl6 vdd vss hc_bitcell
xcell_6_10 bl10 blb10 wl6 vdd vss hc_bitcell
xcell_6_11 bl11 blb11 wl6 vdd vss hc_bitcell
xcell_6_12 bl12 blb12 wl6 vdd vss hc_bitcell
xcell_6_13 bl13 blb13 wl6 vdd vss hc_bitcell
xcell_6_14 bl14 blb14 wl6 vdd vss hc_bitcell
xcell_6_15 bl15 blb15 wl6 vdd vss hc_bitcell
xcell_7_0 bl0 blb0 wl7 vdd vss hc_bitcell
xcell_7_1 bl1 blb1 wl7 vdd vss hc_bitcell
xcell_7_2 bl2 blb2 wl7 vdd vss hc_bitcell
xcell_7_3 bl3 blb3 wl7 vdd vss hc_bitcell
xcell_7_4 bl4 blb4 wl7 vdd vss hc_bitcell
xcell_7_5 bl5 blb5 wl7 vdd vss hc_bitcell
xcell_7_6 bl6 blb6 wl7 vdd vss hc_bitcell
xcell_7_7 bl7 blb7 wl7 vdd vss hc_bitcell
xcell_7_8 bl8 blb8 wl7 vdd vss hc_bitcell
xcell_7_9 bl9 blb9 wl7 vdd vss hc_bitcell
xcell_7_10 bl10 blb10 wl7 vdd vss hc_bitcell
xcell_7_11 bl11 blb11 wl7 vdd vss hc_bitcell
xcell_7_12 bl12 blb12 wl7 vdd vss hc_bitcell
xcell_7_13 bl13 blb13 wl7 vdd vss hc_bitcell
xcell_7_14 bl14 blb14 wl7 vdd vss hc_bitcell
xcell_7_15 bl15 blb15 wl7 vdd vss hc_bitcell
xcell_8_0 bl0 blb0 wl8 vdd vss hc_bitcell
xcell_8_1 bl1 blb1 wl8 vdd vss hc_bitcell
xcell_8_2 bl2 blb2 wl8 vdd vss hc_bitcell
xcell_8_3 bl3 blb3 wl8 vdd vss hc_bitcell
xcell_8_4 bl4 blb4 wl8 vdd vss hc_bitcell
xcell_8_5 bl5 blb5 wl8 vdd vss hc_bitcell
xcell_8_6 bl6 blb6 wl8 vdd vss hc_bitcell
xcell_8_7 bl7 blb7 wl8 vdd vss hc_bitcell
xcell_8_8 bl8 blb8 wl8 vdd vss hc_bitcell
xcell_8_9 bl9 blb9 wl8 vdd vss hc_bitcell
xcell_8_10 bl10 blb10 wl8 vdd vss hc_bitcell
xcell_8_11 bl11 blb11 wl8 vdd vss hc_bitcell
xcell_8_12 bl12 blb12 wl8 vdd vss hc_bitcell
xcell_8_13 bl13 blb13 wl8 vdd vss hc_bitcell
xcell_8_14 bl14 blb14 wl8 vdd vss hc_bitcell
xcell_8_15 bl15 blb15 wl8 vdd vss hc_bitcell
xcell_9_0 bl0 blb0 wl9 vdd vss hc_bitcell
xcell_9_1 bl1 blb1 wl9 vdd vss hc_bitcell
xcell_9_2 bl2 blb2 wl9 vdd vss hc_bitcell
xcell_9_3 bl3 blb3 wl9 vdd vss hc_bitcell
xcell_9_4 bl4 blb4 wl9 vdd vss hc_bitcell
xcell_9_5 bl5 blb5 wl9 vdd vss hc_bitcell
xcell_9_6 bl6 blb6 wl9 vdd vss hc_bitcell
xcell_9_7 bl7 blb7 wl9 vdd vss hc_bitcell
xcell_9_8 bl8 blb8 wl9 vdd vss hc_bitcell
xcell_9_9 bl9 blb9 wl9 vdd vss hc_bitcell
xcell_9_10 bl10 blb10 wl9 vdd vss hc_bitcell
xcell_9_11 bl11 blb11 wl9 vdd vss hc_bitcell
xcell_9_12 bl12 blb12 wl9 vdd vss hc_bitcell
xcell_9_13 bl13 blb13 wl9 vdd vss hc_bitcell
xcell_9_14 bl14 blb14 wl9 vdd vss hc_bitcell
xcell_9_15 bl15 blb15 wl9 vdd vss hc_bitcell
xcell_10_0 bl0 blb0 wl10 vdd vss hc_bitcell
xcell_10_1 bl1 blb1 wl10 vdd vss hc_bitcell
xcell_10_2 bl2 blb2 wl10 vdd vss hc_bitcell
xcell_10_3 bl3 blb3 wl10 vdd vss hc_bitcell
xcell_10_4 bl4 blb4 wl10 vdd vss hc_bitcell
xcell_10_5 bl5 blb5 wl10 vdd vss hc_bitcell
xcell_10_6 bl6 blb6 wl10 vdd vss hc_bitcell
xcell_10_7 bl7 blb7 wl10 vdd vss hc_bitcell
xcell_10_8 bl8 blb8 wl10 vdd vss hc_bitcell
xcell_10_9 bl9 blb9 wl10 vdd vss hc_bitcell
xcell_10_10 bl10 blb10 wl10 vdd vss hc_bitcell
xcell_10_11 bl11 blb11 wl10 vdd vss hc_bitcell
xcell_10_12 bl12 blb12 wl10 vdd vss hc_bitcell
xcell_10_13 bl13 blb13 wl10 vdd vss hc_bitcell
xcell_10_14 bl14 blb14 wl10 vdd vss hc_bitcell
xcell_10_15 bl15 blb15 wl10 vdd vss hc_bitcell
xcell_11_0 bl0 blb0 wl11 vdd vss hc_bitcell
xcell_11_1 bl1 blb1 wl11 vdd vss hc_bitcell
xcell_11_2 bl2 blb2 wl11 vdd vss hc_bitcell
xcell_11_3 bl3 blb3 wl11 vdd vss hc_bitcell
xcell_11_4 bl4 blb4 wl11 vdd vss hc_bitcell
xcell_11_5 bl5 blb5 wl11 vdd vss hc_bitcell
xcell_11_6 bl6 blb6 wl11 vdd vss hc_bitcell
xcell_11_7 bl7 blb7 wl11 vdd vss hc_bitcell
xcell_11_8 bl8 blb8 wl11 vdd vss hc_bitcell
xcell_11_9 bl9 blb9 wl11 vdd vss hc_bitcell
xcell_11_10 bl10 blb10 wl11 vdd vss hc_bitcell
xcell_11_11 bl11 blb11 wl11 vdd vss hc_bitcell
xcell_11_12 bl12 blb12 wl11 vdd vss hc_bitcell
xcell_11_13 bl13 blb13 wl11 vdd vss hc_bitcell
xcell_11_14 bl14 blb14 wl11 vdd vss hc_bitcell
xcell_11_15 bl15 blb15 wl11 vdd vss hc_bitcell
xcell_12_0 bl0 blb0 wl12 vdd vss hc_bitcell
xcell_12_1 bl1 blb1 wl12 vdd vss hc_bitcell
xcell_12_2 bl2 blb2 wl12 vdd vss hc_bitcell
xcell_12_3 bl3 blb3 wl12 vdd vss hc_bitcell
xcell_12_4 bl4 blb4 wl12 vdd vss hc_bitcell
xcell_12_5 bl5 blb5 wl12 vdd vss hc_bitcell
xcell_12_6 bl6 blb6 wl12 vdd vss hc_bitcell
xcell_12_7 bl7 blb7 wl12 vdd vss hc_bitcell
xcell_12_8 bl8 blb8 wl12 vdd vss hc_bitcell
xcell_12_9 bl9 blb9 wl12 vdd vss hc_bitcell
xcell_12_10 bl10 blb10 wl12 vdd vss hc_bitcell
xcell_12_11 bl11 blb11 wl12 vdd vss hc_bitcell
xcell_12_12 bl12 blb12 wl12 vdd vss hc_bitcell
xcell_12_13 bl13 blb13 wl12 vdd vss hc_bitcell
xcell_12_14 bl14 blb14 wl12 vdd vss hc_bitcell
xcell_12_15 bl15 blb15 wl12 vdd vss hc_bitcell
xcell_13_0 bl0 blb0 wl13 vdd vss hc_bitcell
xcell_13_1 bl1 blb1 wl13 vdd vss hc_bitcell
xcell_13_2 bl2 blb2 wl13 vdd vss hc_bitcell
xcell_13_3 bl3 blb3 wl13 vdd vss hc_bitcell
xcell_13_4 bl4 blb4 wl13 vdd vss hc_bitcell
xcell_13_5 bl5 blb5 wl13 vdd vss hc_bitcell
xcell_13_6 bl6 blb6 wl13 vdd vss hc_bitcell
xcell_13_7 bl7 blb7 wl13 vdd vss hc_bitcell
xcell_13_8 bl8 blb8 wl13 vdd vss hc_bitcell
xcell_13_9 bl9 blb9 wl13 vdd vss hc_bitcell
xcell_13_10 bl10 blb10 wl13 vdd vss hc_bitcell
xcell_13_11 bl11 blb11 wl13 vdd vss hc_bitcell
xcell_13_12 bl12 blb12 wl13 vdd vss hc_bitcell
xcell_13_13 bl13 blb13 wl13 vdd vss hc_bitcell
xcell_13_14 bl14 blb14 wl13 vdd vss hc_bitcell
xcell_13_15 bl15 blb15 wl13 vdd vss hc_bitcell
xcell_14_0 bl0 blb0 wl14 vdd vss hc_bitcell
xcell_14_1 bl1 blb1 wl14 vdd vss hc_bitcell
xcell_14_2 bl2 blb2 wl14 vdd vss hc_bitcell
xcell_14_3 bl3 blb3 wl14 vdd vss hc_bitcell
xcell_14_4 bl4 blb4 wl14 vdd vss hc_bitcell
xcell_14_5 bl5 blb5 wl14 vdd vss hc_bitcell
xcell_14_6 bl6 blb6 wl14 vdd vss hc_bitcell
xcell_14_7 bl7 blb7 wl14 vdd vss hc_bitcell
xcell_14_8 bl8 blb8 wl14 vdd vss hc_bitcell
xcell_14_9 bl9 blb9 wl14 vdd vss hc_bitcell
xcell_14_10 bl10 blb10 wl14 vdd vss hc_bitcell
xcell_14_11 bl11 blb11 wl14 vdd vss hc_bitcell
xcell_14_12 bl12 blb12 wl14 vdd vss hc_bitcell
xcell_14_13 bl13 blb13 wl14 vdd vss hc_bitcell
xcell_14_14 bl14 blb14 wl14 vdd vss hc_bitcell
xcell_14_15 bl15 blb15 wl14 vdd vss hc_bitcell
xcell_15_0 bl0 blb0 wl15 vdd vss hc_bitcell
xcell_15_1 bl1 blb1 wl15 vdd vss hc_bitcell
xcell_15_2 bl2 blb2 wl15 vdd vss hc_bitcell
xcell_15_3 bl3 blb3 wl15 vdd vss hc_bitcell
xcell_15_4 bl4 blb4 wl15 vdd vss hc_bitcell
xcell_15_5 bl5 blb5 wl15 vdd vss hc_bitcell
xcell_15_6 bl6 blb6 wl15 vdd vss hc_bitcell
xcell_15_7 bl7 blb7 wl15 vdd vss hc_bitcell
xcell_15_8 bl8 blb8 wl15 vdd vss hc_bitcell
xcell_15_9 bl9 blb9 wl15 vdd vss hc_bitcell
xcell_15_10 bl10 blb10 wl15 vdd vss hc_bitcell
xcell_15_11 bl11 blb11 wl15 vdd vss hc_bitcell
xcell_15_12 bl12 blb12 wl15 vdd vss hc_bitcell
xcell_15_13 bl13 blb13 wl15 vdd vss hc_bitcell
xcell_15_14 bl14 blb14 wl15 vdd vss hc_bitcell
xcell_15_15 bl15 blb15 wl15 vdd vss hc_bitcell
* precharge row
xprecharge_0 bl0 blb0 precharge_b vdd hc_precharge
xprecharge_1 bl1 blb1 precharge_b vdd hc_precharge
xprecharge_2 bl2 blb2 precharge_b vdd hc_precharge
xprecharge_3 bl3 blb3 precharge_b vdd hc_precharge
xprecharge_4 bl4 blb4 precharge_b vdd hc_precharge
xprecharge_5 bl5 blb5 precharge_b vdd hc_precharge
xprecharge_6 bl6 blb6 precharge_b vdd hc_precharge
xprecharge_7 bl7 blb7 precharge_b vdd hc_precharge
xprecharge_8 bl8 blb8 precharge_b vdd hc_precharge
xprecharge_9 bl9 blb9 precharge_b vdd hc_precharge
xprecharge_10 bl10 blb10 precharge_b vdd hc_precharge
xprecharge_11 bl11 blb11 precharge_b vdd hc_precharge
xprecharge_12 bl12 blb12 precharge_b vdd hc_precharge
xprecharge_13 bl13 blb13 precharge_b vdd hc_precharge
xprecharge_14 bl14 blb14 precharge_b vdd hc_precharge
xprecharge_15 bl15 blb15 precharge_b vdd hc_precharge
.ends hc_core
