`timescale 1ns / 1ps

module weyhybrid_logic (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               cal_start,
    input  logic [5:0]         d1,
    input  logic [6:0]         d2,
    output logic               cal_en,
    output logic               cal_up,
    output logic [1:0]         dither,
    output logic signed [15:0] y,
    output logic               y_valid,
    output logic [17:0]        g,
    output logic               cal_done,
    output logic               cal_fail
);

    logic signed [2:0] d1_code;
    logic signed [3:0] d2_code;
    logic              pair_valid;
    logic              step_en, step_up;
    logic [1:0]        step_dither;
    logic              g_load;
    logic [17:0]       g_new, g_inv_new, g_inv;
    logic [1:0]        reset_sync;
    logic              reset_n;

    // rst_n may fall at any time and clears every register at once; its release is taken
    // through two registers so that every register leaves reset on the same rise of clk
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    capture capture_0 (.clk, .rst_n(reset_n), .d1, .d2, .d1_code, .d2_code, .valid(pair_valid));

    calibration calibration_0 (
        .clk, .rst_n(reset_n), .cal_start, .valid_in(pair_valid), .d1_code, .d2_code,
        .cal_en, .cal_up, .dither, .step_en, .step_up, .step_dither,
        .g_load, .g_out(g_new), .g_inv_out(g_inv_new), .cal_done, .cal_fail
    );

    recombine recombine_0 (
        .clk, .rst_n(reset_n), .valid_in(pair_valid), .d1_code, .d2_code,
        .step_en, .step_up, .dither(step_dither),
        .g_load, .g_in(g_new), .g_inv_in(g_inv_new), .g, .g_inv,
        .y, .valid_out(y_valid)
    );

endmodule
