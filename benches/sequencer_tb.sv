// Self-checking testbench of hc_sequencer and hc_sleepctl against a model of the step table

`timescale 1ns / 1ps

module sequencer_tb;

    localparam int FIRST_EDGE_PS = 1000;
    localparam int STEP_PS = 625;
    localparam int PERIOD_PS = 8 * STEP_PS;
    localparam realtime HOLD = 0.060;
    localparam int OUTPUTS = 6;
    localparam int LISTED = 200;

    // cases and their sizes
    localparam int POWER_UP = 0, COMMANDS = 1, ZERO_HOLD = 2, START_STATES = 3,
                   RELEASES = 4, MID_RESETS = 5, SLEEPS = 6, HELD_CLOCKS = 7, FROZEN_CLOCKS = 8,
                   CASES = 9;
    localparam int TEST_CYCLES = 7;
    localparam int RESET_CHECKS = 3;
    localparam int DELAYS = 3;
    localparam int STREAM_CYCLES = 16;
    localparam int HOLD_CYCLES = 16;
    localparam int STATES = 16;
    localparam int RELEASE_POINTS = 32;
    localparam int MID_RESET_TESTS = 2;
    localparam int SLEEP_TESTS = 10;
    localparam int SLEEP_CYCLES = 15;
    localparam int SLEEP_STATES = 3;
    localparam int WAKE_CHECKS = 2;
    localparam int STOPPED_PERIODS = 40;
    localparam int ENTRIES = 6;
    localparam int HOLD_LENGTHS = 4;
    localparam int HOLD_LENGTH_SUM = 20 + 8 + 24 + 320;
    localparam int STOP_CYCLES = 4;
    localparam int FROZEN_ENTRIES = 5;
    localparam int FROZEN_SLOTS = 19;
    localparam int STOP_SLOT_CHECKS = OUTPUTS + 2;
    localparam int FROZEN_SLOT_CHECKS = OUTPUTS + 1;
    localparam int TOTAL_CYCLES = TEST_CYCLES + DELAYS * 4 * STREAM_CYCLES + HOLD_CYCLES
                                + 3 * STATES * 8 + (2 * RELEASE_POINTS + MID_RESET_TESTS) * TEST_CYCLES
                                + SLEEP_TESTS * SLEEP_CYCLES + STOPPED_PERIODS
                                + (2 * HOLD_LENGTHS * ENTRIES + 8 * FROZEN_ENTRIES) * STOP_CYCLES + 1
                                + (2 * ENTRIES * HOLD_LENGTH_SUM + 8 * FROZEN_ENTRIES * FROZEN_SLOTS) / 8 + 1;


    function automatic int planned(input int which);
        case (which)
            POWER_UP:     return TEST_CYCLES * 8 * OUTPUTS + RESET_CHECKS;
            COMMANDS:     return DELAYS * 4 * STREAM_CYCLES * 8 * OUTPUTS;
            ZERO_HOLD:    return HOLD_CYCLES * 8 * OUTPUTS;
            START_STATES: return 3 * STATES * 8 * 8 * OUTPUTS;
            RELEASES:     return 2 * RELEASE_POINTS * (TEST_CYCLES * 8 * OUTPUTS + RESET_CHECKS);
            MID_RESETS:   return MID_RESET_TESTS * (TEST_CYCLES * 8 * OUTPUTS + RESET_CHECKS);
            SLEEPS:       return SLEEP_TESTS * (SLEEP_CYCLES * (8 * OUTPUTS + SLEEP_STATES) + WAKE_CHECKS)
                                 + 8 * STOPPED_PERIODS * FROZEN_SLOT_CHECKS;
            HELD_CLOCKS:  return 2 * ENTRIES * ((HOLD_LENGTHS * 8 * STOP_CYCLES + HOLD_LENGTH_SUM) * STOP_SLOT_CHECKS
                                               + HOLD_LENGTH_SUM + HOLD_LENGTHS * STOP_CYCLES);
            FROZEN_CLOCKS: return 8 * FROZEN_ENTRIES * (8 * STOP_CYCLES * STOP_SLOT_CHECKS
                                                       + FROZEN_SLOTS * FROZEN_SLOT_CHECKS + STOP_CYCLES)
                                  + 8 * STOP_SLOT_CHECKS;
            default:      return 0;
        endcase
    endfunction

    function automatic string case_name(input int which);
        case (which)
            POWER_UP:     return "power-up reset";
            COMMANDS:     return "commands at each sense_step and clk_d delay";
            ZERO_HOLD:    return "zero hold";
            START_STATES: return "step register start states";
            RELEASES:     return "reset release points";
            MID_RESETS:   return "reset during a command";
            SLEEPS:       return "sleep and wake";
            HELD_CLOCKS:  return "CLK held with clk8 running";
            FROZEN_CLOCKS: return "both clocks stopped";
            default:      return "unknown case";
        endcase
    endfunction

    function automatic realtime delay_of(input int index);
        case (index)
            0:       return 0.10;
            1:       return 0.22;
            default: return 0.35;
        endcase
    endfunction

    function automatic int now_ps();
        return $rtoi($realtime * 1000.0 + 0.5);
    endfunction

    function automatic int edge_ps(input int index);
        return FIRST_EDGE_PS + index * STEP_PS;
    endfunction

    // device: the sleep control on the kept supply and the sequencer on the switched one
    logic clk = 1'b0, clk8 = 1'b0, clk_d = 1'b0, rst_n, sleep = 1'b0;
    logic ce, we;
    logic [4:0] addr;
    logic [7:0] din;
    logic [1:0] sense_step = 2'd0;
    realtime clk_delay = 0.22;
    wire asleep, clear_n, running;
    wire [4:0] addr_q;
    wire [7:0] din_q;
    wire precharge_b, wl_en, write_en, sense_en;

    hc_sleepctl sleepctl (
        .clk(clk), .rst_n(rst_n), .sleep(sleep), .ce(ce),
        .asleep(asleep), .clear_n(clear_n), .running(running)
    );

    hc_sequencer dut (
        .clk(clk), .clk8(clk8), .clk_d(clk_d), .clear_n(clear_n), .running(running),
        .ce(ce), .we(we), .addr(addr), .din(din), .sense_step(sense_step),
        .addr_q(addr_q), .din_q(din_q),
        .precharge_b(precharge_b), .wl_en(wl_en), .write_en(write_en), .sense_en(sense_en)
    );

    // kit delay cell on CLK
    always @(clk) clk_d <= #(clk_delay) clk;

    // clocks, and the inputs as they were at each CLK rise
    // The edge count runs on through a pause, so edge times stay where they
    // were. A pause of pause_length slots follows slot pause_slot, with clk8
    // running or with both clocks frozen, and CLK's own phase waits for it.
    // The model's step is the step register's code: while CLK is high it
    // counts up to 4 and rests there, while CLK is low it runs on to 0 and
    // rests there, and it moves only on clk8 edges.
    int edge_index = -1, step = 7, phase = 7, period = -1;
    int pause_slot = -1, pause_length = 0, pause_left = 0;
    bit pause_clk8 = 1'b0, paused = 1'b0, frozen = 1'b0, clk_rose = 1'b0;
    int last_rise_slot = -1, sense_rises = 0;
    logic edge_ce, edge_we, edge_sleep;
    logic [4:0] edge_addr;
    logic [7:0] edge_din;
    logic [1:0] edge_setting;
    string drive_label = "", period_label = "";
    int drive_case = POWER_UP, period_case = POWER_UP;
    event frozen_slot;

    function automatic bit stop_case(input int which);
        return which == HELD_CLOCKS || which == FROZEN_CLOCKS;
    endfunction

    function automatic int next_step(input int from, input logic sampled);
        if (sampled === 1'b1 && from < 4) return from + 1;
        if (sampled === 1'b1 && from == 4) return 4;
        if (sampled === 1'b0 && from >= 4) return (from + 1) % 8;
        if (sampled === 1'b0 && from == 0) return 0;
        return -1;
    endfunction

    initial begin
        #1.0;
        forever begin
            edge_index++;
            period = edge_index / 8;
            clk_rose = 1'b0;
            paused = pause_left > 0;
            if (paused) pause_left--;
            else phase = (phase + 1) % 8;
            frozen = paused && !pause_clk8;

            if (frozen) begin
                -> frozen_slot;
            end else begin
                step = next_step(step, clk);
                if (step < 0) fail($sformatf("CLK changed before the step register settled, slot %0d", edge_index));
                if (!paused && phase == 0) begin
                    end_command();
                    {edge_ce, edge_we, edge_sleep, edge_addr, edge_din} = {ce, we, sleep, addr, din};
                    edge_setting = sense_step;
                    period_label = drive_label;
                    period_case = drive_case;
                    last_rise_slot = edge_index;
                    clk_rose = 1'b1;
                end
                clk8 = 1'b1;
                if (clk_rose) clk = 1'b1;
                if (!paused && phase == 4) clk = 1'b0;
            end
            if (edge_index == pause_slot) pause_left = pause_length;
            #0.312 clk8 = 1'b0;
            #0.313;
        end
    end

    // output changes: how many in each step, and any away from a clk8 edge or rst_n's fall
    int changes [OUTPUTS];
    int stray_ps [OUTPUTS];
    int rst_fall_ps = 0;
    bit rst_fell = 1'b0;
    int precharge_rise_ps = -1;

    task automatic note_change(input int which);
        changes[which]++;
        if (now_ps() != edge_ps(edge_index) && now_ps() != rst_fall_ps && stray_ps[which] == 0)
            stray_ps[which] = now_ps();
    endtask

    always @(precharge_b) note_change(0);
    always @(wl_en)       note_change(1);
    always @(write_en)    note_change(2);
    always @(sense_en)    note_change(3);
    always @(addr_q)      note_change(4);
    always @(din_q)       note_change(5);

    always @(posedge precharge_b) precharge_rise_ps = now_ps();
    always @(posedge sense_en) sense_rises++;

    // first rises of the synchroniser in a sleep test
    int clear_rise_ps = -1, running_rise_ps = -1;

    always @(posedge clear_n) if (clear_rise_ps < 0) clear_rise_ps = now_ps();
    always @(posedge running) if (running_rise_ps < 0) running_rise_ps = now_ps();

    // switched supply off
    // Every flop of the sequencer is unknown from the fall of running after
    // asleep rises until clear_n rises, and keeps that value until it next
    // loads. Waiting for running keeps the bench from making a glitch of its own.
    bit unpowered = 1'b0;

    always @(posedge asleep) begin
        wait (running !== 1'b1);
        unpowered = 1'b1;
        force dut.s = 'x;
        force dut.write = 1'bx;
        force dut.read_at = 'x;
        force dut.addr_q = 'x;
        force dut.din_q = 'x;
    end

    always @(posedge clear_n)
        if (unpowered) begin
            release dut.s;
            release dut.write;
            release dut.read_at;
            release dut.addr_q;
            release dut.din_q;
            unpowered = 1'b0;
        end

    // model state
    logic m_seen = 1'b0, m_running = 1'b0, m_active = 1'b0, m_write = 1'b0, m_asleep = 1'b0;
    logic [1:0] m_setting = 2'd0;
    logic [4:0] m_addr = '0;
    logic [7:0] m_din = '0;
    int m_first = -1, release_ps = -1;
    int rule_first [2];
    int first_seen = -1, first_rise_ps = -1;

    // sense_en rises once in a read and never in a write or an idle cycle
    task automatic end_command();
        int expected_rises;
        expected_rises = m_active && !m_write ? 1 : 0;
        if (stop_case(period_case))
            check_in(period_case, sense_rises == expected_rises,
                     $sformatf("%s: sense_en rose %0d times in the command, %0d expected", period_label,
                               sense_rises, expected_rises));
        sense_rises = 0;
    endtask

    function automatic logic [3:0] controls(input logic active, write, input int at_step, input int setting);
        int k;
        k = 2 + setting;
        if (!active) return 4'b0000;
        if (write)
            return {at_step >= 1 && at_step <= 4, at_step >= 2 && at_step <= 3, at_step >= 1 && at_step <= 4, 1'b0};
        return {at_step >= 1 && at_step <= k, at_step >= 1 && at_step < k, 1'b0, at_step >= k && at_step <= 6};
    endfunction

    // first CLK period to take a command: the third CLK rise after the release
    function automatic int first_period(input int since);
        return since / PERIOD_PS + 3;
    endfunction

    // A forced flop ignores the clear
    always @(negedge rst_n) begin
        rst_fall_ps = now_ps();
        rst_fell = 1'b1;
        {m_seen, m_running, m_active, m_asleep} = 4'b0000;
        if (!unpowered) begin
            m_addr = '0;
            m_din = '0;
        end
        m_first = -1;
        release_ps = -1;
    end

    // A release exactly on a CLK rise may count that rise or not
    always @(posedge rst_n) begin
        first_seen = -1;
        release_ps = now_ps();
        rule_first[0] = first_period(now_ps() - FIRST_EDGE_PS);
        rule_first[1] = (now_ps() - FIRST_EDGE_PS) % PERIOD_PS == 0 ? rule_first[0] - 1 : rule_first[0];
        m_first = rule_first[0];
    end

    logic [7:0] nominal [OUTPUTS];
    logic [7:0] expected [OUTPUTS];
    logic [7:0] previous [OUTPUTS];
    logic [7:0] actual [OUTPUTS];

    task automatic model_outputs();
        logic [3:0] control;
        control = controls(m_active, m_write, step, m_setting);
        for (int i = 0; i < 4; i++) expected[i] = {7'b0, control[3 - i]};
        expected[4] = {3'b0, m_addr};
        expected[5] = m_din;
    endtask

    // The device itself tells which outcome a release exactly on a CLK rise took.
    // addr_q and din_q load only at a rise that finds clear_n already high.
    task automatic model_edge();
        bit released, was_asleep;
        if (clk_rose) begin
            was_asleep = m_asleep;
            m_asleep = rst_n === 1'b1 && edge_sleep && (m_asleep || !edge_ce);
            released = !was_asleep && release_ps >= 0
                       && (release_ps < edge_ps(edge_index)
                           || release_ps == edge_ps(edge_index) && clear_n === 1'b1);
            if (released) begin
                m_active = m_running & edge_ce;
                m_write = edge_we;
                m_setting = edge_setting;
                m_running = m_seen;
                if (m_seen) begin
                    m_addr = edge_addr;
                    m_din = edge_din;
                end
                m_seen = 1'b1;
            end else begin
                m_active = 1'b0;
            end

            // sleep clears the synchroniser at once, and a wake releases it just after the rise
            if (m_asleep && !was_asleep) begin
                {m_seen, m_running, m_active} = 3'b000;
                release_ps = -1;
                m_addr = 'x;
                m_din = 'x;
            end else if (was_asleep && !m_asleep) begin
                release_ps = edge_ps(edge_index) + 1;
            end
        end
        model_outputs();
        for (int i = 0; i < OUTPUTS; i++) nominal[i] = expected[i];
    endtask

    // checking
    int failures = 0, listed = 0, unknown_outputs = 0;
    int checks_run [CASES];
    bit watch_first = 1'b0;

    task automatic fail(input string text);
        failures++;
        if (listed < LISTED) begin
            listed++;
            $display("FAIL %s", text);
        end
    endtask

    task automatic check_in(input int which, input bit ok, input string text);
        checks_run[which]++;
        if (!ok) fail(text);
    endtask

    task automatic check(input bit ok, input string text);
        check_in(drive_case, ok, text);
    endtask

    function automatic string shown(input int which, input logic [7:0] value);
        if (which < 4) return $sformatf("%b", value[0]);
        if (which == 4) return $sformatf("0x%h", value[4:0]);
        return $sformatf("0x%h", value);
    endfunction

    function automatic string output_name(input int which);
        case (which)
            0:       return "precharge_b";
            1:       return "wl_en";
            2:       return "write_en";
            3:       return "sense_en";
            4:       return "addr_q";
            default: return "din_q";
        endcase
    endfunction

    function automatic logic [4:1] code_of(input int at_step);
        logic [4:1] code;
        for (int i = 1; i <= 4; i++) code[i] = at_step >= i && at_step <= i + 3;
        return code;
    endfunction

    // register and controls as last checked
    int last_step = 7;
    logic [4:1] last_code;
    logic [3:0] step_4_controls;

    task automatic check_step();
        int allowed;
        bit forced;
        string where;
        logic [3:0] control_pins;
        model_outputs();
        actual[0] = {7'b0, precharge_b};
        actual[1] = {7'b0, wl_en};
        actual[2] = {7'b0, write_en};
        actual[3] = {7'b0, sense_en};
        actual[4] = {3'b0, addr_q};
        actual[5] = din_q;
        where = $sformatf("%s, step %0d", period_label, step);

        // The model expects unknown only where the bench forces the flops, and
        // the changes that the force makes are not counted.
        for (int i = 0; i < OUTPUTS; i++) begin
            allowed = (previous[i] !== nominal[i]) + (rst_fell && nominal[i] !== expected[i]);
            forced = $isunknown(expected[i]);
            checks_run[period_case]++;
            if ($isunknown(actual[i]) && !forced) unknown_outputs++;
            if (actual[i] !== expected[i])
                fail($sformatf("%s: %s is %s, expected %s", where, output_name(i),
                               shown(i, actual[i]), shown(i, expected[i])));
            else if (!forced && changes[i] > allowed)
                fail($sformatf("%s: %s changed %0d times in the step, %0d expected", where, output_name(i),
                               changes[i], allowed));
            else if (!forced && stray_ps[i] != 0)
                fail($sformatf("%s: %s changed at %0d ps, away from the clk8 edge", where, output_name(i),
                               stray_ps[i]));
            previous[i] = expected[i];
            changes[i] = 0;
            stray_ps[i] = 0;
        end
        rst_fell = 1'b0;

        // register code, and the controls while CLK is held
        // A step that repeats is one in which the register rests: step 0 with
        // CLK held low, step 4 with CLK held high.
        control_pins = {precharge_b, wl_en, write_en, sense_en};
        if (stop_case(period_case)) begin
            check_in(period_case, dut.s === code_of(step),
                     $sformatf("%s: step register reads %b (s1 first), the model is at step %0d", where,
                               {dut.s[1], dut.s[2], dut.s[3], dut.s[4]}, step));
            check_in(period_case, !(dut.s === 4'b0000 && precharge_b !== 1'b0),
                     $sformatf("%s: precharge_b is %b while the step register reads step 0", where, precharge_b));
            if (step == last_step && step == 0)
                check_in(period_case, control_pins === 4'b0000,
                         $sformatf("%s: controls %b with CLK held low, all 0 expected", where, control_pins));
            if (step == last_step && step == 4)
                check_in(period_case, control_pins === step_4_controls,
                         $sformatf("%s: controls %b with CLK held high, %b at step 4", where, control_pins,
                                   step_4_controls));
        end
        if (step == 4 && last_step != 4) step_4_controls = control_pins;
        last_step = step;
        last_code = dut.s;

        // sleep control, once a period
        if (period_case == SLEEPS && step == 0) begin
            check_in(SLEEPS, asleep === m_asleep,
                     $sformatf("%s: asleep is %b, expected %b", where, asleep, m_asleep));
            check_in(SLEEPS, clear_n === m_seen,
                     $sformatf("%s: clear_n is %b, expected %b", where, clear_n, m_seen));
            check_in(SLEEPS, running === m_running,
                     $sformatf("%s: running is %b, expected %b", where, running, m_running));
        end

        if (watch_first && rst_n && step == 1 && first_seen < 0 && precharge_b === 1'b1) begin
            first_seen = period;
            first_rise_ps = precharge_rise_ps;
        end
    endtask

    // With both clocks frozen nothing may move
    task automatic check_frozen();
        logic [7:0] now_value [OUTPUTS];
        string where;
        where = $sformatf("%s, frozen at step %0d, slot %0d", period_label, step, edge_index);
        now_value[0] = {7'b0, precharge_b};
        now_value[1] = {7'b0, wl_en};
        now_value[2] = {7'b0, write_en};
        now_value[3] = {7'b0, sense_en};
        now_value[4] = {3'b0, addr_q};
        now_value[5] = din_q;
        for (int i = 0; i < OUTPUTS; i++) begin
            check_in(period_case, now_value[i] === actual[i] && changes[i] == 0,
                     $sformatf("%s: %s is %s after %0d changes, %s when the clocks stopped", where,
                               output_name(i), shown(i, now_value[i]), changes[i], shown(i, actual[i])));
            changes[i] = 0;
            stray_ps[i] = 0;
        end
        check_in(period_case, dut.s === last_code,
                 $sformatf("%s: step register moved to %b", where, dut.s));
    endtask

    always @(frozen_slot) #0.615 check_frozen();

    initial for (int i = 0; i < OUTPUTS; i++) previous[i] = 'x;

    // Outputs are sampled 10 ps before the next clk8 edge
    always @(posedge clk8) begin
        #0.001 model_edge();
        #0.614 check_step();
    end

    // stimulus
    string label;
    int cycle_number;

    function automatic string describe(input logic c, w, input logic [4:0] a, input logic [7:0] d);
        string kind;
        // Icarus 13 can find a known concatenation unknown with $isunknown here, so the reduction is used
        if (^{c, w, a, d} === 1'bx) return "inputs unknown";
        if (c && w) kind = "write";
        else if (c) kind = "read";
        else if (w) kind = "idle, we high";
        else kind = "idle";
        return $sformatf("%s, addr 0x%h, din 0x%h", kind, a, d);
    endfunction

    // Drives one cycle's inputs, then changes nothing until HOLD after the CLK rise that takes them
    task automatic cycle(input logic c, w, input logic [4:0] a, input logic [7:0] d);
        {ce, we, addr, din} = {c, w, a, d};
        drive_label = $sformatf("%s, cycle %0d (%s)", label, cycle_number, describe(c, w, a, d));
        cycle_number++;
        @(posedge clk);
        #(HOLD);
    endtask

    function automatic logic [4:0] address_at(input int at);
        return 5'(at * 7 + 3);
    endfunction

    function automatic logic [7:0] data_at(input int at);
        return 8'(at * 29 + 90);
    endfunction

    // One reset: rst_n falls in the first cycle (unless already low) and rises in the third, at
    // release_step plus offset_ps. Commands are issued at every CLK rise up to one after the
    // first allowed, the earlier kind just before it.
    task automatic reset_test(input int which, input string name, input int assert_step,
                              input int release_step, input int offset_ps, input bit write_first,
                              input bit in_flight_write, input int setting, input int delay_index,
                              input bit unknown_inputs);
        int start, release_at;
        logic active, write;
        string allowed;
        label = name;
        drive_case = which;
        sleep = 1'b0;
        cycle_number = 0;
        start = period + 1;
        release_at = FIRST_EDGE_PS + (start + 2) * PERIOD_PS + release_step * STEP_PS + offset_ps;
        watch_first = 1'b1;

        fork
            begin
                if (assert_step >= 0) begin
                    #((FIRST_EDGE_PS + start * PERIOD_PS + assert_step * STEP_PS + 200 - now_ps()) / 1000.0);
                    rst_n = 1'b0;
                end
                #((release_at - now_ps()) / 1000.0);
                rst_n = 1'b1;
            end
            for (int c = 0; c < TEST_CYCLES; c++) begin
                if (c == 2) begin
                    sense_step = 2'(setting);
                    clk_delay = delay_of(delay_index);
                end
                if (unknown_inputs && c < 2) begin
                    cycle(1'bx, 1'bx, 'x, 'x);
                end else if (c == 0) begin
                    cycle(1'b1, in_flight_write, address_at(start + c), data_at(start + c));
                end else begin
                    active = m_first < start || start + c <= m_first + 1;
                    write = start + c == m_first ? write_first : !write_first;
                    cycle(active, write, address_at(start + c), data_at(start + c));
                end
            end
        join

        watch_first = 1'b0;
        check(first_seen >= 0 && edge_ps(8 * first_seen) - release_at >= PERIOD_PS,
              $sformatf("%s: first command taken at %0d ps, less than a whole CLK period after rst_n rose at %0d ps",
                        name, first_seen >= 0 ? edge_ps(8 * first_seen) : -1, release_at));
        if (rule_first[1] == rule_first[0]) allowed = $sformatf("%0d", rule_first[0] - start);
        else allowed = $sformatf("%0d or %0d", rule_first[1] - start, rule_first[0] - start);
        check(first_seen == rule_first[0] || first_seen == rule_first[1],
              $sformatf("%s: first command taken in cycle %0d, expected in cycle %s", name, first_seen - start,
                        allowed));
        check(first_seen >= 0 && first_rise_ps == edge_ps(8 * first_seen + 1),
              $sformatf("%s: precharge_b of the first command rose at %0d ps, its step 1 began at %0d ps",
                        name, first_rise_ps, edge_ps(8 * first_seen + 1)));
    endtask

    // read, write or idle in each cycle of a stream
    string stream_ops = "IRWRRWWIRIWIRRWI";

    task automatic command_stream(input int setting, input int delay_index);
        byte op;
        label = $sformatf("commands at sense_step %0d, clk_d %.2f ns", setting, delay_of(delay_index));
        drive_case = COMMANDS;
        sleep = 1'b0;
        cycle_number = 0;
        for (int c = 0; c < STREAM_CYCLES; c++) begin
            op = stream_ops[c];
            cycle(op != "I", op == "W" || op == "I" && c % 2 == 1,
                  address_at(c + 5 * setting + 11 * delay_index), data_at(c + 3 * setting + 7 * delay_index));
            // the first op is idle, so the static pins change between commands
            if (c == 0) begin
                sense_step = 2'(setting);
                clk_delay = delay_of(delay_index);
            end
        end
    endtask

    // Each input is the complement of the one before, so a late capture shows
    task automatic zero_hold();
        label = "inputs changed 60 ps after CLK";
        drive_case = ZERO_HOLD;
        sleep = 1'b0;
        cycle_number = 0;
        for (int c = 0; c < HOLD_CYCLES; c++) begin
            cycle(c % 4 != 0, c % 2 == 1, c % 2 ? 5'b01001 : 5'b10110, c % 2 ? 8'b10010110 : 8'b01101001);
            if (c == 0) begin
                sense_step = 2'd1;
                clk_delay = delay_of(0);
            end
        end
    endtask

    // The step register is set to each code in each step of an idle cycle, and a command follows
    // after one more idle cycle, four clk8 edges being enough to realign it
    logic [4:1] start_state;

    task automatic start_states();
        drive_case = START_STATES;
        sleep = 1'b0;
        for (int code = 0; code < STATES; code++)
            for (int at_step = 0; at_step < 8; at_step++) begin
                label = $sformatf("step register set to %b in step %0d", 4'(code), at_step);
                cycle_number = 0;
                cycle(1'b0, 1'b0, address_at(code), data_at(at_step));
                sense_step = 2'(code + at_step);
                #(at_step * 0.625 + 0.3 - HOLD);
                start_state = 4'(code);
                force dut.s = start_state;
                #0.001 release dut.s;
                cycle(1'b0, 1'b1, address_at(code + 1), data_at(at_step + 1));
                cycle(1'b1, (code + at_step) % 2 == 1, address_at(code + 2), data_at(at_step + 2));
            end
    endtask

    // how a sleep test enters sleep
    localparam int ENTER_READ = 0, ENTER_WRITE = 1, ENTER_IDLE = 2, ENTER_STREAM_READ = 3,
                   ENTER_STREAM_WRITE = 4;

    function automatic string entry_name(input int entry, input int setting);
        case (entry)
            ENTER_READ:        return $sformatf("sleep after a read at sense_step %0d", setting);
            ENTER_WRITE:       return "sleep after a write";
            ENTER_IDLE:        return "sleep after an idle cycle";
            ENTER_STREAM_READ: return "sleep raised with ce high, stream ending in a read";
            default:           return "sleep raised with ce high, stream ending in a write";
        endcase
    endfunction

    function automatic int step_ps(input int at_period, input int at_step, input int offset_ps);
        return edge_ps(8 * at_period + at_step) + offset_ps;
    endfunction

    task automatic wait_until(input int at_ps);
        #((at_ps - now_ps()) / 1000.0);
    endtask

    // One sleep over fifteen cycles. Cycle 3 holds the entry's command, cycle 4
    // is the idle cycle that sleeps, and cycles 5 and 6 bring commands while
    // asleep, the clocks stopping between them if asked. Cycle 7 is the wake,
    // or the cycle in which rst_n rises, so the commands of cycles 7 to 9 must
    // be ignored and those of cycles 10 to 13 taken.
    task automatic sleep_test(input string name, input int entry, input int setting, input int delay_index,
                              input int wake_step, input bit write_first, input bit stop_clocks,
                              input bit reset_in_sleep);
        int start, skip;
        string ops;
        byte op;
        label = name;
        drive_case = SLEEPS;
        cycle_number = 0;
        start = period + 1;
        skip = stop_clocks ? STOPPED_PERIODS : 0;
        clear_rise_ps = -1;
        running_rise_ps = -1;
        if (stop_clocks) begin
            pause_slot = 8 * (start + 5) + 7;
            pause_length = 8 * STOPPED_PERIODS;
            pause_clk8 = 1'b0;
        end

        case (entry)
            ENTER_READ, ENTER_STREAM_READ:   ops = "IWWR";
            ENTER_WRITE, ENTER_STREAM_WRITE: ops = "IRRW";
            default:                         ops = "IWRI";
        endcase
        ops = {ops, "IWR", write_first ? "RWRWRWR" : "WRWRWRW", "I"};

        fork
            // sleep and rst_n
            // A command entry raises sleep in step 3 of its own cycle, while it runs.
            begin
                if (entry == ENTER_STREAM_READ || entry == ENTER_STREAM_WRITE)
                    wait_until(step_ps(start, 0, $rtoi(HOLD * 1000.0)));
                else if (entry == ENTER_IDLE)
                    wait_until(step_ps(start + 3, 0, $rtoi(HOLD * 1000.0)));
                else
                    wait_until(step_ps(start + 3, 3, 300));
                sleep = 1'b1;
                if (reset_in_sleep) begin
                    wait_until(step_ps(start + 5, 2, 300));
                    rst_n = 1'b0;
                    wait_until(step_ps(start + 6, 5, 300));
                    sleep = 1'b0;
                    wait_until(step_ps(start + 7, wake_step, 300));
                    rst_n = 1'b1;
                end else begin
                    wait_until(step_ps(start + 6 + skip, wake_step, 300));
                    sleep = 1'b0;
                end
            end

            for (int c = 0; c < SLEEP_CYCLES; c++) begin
                if (c == 1) begin
                    sense_step = 2'(setting);
                    clk_delay = delay_of(delay_index);
                end
                op = ops[c];
                cycle(op != "I", op == "W", address_at(start + c), data_at(start + c));
            end
        join

        pause_slot = -1;
        check(clear_rise_ps == edge_ps(8 * (start + 8 + skip)),
              $sformatf("%s: clear_n rose at %0d ps, expected at the first CLK rise after the wake, %0d ps",
                        name, clear_rise_ps, edge_ps(8 * (start + 8 + skip))));
        check(running_rise_ps == edge_ps(8 * (start + 9 + skip)),
              $sformatf("%s: running rose at %0d ps, expected at the second CLK rise after the wake, %0d ps",
                        name, running_rise_ps, edge_ps(8 * (start + 9 + skip))));
    endtask

    // Stopped clocks. The entry command's cycle holds the pause, and a read,
    // a write and an idle cycle follow the restart. The pause comes after the
    // entry's step at_step: CLK held low fills the end of the low half, so the
    // register rests at step 0 for the whole pause, and CLK held high fills
    // the end of the high half, where it rests at step 4.
    localparam int HOLD_LOW = 0, HOLD_HIGH = 1, FREEZE = 2;

    function automatic int hold_length(input int index);
        case (index)
            0:       return 20;
            1:       return 8;
            2:       return 24;
            default: return 8 * STOPPED_PERIODS;
        endcase
    endfunction

    function automatic string hold_name(input int length);
        if (length % 8 != 0) return $sformatf("%0d clk8 steps", length);
        if (length == 8) return "one CLK period";
        return $sformatf("%0d CLK periods", length / 8);
    endfunction

    // entries 0 to 3 are reads at that sense_step, 4 a write and 5 an idle cycle
    function automatic string stop_entry_name(input int entry);
        if (entry < 4) return $sformatf("a read at sense_step %0d", entry);
        if (entry == 4) return "a write";
        return "an idle cycle";
    endfunction

    task automatic stopped_clock_test(input int kind, input int at_step, input int length, input int entry,
                                      input int index);
        int setting;
        string what;
        setting = entry < 4 ? entry : index % 4;
        case (kind)
            HOLD_LOW:  what = $sformatf("CLK held low for %s", hold_name(length));
            HOLD_HIGH: what = $sformatf("CLK held high for %s", hold_name(length));
            default:   what = $sformatf("both clocks stopped at step %0d for %0d slots", at_step, length);
        endcase
        label = $sformatf("%s in %s", what, stop_entry_name(entry));
        drive_case = kind == FREEZE ? FROZEN_CLOCKS : HELD_CLOCKS;
        sleep = 1'b0;
        cycle_number = 0;
        clk_delay = delay_of(index % DELAYS);
        sense_step = 2'(setting);

        // the cycle before ran without a pause, so the entry's CLK rise is eight slots on
        pause_slot = last_rise_slot + 8 + at_step;
        pause_length = length;
        pause_clk8 = kind != FREEZE;
        cycle(entry < 5, entry == 4, address_at(index), data_at(index));
        cycle(1'b1, 1'b0, address_at(index + 1), data_at(index + 1));
        cycle(1'b1, 1'b1, address_at(index + 2), data_at(index + 2));
        cycle(1'b0, 1'b0, address_at(index + 3), data_at(index + 3));
        pause_slot = -1;
    endtask

    task automatic report();
        int run, plan, total_run, total_plan;
        total_run = 0;
        total_plan = 0;
        for (int c = 0; c < CASES; c++) begin
            run = checks_run[c];
            plan = planned(c);
            total_run += run;
            total_plan += plan;
            if (run != plan) begin
                failures += run > plan ? run - plan : plan - run;
                $display("FAIL %s: %0d checks ran, %0d were planned", case_name(c), run, plan);
            end
        end
        if (failures > listed) $display("%0d failures are not listed", failures - listed);
        $display("Checks run: %0d of %0d planned", total_run, total_plan);
        $display("sequencer.failures = %0d", failures);
        $display("sequencer.unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    endtask

    initial begin
        #(TOTAL_CYCLES * 5.0 + 100.0);
        fail("the run did not reach its end");
        report();
    end

    initial begin
        int index;
        rst_n = 1'b0;
        for (int c = 0; c < CASES; c++) checks_run[c] = 0;
        for (int i = 0; i < OUTPUTS; i++) begin
            changes[i] = 0;
            stray_ps[i] = 0;
        end

        // power-up, inputs unknown at first
        reset_test(POWER_UP, "power-up", -1, 3, 200, 1'b1, 1'b0, 0, 1, 1'b1);

        for (int d = 0; d < DELAYS; d++)
            for (int setting = 0; setting < 4; setting++) command_stream(setting, d);

        zero_hold();
        start_states();

        // release in the middle of each step, and 5 ps before, on and 5 ps after each clk8 edge
        index = 0;
        for (int write_first = 0; write_first < 2; write_first++)
            for (int point = 0; point < RELEASE_POINTS; point++) begin
                int at_edge, offset;
                string kind, where;
                at_edge = point % 8;
                offset = point < 8 ? 300 : (point / 8 - 2) * 5;
                if (write_first) kind = "write";
                else kind = "read";
                if (point < 8) where = $sformatf("in step %0d", at_edge);
                else if (offset == 0) where = $sformatf("on clk8 edge %0d", at_edge);
                else if (offset < 0) where = $sformatf("5 ps before clk8 edge %0d", at_edge);
                else where = $sformatf("5 ps after clk8 edge %0d", at_edge);
                reset_test(RELEASES, $sformatf("reset released %s, %s first", where, kind),
                           index % 7, at_edge, offset, write_first, index % 2, index % 4, index % 3, 1'b0);
                index++;
            end

        reset_test(MID_RESETS, "reset during a write's wordline", 2, 5, 300, 1'b0, 1'b1, 1, 2, 1'b0);
        reset_test(MID_RESETS, "reset while a read senses", 4, 1, 100, 1'b1, 1'b0, 2, 0, 1'b0);

        // sleep after each kind of cycle, with the wake in each step
        for (int wake = 0; wake < 8; wake++) begin
            int entry;
            entry = wake < 4 ? ENTER_READ : wake - 3;
            sleep_test($sformatf("%s, wake in step %0d", entry_name(entry, wake % 4), wake),
                       entry, wake % 4, wake % 3, wake, wake % 2, 1'b0, 1'b0);
        end
        sleep_test($sformatf("%s, clocks stopped for %0d periods, wake in step 3", entry_name(ENTER_WRITE, 2),
                             STOPPED_PERIODS), ENTER_WRITE, 2, 1, 3, 1'b0, 1'b1, 1'b0);
        sleep_test($sformatf("%s, rst_n low in sleep and released in step 6", entry_name(ENTER_READ, 3)),
                   ENTER_READ, 3, 2, 6, 1'b1, 1'b0, 1'b1);

        // CLK held low from its fall and high from a rise that takes a command
        index = 0;
        for (int kind = HOLD_LOW; kind <= HOLD_HIGH; kind++)
            for (int length = 0; length < HOLD_LENGTHS; length++)
                for (int entry = 0; entry < ENTRIES; entry++) begin
                    stopped_clock_test(kind, kind == HOLD_LOW ? 7 : 3, hold_length(length), entry, index);
                    index++;
                end

        // both clocks frozen at each step of a read at each sense_step and of a write
        for (int entry = 0; entry < FROZEN_ENTRIES; entry++)
            for (int at_step = 0; at_step < 8; at_step++) begin
                stopped_clock_test(FREEZE, at_step, FROZEN_SLOTS, entry, index);
                index++;
            end

        // one more CLK rise closes the last command's count of sense_en rises
        label = "closing cycle";
        drive_case = FROZEN_CLOCKS;
        cycle_number = 0;
        cycle(1'b0, 1'b0, address_at(index), data_at(index));

        // past the last step's sample
        #(5.0 - HOLD - 0.005);
        report();
    end

endmodule
