// hc_sram_model: real-number model of the macro's analog part behind the sequencer
//
// The controls reach the array t_control after the sequencer moves them, and
// the addressed wordline rises t_decode after wl_en. From then on the far cell
// splits its bitline at I_cell / C_bitline until sense_en. A split under six
// offset sigmas reads as X; otherwise dout moves t_sense(split) + t_out after
// sense_en. A write takes only if the wordline stays up for t_write. Every
// parameter comes from the block runs of the model bench. The defaults are
// invalid on purpose, so that a model left without them stops at time zero.

`timescale 1ns / 1ps

module hc_sram_model #(
    parameter real VDD_MV          = -1.0,
    parameter real T_CONTROL_NS    = -1.0,
    parameter real T_DECODE_NS     = -1.0,
    parameter real I_CELL_UA       = -1.0,
    parameter real C_BITLINE_FF    = -1.0,
    parameter real OFFSET_SIGMA_MV = -1.0,
    parameter real T_OUT_RISE_NS   = -1.0,
    parameter real T_OUT_FALL_NS   = -1.0,
    parameter real T_WRITE_NS      = -1.0,
    // t_sense(split): six points, splits rising, the last one the full supply
    parameter real SPLIT_MV_0      = -1.0,
    parameter real SPLIT_MV_1      = -1.0,
    parameter real SPLIT_MV_2      = -1.0,
    parameter real SPLIT_MV_3      = -1.0,
    parameter real SPLIT_MV_4      = -1.0,
    parameter real SPLIT_MV_5      = -1.0,
    parameter real T_SENSE_NS_0    = -1.0,
    parameter real T_SENSE_NS_1    = -1.0,
    parameter real T_SENSE_NS_2    = -1.0,
    parameter real T_SENSE_NS_3    = -1.0,
    parameter real T_SENSE_NS_4    = -1.0,
    parameter real T_SENSE_NS_5    = -1.0
) (
    input  logic [4:0] addr_q,
    input  logic [7:0] din_q,
    input  logic       precharge_b,
    input  logic       wl_en,
    input  logic       write_en,
    input  logic       sense_en,
    output logic [7:0] dout
);

    localparam int POINTS = 6;

    real split_points [0:POINTS-1];
    real sense_times [0:POINTS-1];

    // parameter check
    // t_sense at the full split is zero by its definition; every other
    // parameter must be positive.
    initial begin
        split_points = '{SPLIT_MV_0, SPLIT_MV_1, SPLIT_MV_2, SPLIT_MV_3, SPLIT_MV_4, SPLIT_MV_5};
        sense_times  = '{T_SENSE_NS_0, T_SENSE_NS_1, T_SENSE_NS_2, T_SENSE_NS_3, T_SENSE_NS_4, T_SENSE_NS_5};
        if (!(VDD_MV > 0 && T_CONTROL_NS > 0 && T_DECODE_NS > 0 && I_CELL_UA > 0 && C_BITLINE_FF > 0
              && OFFSET_SIGMA_MV > 0 && T_OUT_RISE_NS > 0 && T_OUT_FALL_NS > 0 && T_WRITE_NS > 0))
            $fatal(1, "hc_sram_model: a parameter is missing or not positive (no parameter file from the model bench?)");
        for (int i = 0; i < POINTS; i++) begin
            if (!(split_points[i] > 0 && sense_times[i] >= 0))
                $fatal(1, "hc_sram_model: t_sense point %0d is missing or negative", i);
            if (i > 0 && !(split_points[i] > split_points[i-1]))
                $fatal(1, "hc_sram_model: t_sense splits do not rise at point %0d", i);
        end
    end

    // array, word w at row w[4:1], column w[0]
    logic [7:0] memory [0:31];

    // controls at the array
    logic [4:0] addr_pin;
    logic [7:0] din_pin;
    logic       precharge_pin = 1'b0;
    logic       wl_en_pin     = 1'b0;
    logic       write_en_pin  = 1'b0;
    logic       sense_en_pin  = 1'b0;

    always @(addr_q)      addr_pin      <= #(T_CONTROL_NS) addr_q;
    always @(din_q)       din_pin       <= #(T_CONTROL_NS) din_q;
    always @(precharge_b) precharge_pin <= #(T_CONTROL_NS) precharge_b;
    always @(wl_en)       wl_en_pin     <= #(T_CONTROL_NS) wl_en;
    always @(write_en)    write_en_pin  <= #(T_CONTROL_NS) write_en;
    always @(sense_en)    sense_en_pin  <= #(T_CONTROL_NS) sense_en;

    // wordline of the addressed row
    logic    wordline = 1'b0;
    logic [4:0] word;
    realtime wordline_rise = -1.0, wordline_fall = -1.0;
    realtime precharge_off = -1.0;
    realtime write_rise = -1.0, write_fall = -1.0;

    always @(wl_en_pin) wordline <= #(T_DECODE_NS) wl_en_pin;

    always @(posedge precharge_pin) precharge_off = $realtime;
    always @(posedge write_en_pin)  write_rise    = $realtime;
    always @(negedge write_en_pin)  write_fall    = $realtime;

    always @(posedge wordline) begin
        wordline_rise = $realtime;
        word = addr_pin;
    end

    // write: the cell flips only if the driven wordline lasts t_write
    // A short write leaves the bits that should change unknown.
    always @(negedge wordline) begin
        realtime start, stop;
        wordline_fall = $realtime;
        start = write_rise > wordline_rise ? write_rise : wordline_rise;
        stop  = write_en_pin ? wordline_fall : (write_fall < wordline_fall ? write_fall : wordline_fall);
        if (write_rise >= 0 && write_rise < wordline_fall && stop > start) begin
            if (stop - start >= T_WRITE_NS)
                memory[word] = din_pin;
            else
                for (int bit_index = 0; bit_index < 8; bit_index++)
                    if (memory[word][bit_index] !== din_pin[bit_index])
                        memory[word][bit_index] = 1'bx;
        end
    end

    // bitline split at sense_en: v = I_cell (t - t_wl) / C_bitline, at most VDD
    real split_mv = 0.0;

    function automatic real bitline_split(input realtime now);
        realtime start, stop;
        real split;
        if (!precharge_pin || wordline_rise < 0 || wordline_rise < precharge_off)
            return 0.0;
        start = wordline_rise;
        stop  = wordline ? now : wordline_fall;
        if (stop <= start)
            return 0.0;
        split = 1000.0 * I_CELL_UA * (stop - start) / C_BITLINE_FF;
        return split < VDD_MV ? split : VDD_MV;
    endfunction

    // t_sense(split), linear in ln(split) between points, flat above the last
    function automatic real sense_time(input real split);
        int i;
        if (split >= split_points[POINTS-1])
            return sense_times[POINTS-1];
        i = 0;
        while (i < POINTS - 2 && split >= split_points[i+1])
            i++;
        return sense_times[i] + (sense_times[i+1] - sense_times[i])
               * ($ln(split) - $ln(split_points[i])) / ($ln(split_points[i+1]) - $ln(split_points[i]));
    endfunction

    // read
    initial dout = 8'b0;

    always @(posedge sense_en_pin) begin
        logic [7:0] data;
        real sensed;
        split_mv = bitline_split($realtime);
        data = memory[word];
        if (split_mv < 6.0 * OFFSET_SIGMA_MV) begin
            dout <= 8'bx;
        end else begin
            sensed = sense_time(split_mv);
            for (int bit_index = 0; bit_index < 8; bit_index++)
                if (data[bit_index] === 1'bx)
                    dout[bit_index] <= 1'bx;
                else if (data[bit_index] !== dout[bit_index])
                    dout[bit_index] <= #(sensed + (data[bit_index] ? T_OUT_RISE_NS : T_OUT_FALL_NS))
                                       data[bit_index];
        end
    end

endmodule
