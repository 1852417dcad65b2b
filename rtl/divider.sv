`timescale 1ns / 1ps

// restoring division of unsigned words, one quotient bit a clock
module divider #(
    parameter int WIDTH = 40,
    parameter int DIVISOR_WIDTH = 18
) (
    input  logic                     clk,
    input  logic                     rst_n,
    input  logic                     start,
    input  logic [WIDTH-1:0]         dividend,
    input  logic [DIVISOR_WIDTH-1:0] divisor,
    output logic [WIDTH-1:0]         quotient,
    output logic                     busy,
    output logic                     done
);

    logic [DIVISOR_WIDTH-1:0] remainder;
    logic [DIVISOR_WIDTH+1:0] trial;
    logic [$clog2(WIDTH)-1:0] bit_index;

    assign trial = {1'b0, remainder, quotient[WIDTH-1]} - {2'b0, divisor};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            remainder <= '0;
            quotient  <= '0;
            bit_index <= '0;
            busy      <= 1'b0;
            done      <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start && !busy) begin
                remainder <= '0;
                quotient  <= dividend;
                bit_index <= WIDTH[$clog2(WIDTH)-1:0] - 1'b1;
                busy      <= 1'b1;
            end else if (busy) begin
                // the dividend shifts out of quotient as the answer shifts in
                if (trial[DIVISOR_WIDTH+1]) begin
                    remainder <= {remainder[DIVISOR_WIDTH-2:0], quotient[WIDTH-1]};
                    quotient  <= {quotient[WIDTH-2:0], 1'b0};
                end else begin
                    remainder <= trial[DIVISOR_WIDTH-1:0];
                    quotient  <= {quotient[WIDTH-2:0], 1'b1};
                end
                if (bit_index == 0) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end else begin
                    bit_index <= bit_index - 1'b1;
                end
            end
        end
    end

endmodule
