// hand-written netlist in the form of the flow's 6_final.v
module hc_sequencer (clk,
    clk8,
    clk_d,
    clear_n,
    running,
    ce,
    we,
    addr,
    din,
    sense_step,
    addr_q,
    din_q,
    precharge_b,
    wl_en,
    write_en,
    sense_en);
 input clk;
 input clk8;
 input clk_d;
 input clear_n;
 input running;
 input ce;
 input we;
 input [4:0] addr;
 input [7:0] din;
 input [1:0] sense_step;
 output [4:0] addr_q;
 output [7:0] din_q;
 output precharge_b;
 output wl_en;
 output write_en;
 output sense_en;

 wire net1;
 wire \s[1]$_q ;

 sg13g2_buf_1 input1 (.A(clk_d),
    .X(net1));
 sg13g2_dfrbpq_1 \s[1]$_DFF_PN0_  (.CLK(clk8),
    .D(net1),
    .RESET_B(clear_n),
    .Q(\s[1]$_q ));
 sg13g2_and2_1 _1_ (.A(\s[1]$_q ),
    .B(ce),
    .X(wl_en));
 sg13g2_fill_2 FILLER_0_0 ();
endmodule
