`timescale 1ns / 1ps

module weyhybrid_logic #(
    // the longest run of overflowing samples on a -1 dBFS tone is 5 in the model with the model
    // bench's comparator offsets, over 300 draws
    parameter int OVERLOAD_RUN = 6,
    // clocks after pd_s falls before y counts again: the codes settle 21 samples after pd falls at
    // ss_cold (power_down bench, transistors), and capture and recombine add 3
    parameter int WAKE_CYCLES = 24
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               cal_start,
    input  logic [5:0]         d1,
    input  logic [6:0]         d2,
    output logic               cal_en,
    output logic               cal_up,
    output logic [1:0]         dither,
    output logic               cal_hold,
    output logic [1:0]         fine_dither,
    output logic               int_reset,
    output logic signed [15:0] y,
    output logic               y_valid,
    output logic               ovr,
    output logic [17:0]        g,
    output logic               cal_done,
    output logic               cal_fail,
    input  logic               pd,
    input  logic [1:0]         osr,
    output logic               pd_s,
    output logic signed [15:0] y_dec,
    output logic               y_dec_valid
);

    localparam int RUN_WIDTH = $clog2(OVERLOAD_RUN + 1);

    logic signed [2:0] d1_code;
    logic signed [3:0] d2_code;
    logic              pair_valid;
    logic              step_en, step_up;
    logic [1:0]        step_dither;
    logic              g_load;
    logic [17:0]       g_new, g_inv_new, g_inv;
    logic [1:0]        reset_sync;
    logic              reset_n;

    logic                 overflow_high, overflow_low, overflow, same_sign;
    logic [RUN_WIDTH-1:0] run, run_next;
    logic                 run_high;
    logic                 overload, overload_high;
    logic                 hold_delay, hold_aligned;

    localparam int WAKE_WIDTH = WAKE_CYCLES > 0 ? $clog2(WAKE_CYCLES + 1) : 1;

    logic [1:0]            pd_sync;
    logic [1:0]            osr_sync, osr_s;
    logic [WAKE_WIDTH-1:0] wake_count;
    logic                  awake, y_ready, y_dec_ready;

    // rst_n may fall at any time and clears every register at once; its release is taken
    // through two registers so that every register leaves reset on the same rise of clk
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    capture capture_0 (
        .clk, .rst_n(reset_n), .d1, .d2, .d1_code, .d2_code, .valid(pair_valid),
        .overflow_high, .overflow_low
    );

    // overload: a run of samples that overflow both stages with one sign
    // The flags of sample n are read on rise n + 2, so int_reset holds sample n + 2 and later.
    assign overflow  = overflow_high || overflow_low;
    assign same_sign = run != '0 && run_high == overflow_high;
    assign run_next  = !same_sign ? RUN_WIDTH'(1) : run == RUN_WIDTH'(OVERLOAD_RUN) ? run : run + 1'b1;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            run           <= '0;
            run_high      <= 1'b0;
            overload      <= 1'b0;
            overload_high <= 1'b0;
        end else if (overflow) begin
            run           <= run_next;
            run_high      <= overflow_high;
            overload      <= overload || run_next == RUN_WIDTH'(OVERLOAD_RUN);
            overload_high <= overflow_high;
        end else begin
            run           <= '0;
            overload      <= 1'b0;
        end
    end

    assign int_reset = overload;

    // the hold of each sample, delayed to meet its codes at the output of capture
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            hold_delay   <= 1'b0;
            hold_aligned <= 1'b0;
        end else begin
            hold_delay   <= int_reset;
            hold_aligned <= hold_delay;
        end
    end

    // power-down and ratio requests, both asynchronous
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            pd_sync  <= '0;
            osr_sync <= '0;
            osr_s    <= '0;
        end else begin
            pd_sync  <= {pd_sync[0], pd};
            osr_sync <= osr;
            osr_s    <= osr_sync;
        end
    end

    assign pd_s = pd_sync[1];

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)              wake_count <= '0;
        else if (pd_s)             wake_count <= WAKE_WIDTH'(WAKE_CYCLES);
        else if (wake_count != '0) wake_count <= wake_count - 1'b1;
    end

    assign awake = !pd_s && wake_count == '0;

    calibration calibration_0 (
        .clk, .rst_n(reset_n), .cal_start, .valid_in(pair_valid), .d1_code, .d2_code,
        .cal_en, .cal_up, .dither, .step_en, .step_up, .step_dither,
        .g_load, .g_out(g_new), .g_inv_out(g_inv_new), .cal_hold, .fine_dither, .cal_done, .cal_fail,
        .abort(pd_s)
    );

    // ovr marks the codes of y that are clamped, a clock after int_reset has changed
    recombine recombine_0 (
        .clk, .rst_n(reset_n), .valid_in(pair_valid), .d1_code, .d2_code,
        .step_en, .step_up, .dither(step_dither),
        .g_load, .g_in(g_new), .g_inv_in(g_inv_new),
        .hold_in(hold_aligned), .overload_in(overload), .overload_high,
        .g, .g_inv, .y, .valid_out(y_ready), .ovr
    );

    assign y_valid = y_ready && awake;

    decimator decimator_0 (
        .clk, .rst_n(reset_n), .clear(!awake), .osr(osr_s), .y, .y_valid, .y_dec, .y_dec_valid(y_dec_ready)
    );

    assign y_dec_valid = y_dec_ready && awake;

endmodule
