`timescale 1ns / 1ps

// The model under the logic. Options: +params=FILE +codes=FILE, +vin_fs=X for a DC input or
// +tone_bins=K +record=N for a sine of amplitude +amplitude=V (default 0.4 V, -6 dBFS) with K
// cycles in N samples, or +input=FILE for one input a sample (0 after its end), +calibrate to run a
// calibration first (+lead=K clocks after the release), +settling=M and +samples=N for the codes
// that are written. y at the clock k after release belongs to sample k - 3. ovr_samples counts
// the written codes with ovr high.
// +pd_at=P +pd_samples=L power the model down, through the logic's pd synchroniser, for the samples of
// written codes P to P + L - 1, and y is written whether or not y_valid is high from code P - 4 on.
// +osr=0..3 sets the logic's osr input (default 1), and +decimated=FILE writes "k y_dec" for each
// y_dec marked valid at the clock of the k-th written code, counted from 0.
module model_tb;

    localparam real PI = 3.14159265358979;
    localparam int  CALIBRATION_LIMIT = 140000;
    localparam int  PIPELINE = 3;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        cal_start = 1'b0;
    logic [5:0]  d1;
    logic [6:0]  d2;
    logic        cal_en, cal_up, cal_hold;
    logic [1:0]  dither, fine_dither;
    logic        pd, pd_request = 1'b0;
    logic        int_reset, ovr;
    logic signed [15:0] y;
    logic        y_valid;
    logic [17:0] g;
    logic        cal_done, cal_fail;
    logic [1:0]  osr = 2'd1;
    logic signed [15:0] y_dec;
    logic        y_dec_valid;
    real         vin = 0.0;

    real    vin_fs, amplitude;
    int     tone_bins, record, settling, samples, codes, waited, osr_code, decimated = 0, written = 0;
    int     lead, pd_at, pd_samples;
    bit     pd_pulse;
    int     ovr_samples = 0;
    longint cycle = 0;
    string  codes_path, input_path, decimated_path;
    bit     dc_input, listed_input = 1'b0;
    real    listed[$];
    int     listed_next = 0;

    weyhybrid_model model_0 (.clk, .vin, .cal_en, .cal_up, .dither, .int_reset, .pd, .cal_hold, .fine_dither, .d1, .d2);

    weyhybrid_logic logic_0 (
        .clk, .rst_n, .cal_start, .d1, .d2, .cal_en, .cal_up, .dither, .cal_hold, .fine_dither, .int_reset,
        .y, .y_valid, .ovr, .g, .cal_done, .cal_fail, .pd(pd_request), .osr, .pd_s(pd), .y_dec, .y_dec_valid
    );

    always #25 clk = ~clk;

    // input for the sample taken at the next rise
    always @(negedge clk) begin
        cycle++;
        if (listed_input) vin = (rst_n && listed_next < listed.size()) ? listed[listed_next++] : 0.0;
        else vin = dc_input ? 0.8 * vin_fs : amplitude * $sin(2.0 * PI * tone_bins * cycle / record);
    end

    task automatic read_input();
        int file, status;
        real value;
        file = $fopen(input_path, "r");
        if (file == 0) begin
            $display("ERROR: cannot read %s", input_path);
            $finish(1);
        end
        while (!$feof(file)) begin
            status = $fscanf(file, "%f\n", value);
            if (status != 1) begin
                $display("ERROR: %s holds a line that is not a number", input_path);
                $finish(1);
            end
            listed.push_back(value);
        end
        $fclose(file);
    endtask

    initial begin
        if (!$value$plusargs("codes=%s", codes_path) || !$test$plusargs("params=")) begin
            $display("ERROR: give +params=FILE and +codes=FILE");
            $finish(1);
        end
        dc_input = $value$plusargs("vin_fs=%f", vin_fs);
        if ($value$plusargs("input=%s", input_path)) begin
            listed_input = 1'b1;
            read_input();
        end
        if (!dc_input && !listed_input && !($value$plusargs("tone_bins=%d", tone_bins) && $value$plusargs("record=%d", record))) begin
            $display("ERROR: give +vin_fs=X, +input=FILE, or +tone_bins=K and +record=N");
            $finish(1);
        end
        if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0.4;
        if (!$value$plusargs("settling=%d", settling)) settling = 16;
        if (!$value$plusargs("samples=%d", samples)) samples = 32;
        if ($value$plusargs("osr=%d", osr_code)) begin
            if (osr_code < 0 || osr_code > 3) begin
                $display("ERROR: +osr= takes 0 to 3");
                $finish(1);
            end
            osr = 2'(osr_code);
        end
        if ($value$plusargs("decimated=%s", decimated_path)) decimated = $fopen(decimated_path, "w");
        pd_pulse = $value$plusargs("pd_at=%d", pd_at);
        if (pd_pulse && !($value$plusargs("pd_samples=%d", pd_samples) && pd_at >= PIPELINE + 1 && pd_samples > 0)) begin
            $display("ERROR: +pd_at= needs +pd_samples=, at least 1, and a first code after %0d", PIPELINE);
            $finish(1);
        end
        codes = $fopen(codes_path, "w");

        #10 rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #5 rst_n = 1'b1;

        // the logic leaves reset on the second rise of clk after rst_n
        repeat (2) @(posedge clk);

        if ($test$plusargs("calibrate")) begin
            if ($value$plusargs("lead=%d", lead)) repeat (lead) @(posedge clk);
            @(posedge clk) #5 cal_start = 1'b1;
            @(posedge clk) #5 cal_start = 1'b0;
            waited = 0;
            while (!cal_done && waited < CALIBRATION_LIMIT) begin
                @(posedge clk);
                waited++;
            end
            if (!cal_done) begin
                $display("ERROR: calibration did not finish in %0d clocks", CALIBRATION_LIMIT);
                $finish(1);
            end
            $display("cal_clocks = %0d", waited);
        end
        $display("g_q16 = %0d", g);
        $display("cal_fail = %0d", cal_fail);

        repeat (settling) @(posedge clk);
        for (written = 0; written < samples; written++) begin
            @(posedge clk) #1;
            if ((!y_valid && !(pd_pulse && written >= pd_at - PIPELINE - 1)) || $isunknown(y) || $isunknown(ovr)) begin
                $display("ERROR: no valid code at clock %0d", cycle);
                $finish(1);
            end
            $fdisplay(codes, "%0d", y);
            ovr_samples += int'(ovr);
            if (decimated != 0 && y_dec_valid) $fdisplay(decimated, "%0d %0d", written, y_dec);
            // pd_s follows the request two clocks later, and the model then holds the samples of codes
            // pd_at to pd_at + pd_samples - 1
            #10 pd_request = pd_pulse && written + 1 + PIPELINE >= pd_at && written + 1 + PIPELINE < pd_at + pd_samples;
        end
        $fclose(codes);
        if (decimated != 0) $fclose(decimated);
        $display("ovr_samples = %0d", ovr_samples);
        $finish(0);
    end

endmodule
