// hc_sequencer for co-simulation, with clk8 from the bench's clock generator
//
// The pattern bench's analog clk8 pin would load nothing but a bridge, and
// its 1.6 GHz edges tripled the run time, so in co-simulation the RTL takes
// clk8 from here, in step with the bench's clocks: rising every 625 ps from
// 625 ps, as benches/stimulus.py drives the pin in the other benches.

`timescale 1ns / 1ps

module hc_sequencer_cosim (
    input  logic       clk,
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

    localparam realtime STEP = 0.625;

    logic clk8 = 1'b0;

    initial begin
        #(STEP);
        forever begin
            clk8 = 1'b1;
            #(STEP / 2) clk8 = 1'b0;
            #(STEP / 2);
        end
    end

    hc_sequencer sequencer (
        .clk(clk), .clk8(clk8), .clk_d(clk_d), .rst_n(rst_n), .ce(ce), .we(we),
        .addr(addr), .din(din), .sense_step(sense_step), .addr_q(addr_q), .din_q(din_q),
        .precharge_b(precharge_b), .wl_en(wl_en), .write_en(write_en), .sense_en(sense_en)
    );

endmodule
