// hc_sleepctl: the sequencer's reset synchroniser and the sleep register, on the kept supply
//
// These three flops stay powered while the sequencer and the periphery are
// switched off. asleep is loaded at a CLK rise that takes no command, so sleep
// starts at step 0 of an idle cycle and never cuts a command short, and it
// ends at the first CLK rise that samples sleep low. rst_n or asleep clears
// the synchroniser, which holds the sequencer's flops cleared until the second
// CLK rise after that and its controls idle until the third, so the switched
// rail has a whole CLK period to settle before anything leaves the clear.

`timescale 1ns / 1ps

module hc_sleepctl (
    input  logic clk,
    input  logic rst_n,
    input  logic sleep,
    input  logic ce,
    output logic asleep,
    output logic clear_n,
    output logic running
);

    // sleep register
    // Once asleep, ce no longer matters: the sequencer is cleared.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) asleep <= 1'b0;
        else        asleep <= sleep & (asleep | ~ce);

    // reset synchroniser
    // asleep falls just after a CLK rise, so the release of this clear comes
    // well clear of the edge that the flops below take it at.
    logic release_n;

    assign release_n = rst_n & ~asleep;

    always_ff @(posedge clk or negedge release_n)
        if (!release_n) {running, clear_n} <= 2'b00;
        else            {running, clear_n} <= {clear_n, 1'b1};

endmodule
