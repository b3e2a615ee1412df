* run at ss, 1.08 V, 100 C
.include cells.spice
.subckt hc_sequencer clk clk8 clk_d rst_n ce we precharge_b wl_en write_en sense_en vdd vss
x_22_ n__00_ n_net18 n_net19 vdd vss sg13g2_nor2b_1
x_26_ n__04_ n_s_4_ vdd vss sg13g2_inv_1
.ends
