`timescale 1ns / 1ps

// Replays held decisions into capture and recombine with the converter's own
// edges: d1 before the rise of clk, d2 before its fall. One line of the input
// is one sample, "d1[5:0] d2[6:0]" in binary, and one line of the output is one y.
module codes_tb;

    logic              clk = 1'b0;
    logic              rst_n = 1'b0;
    logic [5:0]        d1 = 6'b000111;
    logic [6:0]        d2 = 7'b0001111;
    logic signed [2:0] d1_code;
    logic signed [3:0] d2_code;
    logic              pair_valid;
    logic [17:0]       g, g_inv;
    logic [17:0]       g_inv_in;
    logic              g_load = 1'b0;
    logic signed [15:0] y;
    logic              y_valid;
    logic              unused_high, unused_low, unused_ovr;

    string decisions_path, codes_path;
    int    decisions, codes, status, count;
    logic [5:0] d1_read;
    logic [6:0] d2_read;

    // overload detection lives in the top, so the replay never holds or clamps
    capture capture_0 (.clk, .rst_n, .d1, .d2, .d1_code, .d2_code, .valid(pair_valid),
                       .overflow_high(unused_high), .overflow_low(unused_low));
    recombine recombine_0 (.clk, .rst_n, .valid_in(pair_valid), .d1_code, .d2_code,
                           .step_en(1'b0), .step_up(1'b0), .dither(2'b00),
                           .g_load, .g_in(18'd131072), .g_inv_in,
                           .hold_in(1'b0), .overload_in(1'b0), .overload_high(1'b0),
                           .g, .g_inv, .y, .valid_out(y_valid), .ovr(unused_ovr));

    task automatic cycle(input logic [5:0] next_d1, input logic [6:0] next_d2);
        d1 = next_d1;
        #10 clk = 1'b1;
        #1 if (y_valid) $fdisplay(codes, "%0d", y);
        #9 d2 = next_d2;
        #15 clk = 1'b0;
        #15;
    endtask

    initial begin
        if (!$value$plusargs("decisions=%s", decisions_path) || !$value$plusargs("codes=%s", codes_path)) begin
            $display("ERROR: give +decisions=FILE and +codes=FILE");
            $finish(1);
        end
        if (!$value$plusargs("g_inv=%d", g_inv_in)) g_inv_in = 18'd32768;
        decisions = $fopen(decisions_path, "r");
        if (decisions == 0) begin
            $display("ERROR: cannot read %s", decisions_path);
            $finish(1);
        end
        codes = $fopen(codes_path, "w");

        // clocked reset, then one cycle to load 1/G
        repeat (2) cycle(d1, d2);
        rst_n = 1'b1;
        g_load = 1'b1;
        cycle(d1, d2);
        g_load = 1'b0;

        count = 0;
        while (!$feof(decisions)) begin
            status = $fscanf(decisions, "%b %b\n", d1_read, d2_read);
            if (status != 2) begin
                $display("ERROR: line %0d of %s is not two binary words", count + 1, decisions_path);
                $finish(1);
            end
            cycle(d1_read, d2_read);
            count++;
        end

        // flush the pipeline
        repeat (3) cycle(d1, d2);
        $fclose(codes);
        $display("samples = %0d", count);
        $finish(0);
    end

endmodule
