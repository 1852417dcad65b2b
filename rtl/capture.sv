`timescale 1ns / 1ps

// The converter holds d1 from about 6 ns after the fall of clk and d2 from about
// 6 ns after its rise, so d1 is taken on the rise and d2 on the following fall.
// The overflow flags come straight from the held words, a clock ahead of the codes.
module capture (
    input  logic              clk,
    input  logic              rst_n,
    input  logic [5:0]        d1,
    input  logic [6:0]        d2,
    output logic signed [2:0] d1_code,
    output logic signed [3:0] d2_code,
    output logic              valid,
    output logic              overflow_high,
    output logic              overflow_low
);

    logic [5:0] d1_held;
    logic [6:0] d2_held;
    logic [1:0] fill;

    // counting ones rather than finding the edge makes a bubble cost one count at most
    function automatic logic [2:0] ones6(input logic [5:0] bits);
        ones6 = 3'd0;
        for (int i = 0; i < 6; i++) ones6 = ones6 + {2'd0, bits[i]};
    endfunction

    function automatic logic [2:0] ones7(input logic [6:0] bits);
        ones7 = 3'd0;
        for (int i = 0; i < 7; i++) ones7 = ones7 + {2'd0, bits[i]};
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) d1_held <= 6'b000111;
        else        d1_held <= d1;
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) d2_held <= 7'b0001111;
        else        d2_held <= d2;
    end

    // D1 = +3 with flash count 7, or D1 = -3 with count 0
    assign overflow_high = &d1_held && &d2_held;
    assign overflow_low  = ~|d1_held && ~|d2_held;

    // d1 = ones - 3, d2_code = 2 * (ones - 3.5)
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            d1_code <= 3'sd0;
            d2_code <= 4'sd1;
            fill    <= 2'd0;
            valid   <= 1'b0;
        end else begin
            d1_code <= $signed({1'b0, ones6(d1_held)}) - 4'sd3;
            d2_code <= $signed({1'b0, ones7(d2_held), 1'b0}) - 5'sd7;
            fill    <= (fill == 2'd2) ? fill : fill + 2'd1;
            valid   <= (fill == 2'd2);
        end
    end

endmodule
