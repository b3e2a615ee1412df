// hc_sequencer: turns each 200 MHz macro cycle into the SRAM's control edges
//
// The step register samples clk_d (CLK through a kit delay cell outside this
// block) on every clk8 edge and shifts the samples along, so with CLK high for
// four steps and low for four it walks the eight Johnson codes locked to CLK,
// with no feedback and no reset. Every control is an AND-OR of two-input step
// decodes with command flops that the CLK-clocked input registers load at step
// 0: a write, and a read at each sense_step. The block sits on a
// switched supply, and hc_sleepctl on the kept supply clears it (clear_n) and
// lets commands in (running) from the third CLK rise after reset or wake.

`timescale 1ns / 1ps

module hc_sequencer (
    input  logic       clk,
    input  logic       clk8,
    input  logic       clk_d,
    input  logic       clear_n,
    input  logic       running,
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

    // input registers
    // The command flops load what the controls need for the whole cycle, so
    // only an AND-OR with the step decodes lies between a flop and an output.
    // ce and we reach them through exactly two gates, the command decode in a
    // block of its own, which synthesis keeps apart, then one gate with the
    // static part. One gate missed hold at fast against the CLK tree, and the
    // three that synthesis chose by itself missed the 0.5 ns setup at slow.
    // clear_n is released just after a CLK rise while running is still low,
    // so the flops load 0 at that rise whether they see the release or not.
    logic read_command, write_command;
    logic [3:0] read_taken;
    logic write;
    logic [3:0] read_at;

    hc_sequencer_command command_decode (
        .ce(ce), .we(we), .running(running), .sense_step(sense_step),
        .read_command(read_command), .write_command(write_command), .read_taken(read_taken)
    );

    always_ff @(posedge clk or negedge clear_n)
        if (!clear_n) begin
            write         <= 1'b0;
            read_at       <= '0;
            addr_q        <= '0;
            din_q         <= '0;
        end else begin
            write         <= write_command & running;
            for (int k = 0; k < 4; k++)
                read_at[k] <= read_command & read_taken[k];
            addr_q        <= addr;
            din_q         <= din;
        end

    // step ranges, each a two-input decode of the codes s1 s2 s3 s4:
    // 0 0000, 1 1000, 2 1100, 3 1110, 4 1111, 5 0111, 6 0011, 7 0001
    // Every range starts at step 1 or later, so step 0, where the register
    // rests while CLK is held low, has no control active.
    logic steps_1_1, steps_1_2, steps_1_3, steps_1_4, steps_1_5;
    logic steps_2_3, steps_2_6, steps_3_6, steps_4_6, steps_5_6;

    assign steps_1_1 = s[1] & ~s[2];
    assign steps_1_2 = s[1] & ~s[3];
    assign steps_1_3 = s[1] & ~s[4];
    assign steps_1_4 = s[1];
    assign steps_1_5 = s[1] | s[2];
    assign steps_2_3 = s[2] & ~s[4];
    assign steps_2_6 = s[2] | s[3];
    assign steps_3_6 = s[3];
    assign steps_4_6 = s[3] & s[4];
    assign steps_5_6 = ~s[1] & s[3];

    // command flops as the controls see them
    // After sleep these flops power up at random and are cleared once the rail
    // is up, so running, from the kept supply, holds every control off until
    // then. Each flop loads at step 0 and reaches a control only from step 1,
    // so the gate has a step to spare. A write and a read sensed at step 4
    // share their precharge steps.
    (* keep *) logic write_on;
    (* keep *) logic to_step_4_on;
    (* keep *) logic [3:0] read_at_on;

    assign write_on     = write & running;
    assign read_at_on   = read_at & {4{running}};
    assign to_step_4_on = write_on | read_at_on[2];

    // controls: sense_en at step 2 + sense_step, wl_en off with it, precharge a step later
    // Precharge is released at step 1 with a read's wordline; the row
    // decoder's extra gates keep the release ahead of the wordline's rise. A
    // write turns its driver on at step 1 and its wordline at step 2, so the
    // driver has a whole step to pull a bitline down once precharge lets go.
    // A clock that stops then leaves precharge on (step 0), a wordline on its
    // own row's bitlines, or the wordline down. No term reaches into step 0,
    // where it would race the command flops changing at CLK's rise.
    assign precharge_b = read_at_on[0] & steps_1_2 | read_at_on[1] & steps_1_3
                       | to_step_4_on & steps_1_4 | read_at_on[3] & steps_1_5;
    assign wl_en       = read_at_on[0] & steps_1_1 | read_at_on[1] & steps_1_2
                       | read_at_on[2] & steps_1_3 | read_at_on[3] & steps_1_4
                       | write_on & steps_2_3;
    assign write_en    = write_on & steps_1_4;
    assign sense_en    = read_at_on[0] & steps_2_6 | read_at_on[1] & steps_3_6
                       | read_at_on[2] & steps_4_6 | read_at_on[3] & steps_5_6;

endmodule

// The command decode of hc_sequencer: the command, one gate from ce and we,
// and the static part, running with each sense_step setting
(* keep_hierarchy *)
module hc_sequencer_command (
    input  logic       ce,
    input  logic       we,
    input  logic       running,
    input  logic [1:0] sense_step,
    output logic       read_command,
    output logic       write_command,
    output logic [3:0] read_taken
);

    assign read_command  = ce & ~we;
    assign write_command = ce & we;
    for (genvar k = 0; k < 4; k++)
        assign read_taken[k] = running & (sense_step == 2'(k));

endmodule
