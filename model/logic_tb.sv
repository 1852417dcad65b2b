`timescale 1ns / 1ps

// Self-checking testbench of the logic around the model. +case= picks one of
// gain (with +ga= and, for a tone other than -6 dBFS, +amplitude=), ideal, dc (with +vin_fs= and
// +ga=), outside (with +ga=), range (with +vin_fs=), overload (with +from=, +to= and +codes=),
// reset_mid, abort, exit, osr (with +osr_from=, +osr_to= and +vin_fs= for DC, else the tone), pd,
// pd_calibration and reset. Every check that fails prints a line starting with FAIL, and the run ends
// by printing failures and unknown_outputs.
module logic_tb;

    localparam real PI = 3.14159265358979;
    localparam int  RECORD = 16384;
    localparam int  TONE_BINS = 163;
    localparam int  CALIBRATION_LIMIT = 140000;
    localparam int  EXIT_BOUND = 4 * 2048 + 8;
    localparam int  PIPELINE = 3;
    localparam int  RANGE_SAMPLES = 2000;
    // overload case: 12 samples at 0, 10 at +from=, then 30 at +to=
    localparam int  OVERLOAD_START = 12;
    localparam int  OVERLOAD_RETURN = 22;
    localparam int  OVERLOAD_END = 52;
    localparam int  RELEASE_BOUND = 10;
    localparam int  FULL_SCALE = 24576;
    // the osr and pd inputs pass two registers, and the filter restarts on the rise after
    localparam int  SYNC_CLOCKS = 2;
    localparam int  PD_CLOCKS = 40;
    parameter  bit  WITH_REFERENCE = 1'b0;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        cal_start = 1'b0;
    logic [5:0]  d1;
    logic [6:0]  d2;
    logic        cal_en, cal_up, cal_hold;
    logic [1:0]  dither, fine_dither;
    logic        int_reset, ovr;
    logic signed [15:0] y;
    logic        y_valid;
    logic [17:0] g;
    logic        cal_done, cal_fail;
    logic        pd = 1'b0;
    logic [1:0]  osr = 2'd1;
    logic        pd_s;
    logic signed [15:0] y_dec;
    logic        y_dec_valid;
    real         vin = 0.0;
    real         vin_fs = 0.0;
    real         amplitude = 0.4;
    real         from_fs, to_fs, dc_gain;
    bit          dc_input = 1'b0;
    bit          overload_input = 1'b0;
    int          overload_sample = 0;
    longint      cycle = 0;
    int          failures = 0;
    int          unknown_outputs = 0;
    string       test_case, codes_path;

    weyhybrid_model model_0 (.clk, .vin, .cal_en, .cal_up, .dither, .int_reset, .pd(pd_s), .cal_hold, .fine_dither, .d1, .d2);

    weyhybrid_logic dut (
        .clk, .rst_n, .cal_start, .d1, .d2, .cal_en, .cal_up, .dither, .cal_hold, .fine_dither, .int_reset,
        .y, .y_valid, .ovr, .g, .cal_done, .cal_fail, .pd, .osr, .pd_s, .y_dec, .y_dec_valid
    );

    // a second converter that is never calibrated, for the exit case; it takes the hold and INT1's
    // dither of the first, so only the forced step and the residue dither tell the two apart
    logic [5:0]         d1_reference;
    logic [6:0]         d2_reference;
    logic signed [15:0] y_reference;
    generate
        if (WITH_REFERENCE) begin : reference
            logic       unused_en, unused_up, unused_valid, unused_done, unused_fail, unused_ovr;
            logic       reset_reference;
            logic [1:0] unused_dither;
            logic [17:0] unused_g;
            logic       unused_hold;
            logic [1:0] unused_fine;
            weyhybrid_model model_1 (.clk, .vin, .cal_en(1'b0), .cal_up(1'b0), .dither(2'b00),
                                     .int_reset(reset_reference), .pd(1'b0), .cal_hold, .fine_dither,
                                     .d1(d1_reference), .d2(d2_reference));
            weyhybrid_logic logic_1 (
                .clk, .rst_n, .cal_start(1'b0), .d1(d1_reference), .d2(d2_reference),
                .cal_en(unused_en), .cal_up(unused_up), .dither(unused_dither), .cal_hold(unused_hold),
                .fine_dither(unused_fine), .int_reset(reset_reference),
                .y(y_reference), .y_valid(unused_valid), .ovr(unused_ovr), .g(unused_g),
                .cal_done(unused_done), .cal_fail(unused_fail), .pd(1'b0), .osr(2'd1), .pd_s(), .y_dec(), .y_dec_valid()
            );
        end
    endgenerate

    always #25 clk = ~clk;

    // input of the sample taken at the next rise
    always @(negedge clk) begin
        cycle++;
        if (overload_input) vin = 0.8 * overload_level(overload_sample);
        else vin = dc_input ? 0.8 * vin_fs : amplitude * $sin(2.0 * PI * TONE_BINS * cycle / RECORD);
    end

    function automatic real overload_level(input int sample);
        return sample < OVERLOAD_START ? 0.0 : sample < OVERLOAD_RETURN ? from_fs : to_fs;
    endfunction

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("FAIL %s: %s", test_case, what);
        end
    endtask

    task automatic count_unknown(input string when);
        logic [63:0] outputs;
        int unknown;
        outputs = {cal_en, cal_up, dither, cal_hold, fine_dither, int_reset, y, y_valid, ovr, g, cal_done, cal_fail, pd_s, y_dec, y_dec_valid};
        unknown = 0;
        foreach (outputs[i]) unknown += int'($isunknown(outputs[i]));
        unknown_outputs += unknown;
        if (unknown != 0) $display("FAIL reset: %0d unknown output bits %s", unknown, when);
    endtask

    task automatic start_calibration();
        @(posedge clk) #5 cal_start = 1'b1;
        @(posedge clk) #5 cal_start = 1'b0;
    endtask

    task automatic wait_done();
        int waited;
        waited = 0;
        while (!cal_done && waited < CALIBRATION_LIMIT) begin
            @(posedge clk);
            waited++;
        end
        check(cal_done, "calibration never finished");
    endtask

    // every output at its reset value
    task automatic check_idle(input string when);
        check(!cal_en && !cal_done && !cal_fail && g == 18'd131072, {"outputs not at reset values ", when});
    endtask

    task automatic check_gain(input real ga);
        real g_error;
        g_error = (g / 65536.0 - ga) / ga * 100.0;
        $display("g = %.5f ga = %.5f g_error_pct = %.4f cal_fail = %0d", g / 65536.0, ga, g_error, cal_fail);
        check(!cal_fail, "cal_fail raised with the residue gain inside its range");
        check(g_error < 1.0 && g_error > -1.0, "G is more than 1% from the residue gain");
    endtask

    // offsets at the plan's budgets: sub-ADC 67 mV and flash 5.5 mV at three sigma and one sigma.
    // A calibration also gets INT1's in-band noise estimate at tt, the lowest of the corners. Without
    // noise the held loop keeps every residue on a lattice of delta1/16 and G misses by up to 3%,
    // so the least noise is the hardest case for the calibration.
    task automatic budget_offsets(input real ga, input bit noisy = 1'b0);
        model_0.gain_residue    = ga;
        model_0.subadc_sigma    = 0.067 / 3.0;
        model_0.flash_sigma     = 0.0055;
        model_0.noise_inband_v2 = noisy ? 1.75e-9 : 0.0;
        model_0.draw();
    endtask

    // output limits of the tt block runs (model bench), rounded
    task automatic tt_limits();
        model_0.x1_high      = 1.29;
        model_0.x1_low       = -1.29;
        model_0.x2_high      = 1.28;
        model_0.x2_low       = -1.28;
        model_0.residue_high = 1.34;
        model_0.residue_low  = -1.32;
    endtask

    // the decimation seen from outside: every y that the logic marks valid, the ratio that its
    // outputs must follow, and a sinc^3 of that history for each y_dec marked valid
    int     ratio = 0;
    int     history [$];
    int     dec_checked = 0, dec_wrong = 0, dec_beyond = 0, dec_spacing = 0;
    longint last_dec = -1;

    function automatic int ratio_of(input logic [1:0] code);
        return code == 2'd0 ? 8 : code == 2'd1 ? 16 : 32;
    endfunction

    function automatic int sinc3_expected(input int r);
        longint sum, weight, half;
        int taps;
        taps = 3 * r - 2;
        sum = 0;
        for (int j = 0; j < taps; j++) begin
            // taps of (1 + z^-1 + ... + z^-(r-1))^3
            weight = 0;
            for (int a = 0; a < r; a++)
                if (j - a >= 0 && j - a <= 2 * r - 2)
                    weight += (j - a < r) ? j - a + 1 : 2 * r - 1 - (j - a);
            sum += weight * history[history.size() - 1 - j];
        end
        half = longint'(r) * r * r / 2;
        return int'((sum + half) >>> $clog2(r * r * r));
    endfunction

    // one rise of clk, seen 1 ns after it: y_dec against the history so far, then this y
    task automatic watch_decimation();
        @(posedge clk) #1;
        if (y_dec > FULL_SCALE || y_dec < -FULL_SCALE) dec_beyond++;
        if (y_dec_valid) begin
            if (ratio == 0 || history.size() < 3 * ratio - 2) dec_wrong++;
            else if (y_dec != sinc3_expected(ratio)) begin
                dec_wrong++;
                if (dec_wrong <= 3) $display("y_dec %0d against %0d at clock %0d", y_dec, sinc3_expected(ratio), cycle);
            end
            if (last_dec >= 0 && cycle - last_dec != ratio) dec_spacing++;
            last_dec = cycle;
            dec_checked++;
        end
        if (y_valid) history.push_back(y);
        if (history.size() > 200) void'(history.pop_front());
    endtask

    task automatic watch_for(input int clocks);
        repeat (clocks) watch_decimation();
    endtask

    // clocks until y_dec_valid, watching every one; at most limit
    task automatic wait_dec_valid(input int limit, output int waited);
        waited = 0;
        do begin
            watch_decimation();
            waited++;
        end while (!y_dec_valid && waited < limit);
    endtask

    task automatic check_decimation(input int least);
        $display("decimation: %0d outputs checked, %0d wrong, %0d beyond full scale, %0d spaced wrongly",
                 dec_checked, dec_wrong, dec_beyond, dec_spacing);
        check(dec_checked >= least, $sformatf("%0d decimated outputs marked valid, fewer than %0d", dec_checked, least));
        check(dec_wrong == 0, $sformatf("%0d decimated outputs marked valid differ from the sinc^3 of y", dec_wrong));
        check(dec_beyond == 0, $sformatf("%0d clocks with y_dec beyond full scale", dec_beyond));
        check(dec_spacing == 0, $sformatf("%0d decimated outputs not one output period after the last", dec_spacing));
    endtask

    // osr changed just after a rise: the old ratio's outputs may end on the rise that synchronises it,
    // then none for three output periods at the new ratio, and the next within a clock or two
    task automatic change_osr(input logic [1:0] code);
        int waited;
        #5 osr = code;
        watch_for(SYNC_CLOCKS);
        ratio = ratio_of(code);
        last_dec = -1;
        wait_dec_valid(3 * ratio + 8, waited);
        $display("osr %0d: first valid y_dec %0d clocks after the synchronised change", ratio, waited);
        check(waited >= 3 * ratio && waited <= 3 * ratio + 2,
              $sformatf("first valid y_dec %0d clocks after a change to OSR %0d, not 3 output periods", waited, ratio));
    endtask

    initial begin
        int codes, exit_misses, worst;
        if (!$value$plusargs("case=%s", test_case)) begin
            $display("ERROR: give +case=NAME");
            $finish(1);
        end

        void'($value$plusargs("amplitude=%f", amplitude));

        // a DC input is there from power-up, so the loop starts from rest
        if (test_case == "dc") begin
            if (!$value$plusargs("vin_fs=%f", vin_fs) || !$value$plusargs("ga=%f", dc_gain)) begin
                $display("ERROR: the dc case needs +vin_fs= and +ga=");
                $finish(1);
            end
            dc_input = 1'b1;
            vin = 0.8 * vin_fs;
            budget_offsets(dc_gain, 1'b1);
            tt_limits();
        end

        if (test_case == "range") begin
            if (!$value$plusargs("vin_fs=%f", vin_fs)) begin
                $display("ERROR: the range case needs +vin_fs=");
                $finish(1);
            end
            dc_input = 1'b1;
            vin = 0.8 * vin_fs;
            budget_offsets(1.97);
            tt_limits();
        end

        if (test_case == "osr") begin
            int osr_from;
            if (!$value$plusargs("osr_from=%d", osr_from) || osr_from < 0 || osr_from > 3) begin
                $display("ERROR: the osr case needs +osr_from= and +osr_to=, each 0 to 3");
                $finish(1);
            end
            osr = 2'(osr_from);
            dc_input = $value$plusargs("vin_fs=%f", vin_fs);
            vin = dc_input ? 0.8 * vin_fs : 0.0;
            budget_offsets(1.97);
            tt_limits();
        end

        if (test_case == "overload") begin
            if (!$value$plusargs("from=%f", from_fs) || !$value$plusargs("to=%f", to_fs)
                || !$value$plusargs("codes=%s", codes_path)) begin
                $display("ERROR: the overload case needs +from=, +to= and +codes=");
                $finish(1);
            end
            budget_offsets(1.97);
            tt_limits();
        end

        // reset: outputs known with rst_n low, before and after a clock, and after release
        #10 rst_n = 1'b0;
        #1 count_unknown("with rst_n low before a clock");
        repeat (2) @(posedge clk);
        #1 count_unknown("with rst_n low after a clock");
        #5 rst_n = 1'b1;
        @(posedge clk) #1 count_unknown("one clock after reset");

        // the logic leaves reset on the second rise of clk after rst_n
        @(posedge clk);

        if (test_case == "gain" || test_case == "ideal") begin
            real ga;
            if (test_case == "ideal") ga = 2.0;
            else if (!$value$plusargs("ga=%f", ga)) begin
                $display("ERROR: the gain case needs +ga=");
                $finish(1);
            end
            if (test_case == "gain") budget_offsets(ga, 1'b1);
            start_calibration();
            wait_done();
            check_gain(ga);
            if ($value$plusargs("codes=%s", codes_path)) begin
                codes = $fopen(codes_path, "w");
                repeat (32) @(posedge clk);
                repeat (RECORD) @(posedge clk) #1 $fdisplay(codes, "%0d", y);
                $fclose(codes);
            end

        end else if (test_case == "dc") begin
            repeat (1000) @(posedge clk);
            start_calibration();
            wait_done();
            check_gain(dc_gain);

        // a stage gain outside 1.8 to 2.2 fails the calibration and leaves G at 2
        end else if (test_case == "outside") begin
            real ga;
            if (!$value$plusargs("ga=%f", ga)) begin
                $display("ERROR: the outside case needs +ga=");
                $finish(1);
            end
            budget_offsets(ga, 1'b1);
            start_calibration();
            wait_done();
            $display("g = %.5f ga = %.5f cal_fail = %0d", g / 65536.0, ga, cal_fail);
            check(cal_fail, "a residue gain outside 1.8 to 2.2 did not raise cal_fail");
            check(g == 18'd131072, "a failed calibration moved G from 2");

        end else if (test_case == "reset_mid") begin
            budget_offsets(2.1, 1'b1);
            start_calibration();
            repeat (50000) @(posedge clk);
            #5 rst_n = 1'b0;
            #1 check_idle("while reset is held in a calibration");
            #20 rst_n = 1'b1;
            @(posedge clk) #1 check_idle("one clock after the reset");
            @(posedge clk);
            repeat (100) @(posedge clk);
            #1 check_idle("100 clocks after the reset, with no cal_start");
            start_calibration();
            wait_done();
            check_gain(2.1);

        // abort in the settling interval and in the sums: the hold and the step end at once, and the
        // calibration ends failed with G kept once abort falls
        end else if (test_case == "abort") begin
            int abort_after [2];
            abort_after = '{30, 50000};
            budget_offsets(2.1, 1'b1);
            foreach (abort_after[i]) begin
                start_calibration();
                repeat (abort_after[i]) @(posedge clk);
                #5 force dut.calibration_0.abort = 1'b1;
                repeat (2) @(posedge clk);
                #1 check(!cal_en && !cal_hold && !cal_up && dither == 2'b00 && cal_fail,
                         $sformatf("step, hold or dither still on, or no cal_fail, with abort high %0d clocks in", abort_after[i]));
                repeat (20) @(posedge clk);
                #5 release dut.calibration_0.abort;
                repeat (3) @(posedge clk);
                #1 check(cal_done && cal_fail && g == 18'd131072 && !cal_hold,
                         $sformatf("no failed end with G kept after an abort %0d clocks in", abort_after[i]));
            end

        // the known step and dither leave y: against an uncalibrated twin, sample by sample, y may
        // differ only by a flash code that the dither moved, at most 2048 LSB through (1 - z^-1)^2
        end else if (test_case == "exit") begin
            if (!WITH_REFERENCE) begin
                $display("ERROR: the exit case needs the reference converter");
                $finish(1);
            end
            start_calibration();
            exit_misses = 0;
            worst = 0;
            while (!cal_done) begin
                @(posedge clk) #1;
                if (cycle > 2000) begin
                    if (y - y_reference > worst) worst = y - y_reference;
                    if (y_reference - y > worst) worst = y_reference - y;
                    if (y - y_reference > EXIT_BOUND || y_reference - y > EXIT_BOUND) exit_misses++;
                end
            end
            repeat (32) begin
                @(posedge clk) #1;
                if (y - y_reference > worst) worst = y - y_reference;
                if (y_reference - y > worst) worst = y_reference - y;
                if (y - y_reference > EXIT_BOUND || y_reference - y > EXIT_BOUND) exit_misses++;
            end
            $display("exit_worst_lsb = %0d", worst);
            check(exit_misses == 0, $sformatf("%0d codes more than %0d LSB from the uncalibrated twin", exit_misses, EXIT_BOUND));

        // DC inside the range from power-up: ovr and int_reset stay low and the mean code follows
        end else if (test_case == "range") begin
            int raised;
            real mean;
            raised = 0;
            mean = 0.0;
            repeat (32) @(posedge clk);
            repeat (RANGE_SAMPLES) begin
                @(posedge clk) #1;
                raised += int'(ovr || int_reset);
                mean += y / real'(RANGE_SAMPLES);
            end
            $display("range mean code %.1f against %.1f, %0d clocks with ovr or int_reset high", mean, 24576.0 * vin_fs, raised);
            check(raised == 0, "ovr or int_reset rose on a DC input inside the range");
            check(mean - 24576.0 * vin_fs < 0.005 * 24576.0 && 24576.0 * vin_fs - mean < 0.005 * 24576.0,
                  "mean code more than 0.5% of full scale from the input");

        // a step out of the range and back, from rest: "level code" a sample for the recovery, and the
        // overload must raise ovr and int_reset and release both once the input is back
        end else if (test_case == "overload") begin
            real levels [$];
            bit  seen_ovr, seen_reset, held_late;
            seen_ovr = 1'b0;
            seen_reset = 1'b0;
            held_late = 1'b0;
            codes = $fopen(codes_path, "w");
            repeat (16) @(posedge clk);
            overload_input = 1'b1;
            @(negedge clk);
            while (overload_sample < OVERLOAD_END + PIPELINE) begin
                @(posedge clk);
                levels.push_back(overload_level(overload_sample));
                overload_sample++;
                #1;
                if (levels.size() > PIPELINE) $fdisplay(codes, "%.4f %0d", levels[levels.size() - 1 - PIPELINE], y);
                seen_ovr |= ovr;
                seen_reset |= int_reset;
                if (overload_sample > OVERLOAD_RETURN + RELEASE_BOUND) held_late |= ovr || int_reset;
            end
            $fclose(codes);
            check(seen_ovr && seen_reset, "the overload raised no ovr or no int_reset");
            check(!held_late, $sformatf("ovr or int_reset high %0d samples after the return", RELEASE_BOUND));

        // a change of ratio while converting, from a filter already running at the first ratio
        end else if (test_case == "osr") begin
            int osr_to;
            logic [1:0] osr_from;
            if (!$value$plusargs("osr_to=%d", osr_to) || osr_to < 0 || osr_to > 3 || ratio_of(2'(osr_to)) == ratio_of(osr)) begin
                $display("ERROR: the osr case needs +osr_to= from 0 to 3, at another ratio than +osr_from=");
                $finish(1);
            end
            osr_from = osr;
            ratio = ratio_of(osr);
            watch_for(8 * 32 + 3 * ratio);
            check(dec_checked >= 4, "no valid y_dec before the change");
            change_osr(2'(osr_to));
            watch_for(8 * 32);
            change_osr(osr_from);
            watch_for(8 * 32);
            check_decimation(20);

        // pd while converting: y_valid and y_dec_valid low from pd_s through the wake-up, y_valid back
        // WAKE_CYCLES clocks after pd_s falls and y_dec_valid three output periods later
        end else if (test_case == "pd") begin
            int waited, pd_clocks;
            bit early;
            ratio = ratio_of(osr);
            watch_for(8 * 32);
            #4 pd = 1'b1;
            watch_for(SYNC_CLOCKS - 1);
            check(!pd_s, "pd_s rose before its second register");
            watch_decimation();
            check(pd_s, "pd_s not high two clocks after pd");
            early = 1'b0;
            pd_clocks = 0;
            while (pd_clocks < PD_CLOCKS) begin
                early |= y_valid || y_dec_valid;
                watch_decimation();
                pd_clocks++;
            end
            #4 pd = 1'b0;
            watch_for(SYNC_CLOCKS - 1);
            check(pd_s, "pd_s fell before its second register");
            early |= y_valid || y_dec_valid;
            watch_decimation();
            check(!pd_s, "pd_s high two clocks after pd fell");
            waited = 0;
            while (!y_valid && waited < dut.WAKE_CYCLES + 4) begin
                early |= y_dec_valid;
                watch_decimation();
                waited++;
            end
            $display("pd: y_valid back %0d clocks after pd_s fell, WAKE_CYCLES = %0d", waited, dut.WAKE_CYCLES);
            check(!early, "y_valid or y_dec_valid high in power-down or the wake-up");
            check(waited == dut.WAKE_CYCLES, $sformatf("y_valid back %0d clocks after pd_s fell, not WAKE_CYCLES", waited));
            last_dec = -1;
            wait_dec_valid(3 * ratio + 8, waited);
            $display("pd: first valid y_dec %0d clocks after y_valid", waited);
            check(waited >= 3 * ratio && waited <= 3 * ratio + 2, "first valid y_dec not three output periods after the wake-up");
            watch_for(8 * 32);
            check_decimation(20);

        // pd in a calibration aborts it: cal_done and cal_fail, the controls low, and the G of the last one kept
        end else if (test_case == "pd_calibration") begin
            logic [17:0] g_kept;
            int waited;
            budget_offsets(2.1);
            start_calibration();
            wait_done();
            check_gain(2.1);
            g_kept = g;
            start_calibration();
            repeat (50000) @(posedge clk);
            check(cal_en && !cal_done, "the second calibration is not running");
            #5 pd = 1'b1;
            waited = 0;
            while (!cal_done && waited < 8) begin
                @(posedge clk) #1;
                waited++;
            end
            $display("pd_calibration: cal_done %0d clocks after pd, G %0d kept as %0d", waited, g, g_kept);
            check(cal_done && cal_fail, "pd raised no cal_done and cal_fail in a calibration");
            check(waited <= SYNC_CLOCKS + 2, "cal_done later than a clock after pd_s");
            repeat (PD_CLOCKS) begin
                @(posedge clk) #1;
                check(!cal_en && !cal_up && dither == 2'b00, "calibration controls not low after the abort");
            end
            #4 pd = 1'b0;
            repeat (100) @(posedge clk);
            #1 check(g == g_kept, "the aborted calibration moved G");
            check(cal_done && cal_fail && !cal_en, "cal_done or cal_fail fell, or cal_en rose, after the abort");

        end else if (test_case != "reset") begin
            $display("ERROR: unknown case %s", test_case);
            $finish(1);
        end

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
