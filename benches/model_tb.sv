// model_tb: the sequencer RTL driving the real-number model, for the far-word access (+test=access) and the full-array march (+test=march)

`timescale 1ns / 100fs
`include "hc_model_parameters.svh"

module model_tb;

    localparam real STEP = 0.625;
    localparam real PERIOD = 8 * STEP;
    localparam real START = 10.0;
    localparam real SAMPLE = 4.8;       // dout is checked this long after CLK rises
    localparam real INPUT_DELAY = 0.1;  // inputs change after CLK (zero hold)
    localparam int  MAX_COMMANDS = 512;

    logic       clk = 1'b0, clk8 = 1'b0, clk_d, rst_n = 1'b0, sleep = 1'b0;
    logic       ce = 1'b0, we = 1'b0;
    logic [4:0] addr = '0;
    logic [7:0] din = '0;
    logic [1:0] sense_step = 2'd0;
    logic [4:0] addr_q;
    logic [7:0] din_q, dout;
    logic       precharge_b, wl_en, write_en, sense_en;
    logic       asleep, clear_n, running;

    // clocks from one generator, rising together at step 0
    // CLK reaches the sequencer through the kit delay cell, whose delay at the
    // corner the model bench measured.
    initial begin
        #(START);
        forever
            for (int step = 0; step < 8; step++) begin
                clk8 = 1'b1;
                if (step == 0) clk = 1'b1;
                if (step == 4) clk = 1'b0;
                #(STEP / 2) clk8 = 1'b0;
                #(STEP / 2);
            end
    end

    assign #(`HC_CLK_D_NS) clk_d = clk;

    hc_sleepctl sleepctl (
        .clk, .rst_n, .sleep, .ce, .asleep, .clear_n, .running
    );

    hc_sequencer sequencer (
        .clk, .clk8, .clk_d, .clear_n, .running, .ce, .we, .addr, .din, .sense_step,
        .addr_q, .din_q, .precharge_b, .wl_en, .write_en, .sense_en
    );

    hc_sram_model #(`HC_MODEL_PARAMETERS) model (
        .addr_q, .din_q, .precharge_b, .wl_en, .write_en, .sense_en, .dout
    );

    // command list
    bit       writes [MAX_COMMANDS];
    bit [4:0] words [MAX_COMMANDS];
    bit [7:0] data [MAX_COMMANDS];
    bit       measured [MAX_COMMANDS];
    int       commands = 0;

    function automatic void add(input bit write, input int word, input int value, input bit measure = 1'b0);
        if (commands == MAX_COMMANDS)
            $fatal(1, "model_tb: more than %0d commands", MAX_COMMANDS);
        writes[commands] = write;
        words[commands] = word;
        data[commands] = value;
        measured[commands] = measure;
        commands++;
    endfunction

    // far-word access, as in the access bench: each measured read of word 31
    // follows a read of the opposite data and is followed by a write
    task automatic access_commands();
        add(1, 0, 8'h00);
        add(1, 2, 8'hFF);
        add(1, 31, 8'hFF);
        add(0, 0, 8'h00);
        add(0, 31, 8'hFF, 1);
        add(1, 31, 8'h00);
        add(0, 2, 8'hFF);
        add(0, 31, 8'h00, 1);
        add(1, 31, 8'hFF);
    endtask

    // checkerboard of cells: a word is all ones where its row and column phase are even
    function automatic int background(input int word);
        return ((word >> 1) + (word & 1)) % 2 == 0 ? 8'hFF : 8'h00;
    endfunction

    // checkerboard and its inverse written and read, then up (r~D, wD),
    // down (rD, w~D) and a last read of the inverse
    task automatic march_commands();
        for (int word = 0; word < 32; word++) add(1, word, background(word));
        for (int word = 0; word < 32; word++) add(0, word, background(word));
        for (int word = 0; word < 32; word++) add(1, word, ~background(word));
        for (int word = 0; word < 32; word++) add(0, word, ~background(word));
        for (int word = 0; word < 32; word++) begin
            add(0, word, ~background(word));
            add(1, word, background(word));
        end
        for (int word = 31; word >= 0; word--) begin
            add(0, word, background(word));
            add(1, word, ~background(word));
        end
        for (int word = 31; word >= 0; word--) add(0, word, ~background(word));
    endtask

    // dout watch
    realtime dout_change = -1.0;
    always @(dout) dout_change = $realtime;

    // run
    string   test;
    int      step_setting;
    int      reads = 0, checked = 0, wrong = 0, measured_reads = 0;
    realtime access = 0.0, start;
    real     split = 1.0e9;

    task automatic apply(input int index);
        if (index < commands) begin
            ce = 1'b1;
            we = writes[index];
            addr = words[index];
            din = writes[index] ? data[index] : 8'h00;
        end else begin
            ce = 1'b0;
            we = 1'b0;
        end
    endtask

    task automatic check(input int index, input realtime cycle_start);
        realtime delay;
        checked++;
        if (measured[index]) begin
            measured_reads++;
            if (model.split_mv < split) split = model.split_mv;
        end
        if (dout !== data[index]) begin
            wrong++;
            $display("note: read %0d of word %0d: dout %b, expected %b", index, words[index], dout, data[index]);
            return;
        end
        if (measured[index]) begin
            delay = dout_change - cycle_start;
            if (!(delay > 0.0 && delay < SAMPLE)) begin
                wrong++;
                $display("note: read %0d of word %0d: dout did not move in its cycle", index, words[index]);
                return;
            end
            if (delay > access) access = delay;
        end
    endtask

    initial begin
        if (!$value$plusargs("test=%s", test)) test = "access";
        if (!$value$plusargs("sense_step=%d", step_setting)) step_setting = 0;
        sense_step = step_setting;
        if (test == "access") access_commands();
        else if (test == "march") march_commands();
        else $fatal(1, "model_tb: unknown test %s", test);
        for (int index = 0; index < commands; index++) reads += !writes[index];

        // reset released mid-step, then the sequencer's idle CLK period
        #(START + 3 * STEP + 0.2) rst_n = 1'b1;
        repeat (3) @(posedge clk);
        #(INPUT_DELAY) apply(0);

        for (int index = 0; index < commands; index++) begin
            @(posedge clk);
            start = $realtime;
            #(INPUT_DELAY) apply(index + 1);
            #(SAMPLE - INPUT_DELAY);
            if (!writes[index]) check(index, start);
        end

        // a read never checked counts as a failure
        if (test == "access") begin
            if (wrong > 0 || checked != reads || measured_reads != 2) access = PERIOD;
            $display("read_access_ns = %.4f", access);
            $display("split_mv = %.2f", split);
            $display("read_failures = %0d", wrong + reads - checked);
        end else begin
            $display("march_reads = %0d", reads);
            $display("march_failures = %0d", wrong + reads - checked);
        end
        $finish(0);
    end

endmodule
