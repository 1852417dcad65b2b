`timescale 1ns / 1ps

// sinc^3 from y to fs/R, R = 8, 16 or 32 (osr 0, 1, 2 or 3), as three integrators at fs and three
// combs at fs/R. y_dec is the filter's output divided by R^3, so it keeps the full scale of y.
// The integrators wrap, which the combs undo as long as WIDTH holds 16 + 3 log2(R) bits.
// A restart (clear, or a new ratio) empties the filter. The third output after it is the first
// whose 3R - 2 taps all follow the restart, and the first marked valid.
module decimator (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               clear,
    input  logic [1:0]         osr,
    input  logic signed [15:0] y,
    input  logic               y_valid,
    output logic signed [15:0] y_dec,
    output logic               y_dec_valid
);

    localparam int                      WIDTH        = 32;
    localparam logic signed [WIDTH-1:0] HIGH         = 32767;
    localparam logic signed [WIDTH-1:0] LOW          = -32768;
    localparam logic signed [WIDTH-1:0] HALF_STEP_8  = 1 << 8;
    localparam logic signed [WIDTH-1:0] HALF_STEP_16 = 1 << 11;
    localparam logic signed [WIDTH-1:0] HALF_STEP_32 = 1 << 14;

    logic [2:0]              ratio_log2, ratio_held;
    logic                    restart;
    logic [4:0]              count, last;
    logic [1:0]              outputs;
    logic signed [WIDTH-1:0] integral1, integral2, integral3;
    logic signed [WIDTH-1:0] sum1, sum2, sum3;
    logic signed [WIDTH-1:0] delay1, delay2, delay3;
    logic signed [WIDTH-1:0] comb1, comb2, comb3;
    logic signed [WIDTH-1:0] rounded;

    assign ratio_log2 = osr == 2'd0 ? 3'd3 : osr == 2'd1 ? 3'd4 : 3'd5;
    assign restart    = clear || ratio_log2 != ratio_held;
    assign last       = 5'((1 << ratio_log2) - 1);

    // integrators, this sample included
    assign sum1 = integral1 + WIDTH'(y);
    assign sum2 = integral2 + sum1;
    assign sum3 = integral3 + sum2;

    // combs at the output instant
    assign comb1 = sum3 - delay1;
    assign comb2 = comb1 - delay2;
    assign comb3 = comb2 - delay3;

    // divide by R^3 with rounding
    always_comb begin
        case (ratio_log2)
            3'd3:    rounded = (comb3 + HALF_STEP_8) >>> 9;
            3'd4:    rounded = (comb3 + HALF_STEP_16) >>> 12;
            default: rounded = (comb3 + HALF_STEP_32) >>> 15;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ratio_held  <= 3'd3;
            count       <= '0;
            outputs     <= '0;
            integral1   <= '0;
            integral2   <= '0;
            integral3   <= '0;
            delay1      <= '0;
            delay2      <= '0;
            delay3      <= '0;
            y_dec       <= '0;
            y_dec_valid <= 1'b0;
        end else if (restart) begin
            ratio_held  <= ratio_log2;
            count       <= '0;
            outputs     <= '0;
            integral1   <= '0;
            integral2   <= '0;
            integral3   <= '0;
            delay1      <= '0;
            delay2      <= '0;
            delay3      <= '0;
            y_dec_valid <= 1'b0;
        end else begin
            y_dec_valid <= 1'b0;
            if (y_valid) begin
                integral1 <= sum1;
                integral2 <= sum2;
                integral3 <= sum3;
                if (count == last) begin
                    count  <= '0;
                    delay1 <= sum3;
                    delay2 <= comb1;
                    delay3 <= comb2;
                    if (outputs == 2'd2) begin
                        y_dec_valid <= 1'b1;
                        if (rounded > HIGH)     y_dec <= 16'sh7fff;
                        else if (rounded < LOW) y_dec <= 16'sh8000;
                        else                    y_dec <= rounded[15:0];
                    end else begin
                        outputs <= outputs + 1'b1;
                    end
                end else begin
                    count <= count + 1'b1;
                end
            end
        end
    end

endmodule
