`timescale 1ns / 1ps

// y = 8192 D1 + (1 - z^-1)^2 (4096 D2' / G), with d2_code = 2 D2 and g_inv = 1/G, g = G in Q2.16.
// D2' is D2 with a forced calibration step and its dither added back, counted in LSB2/64.
// A sample taken with the integrators held at zero has W = U, so its y takes no history and
// leaves none; while the overload flag is high, y is full scale of the overload's sign.
module recombine (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               valid_in,
    input  logic signed [2:0]  d1_code,
    input  logic signed [3:0]  d2_code,
    input  logic               step_en,
    input  logic               step_up,
    input  logic [1:0]         dither,
    input  logic               g_load,
    input  logic [17:0]        g_in,
    input  logic [17:0]        g_inv_in,
    input  logic               hold_in,
    input  logic               overload_in,
    input  logic               overload_high,
    output logic [17:0]        g,
    output logic [17:0]        g_inv,
    output logic signed [15:0] y,
    output logic               valid_out,
    output logic               ovr
);

    localparam logic [17:0]        G_NOMINAL     = 18'd131072;
    localparam logic [17:0]        G_INV_NOMINAL = 18'd32768;
    localparam logic signed [15:0] FULL_SCALE    = 16'sd24576;

    logic signed [11:0] step_back, dither_back, d2_fine;
    logic signed [31:0] error_now, error_last, error_older;
    logic signed [33:0] shaped;
    logic signed [34:0] total;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            g     <= G_NOMINAL;
            g_inv <= G_INV_NOMINAL;
        end else if (g_load) begin
            g     <= g_in;
            g_inv <= g_inv_in;
        end
    end

    // the window moved 2 LSB2 with the step; the step itself is G LSB2 and the dither units
    // G/16 and G/8 LSB2, all lowering the residue when their control is high
    logic signed [11:0] step_size, dither0_size, dither1_size;

    assign step_size    = $signed({4'd0, g[17:10]});
    assign dither0_size = $signed({8'd0, g[17:14]});
    assign dither1_size = $signed({7'd0, g[17:13]});

    assign step_back   = !step_en ? 12'sd0 : step_up ? step_size - 12'sd128 : 12'sd128 - step_size;
    assign dither_back = !step_en ? 12'sd0 : (dither[0] ? dither0_size : -dither0_size)
                                           + (dither[1] ? dither1_size : -dither1_size);

    assign d2_fine = 12'(32 * d2_code) + step_back + dither_back;

    // 4096 (d2_fine / 64) g_inv / 2^16 = d2_fine g_inv / 1024
    assign error_now = d2_fine * $signed({1'b0, g_inv});
    assign shaped    = hold_in ? 34'(error_now) : error_now - 2 * error_last + error_older;
    assign total     = $signed({d1_code, 13'd0}) + ((shaped + 34'sd512) >>> 10);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            error_last  <= '0;
            error_older <= '0;
            y           <= '0;
            valid_out   <= 1'b0;
            ovr         <= 1'b0;
        end else if (valid_in) begin
            error_last  <= hold_in ? '0 : error_now;
            error_older <= hold_in ? '0 : error_last;
            valid_out   <= 1'b1;
            ovr         <= overload_in;
            if (overload_in)               y <= overload_high ? FULL_SCALE : -FULL_SCALE;
            else if (total > 35'sd32767)   y <= 16'sh7fff;
            else if (total < -35'sd32768)  y <= 16'sh8000;
            else                           y <= total[15:0];
        end
    end

endmodule
