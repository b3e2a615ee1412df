// hc_sequencer: turns each 200 MHz macro cycle into the SRAM's control edges
//
// The step register samples clk_d (CLK through a kit delay cell outside this
// block) on every clk8 edge and shifts the samples along, so with CLK high for
// four steps and low for four it walks the eight Johnson codes locked to CLK,
// with no feedback and no reset. Every control is an AND-OR of two-input step
// decodes with command flops that the CLK-clocked input registers load at step
// 0, one flop for each command and sense_step choice. rst_n is synchronised to
// CLK by two flops, and commands are taken from the third CLK rise after its
// release, so the controls stay idle for at least one whole CLK period.

`timescale 1ns / 1ps

module hc_sequencer (
    input  logic       clk,
    input  logic       clk8,
    input  logic       clk_d,
    input  logic       rst_n,
    input  logic       ce,
    input  logic       we,
    input  logic [4:0] addr,
    input  logic [7:0] din,
    input  logic [1:0] sense_step,
    output logic [4:0] addr_q,
    output logic [7:0] din_q,
    output logic       precharge_b,
    output logic       wl_en,
    output logic       write_en,
    output logic       sense_en
);

    // step register: s[1] is the newest clk_d sample
    // It has no reset: it holds the last four samples, so it is aligned four
    // clk8 edges after the clocks start, and no command is taken before that.
    logic [4:1] s;

    always_ff @(posedge clk8)
        s <= {s[3:1], clk_d};

    // reset synchroniser on CLK
    // The clk8 domain has no reset, because a release there would have to reach
    // its flops within one 625 ps step.
    logic reset_seen, running;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {running, reset_seen} <= 2'b00;
        else        {running, reset_seen} <= {reset_seen, 1'b1};

    // input registers
    // The command flops load what the controls need for the whole cycle, so
    // only an AND-OR with the step decodes lies between a flop and an output.
    // They are cleared straight from rst_n. A release close to a CLK rise can
    // leave them unsettled for that cycle only, while running is still low.
    // to_step_4 marks a write or a read sensed at step 4, which share their
    // wordline and precharge steps.
    logic command, write, to_step_4;
    logic [3:0] read_at;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            command       <= 1'b0;
            write         <= 1'b0;
            to_step_4     <= 1'b0;
            read_at       <= '0;
            addr_q        <= '0;
            din_q         <= '0;
        end else begin
            command       <= running & ce;
            write         <= running & ce & we;
            to_step_4     <= running & ce & (we | sense_step == 2'd2);
            for (int k = 0; k < 4; k++)
                read_at[k] <= running & ce & ~we & (sense_step == 2'(k));
            addr_q        <= addr;
            din_q         <= din;
        end

    // step ranges, each a two-input decode of the codes s1 s2 s3 s4:
    // 0 0000, 1 1000, 2 1100, 3 1110, 4 1111, 5 0111, 6 0011, 7 0001
    logic steps_0_2, steps_0_3, steps_0_4, steps_0_5;
    logic steps_1_1, steps_1_2, steps_1_3, steps_1_4;
    logic steps_2_6, steps_3_6, steps_4_6, steps_5_6;

    assign steps_0_2 = ~s[3] & ~s[4];
    assign steps_0_3 = ~s[4];
    assign steps_0_4 = ~s[4] | s[1];
    assign steps_0_5 = ~s[4] | s[2];
    assign steps_1_1 = s[1] & ~s[2];
    assign steps_1_2 = s[1] & ~s[3];
    assign steps_1_3 = s[1] & ~s[4];
    assign steps_1_4 = s[1];
    assign steps_2_6 = s[2] | s[3];
    assign steps_3_6 = s[3];
    assign steps_4_6 = s[3] & s[4];
    assign steps_5_6 = ~s[1] & s[3];

    // controls: sense_en at step 2 + sense_step, wl_en off with it, precharge a step later
    // Steps 0 to 2 are precharge-off in every command, so that term needs no
    // command type. write_en starts at step 1 with the wordline, because a
    // term at step 0 would race the write flop falling after a write and
    // could pulse write_en at the start of the next read.
    assign precharge_b = command & steps_0_2 | read_at[1] & steps_0_3
                       | to_step_4 & steps_0_4 | read_at[3] & steps_0_5;
    assign wl_en       = read_at[0] & steps_1_1 | read_at[1] & steps_1_2
                       | to_step_4 & steps_1_3 | read_at[3] & steps_1_4;
    assign write_en    = write & steps_1_4;
    assign sense_en    = read_at[0] & steps_2_6 | read_at[1] & steps_3_6
                       | read_at[2] & steps_4_6 | read_at[3] & steps_5_6;

endmodule
