`timescale 1ns / 1ps

// Real-number model of the analog part, one sample a clock. At the rise of clk the controls
// are taken (cal_sync latches them in phi1) and sample n is formed:
//
//   W  = U + 2 X1 + X2
//   D1 = (number of sub-ADC comparators with W above t_i + o_i) - 3
//   r  = (1 - e_r) (Ga (W - D1 delta1 - k c delta1/2) - d),   c = +-1 and d = +-d0 +- d1 in calibration
//   D2 = number of flash comparators with r above (m_j - 2c) LSB2 + s_j + f_j, m_j = -3 ... 3
//   X1 <- p1 X1 + g1 (U - sum_i s_i (delta1/2)(1 + e_i)),   s_i = +-1 as comparator i fired
//   X2 <- p2 X2 + g2 X1
//
// with p = 1 - 1/A for an integrator whose sampling and integrating capacitors are equal, k the
// calibration unit's step over the one that Ga implies, and d0, d1 the dither units' steps at the residue.
// r, X1 and X2 stop at the output limits of their amplifiers. With int_reset taken high, X1 and
// X2 are zero for the sample and stay zero after it, since its integrating phase is held too.
// With cal_hold taken high the input is vcm (U = 0 but for the noise) and INT1 alone integrates
// U + f, f = +-delta1/8 +-delta1/16 from fine_dither. With pd taken high nothing is sampled,
// the decisions hold their last values and X1 and X2 are zero, so the loop restarts from rest.
// d1 appears 6 ns after the following fall of clk and d2 6 ns after the next rise, as the
// circuit's decision latches hold them.
module weyhybrid_model (
    input  logic       clk,
    input  real        vin,
    input  logic       cal_en,
    input  logic       cal_up,
    input  logic [1:0] dither,
    input  logic       int_reset,
    input  logic       pd,
    input  logic       cal_hold,
    input  logic [1:0] fine_dither,
    output logic [5:0] d1,
    output logic [6:0] d2
);

    localparam real DELTA1 = 0.8 / 3.0;
    localparam real LSB2   = DELTA1 / 2.0;
    localparam real OSR    = 16.0;
    // INT1's calibration dither units, nominal until a circuit draws them
    localparam real FINE_DITHER1 = DELTA1 / 8.0;
    localparam real FINE_DITHER0 = DELTA1 / 16.0;

    // parameters from block runs, read from the file given by +params
    real gain_residue      = 2.0;
    real step_ratio        = 1.0;
    real dither0_volts     = LSB2 / 8.0;
    real dither1_volts     = LSB2 / 4.0;
    real settle_error      = 0.0;
    real ota1_gain         = 1.0e6;
    real ota2_gain         = 1.0e6;
    real step_gain1        = 1.0;
    real step_gain2        = 1.0;
    real noise_inband_v2   = 0.0;
    real subadc_sigma      = 0.0;
    real flash_sigma       = 0.0;
    real dac_unit_sigma    = 0.0;
    real x1_high           = 1.0e6;
    real x1_low            = -1.0e6;
    real x2_high           = 1.0e6;
    real x2_low            = -1.0e6;
    real residue_high      = 1.0e6;
    real residue_low       = -1.0e6;
    longint unsigned state = 64'h2545f4914f6cdd1d;

    real subadc_offset [6];
    real flash_offset  [7];
    // thresholds in operation against their places, from the flash's block run
    real flash_shift   [7];
    real dac_error     [6];
    real noise_sigma;
    real x1 = 0.0, x2 = 0.0;
    logic [6:0] d2_next = 7'b0001111;

    // xorshift64* uniform in (0, 1), Box-Muller normal
    function automatic real uniform();
        state ^= state >> 12;
        state ^= state << 25;
        state ^= state >> 27;
        return (real'((state * 64'h2545f4914f6cdd1d) >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real limited(input real value, input real low, input real high);
        return value > high ? high : value < low ? low : value;
    endfunction

    function automatic real normal();
        real radius;
        radius = $sqrt(-2.0 * $ln(uniform()));
        return radius * $cos(2.0 * 3.14159265358979 * uniform());
    endfunction

    task automatic read_parameters();
        string path, name;
        real value;
        int file, status;
        longint seed;
        if (!$value$plusargs("params=%s", path)) return;
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("ERROR: cannot read %s", path);
            $finish(1);
        end
        while (!$feof(file)) begin
            status = $fscanf(file, "%s %f\n", name, value);
            if (status != 2) begin
                $display("ERROR: %s holds a line that is not a name and a number", path);
                $finish(1);
            end
            if (name == "residue_gain") gain_residue = value;
            else if (name == "calibration_step_ratio") step_ratio = value;
            else if (name == "dither0_v") dither0_volts = value;
            else if (name == "dither1_v") dither1_volts = value;
            else if (name == "residue_settle_error") settle_error = value;
            else if (name == "ota1_gain_db") ota1_gain = 10.0 ** (value / 20.0);
            else if (name == "ota2_gain_db") ota2_gain = 10.0 ** (value / 20.0);
            else if (name == "int1_step_gain") step_gain1 = value;
            else if (name == "int2_step_gain") step_gain2 = value;
            else if (name == "noise_inband_v2") noise_inband_v2 = value;
            else if (name == "subadc_sigma_v") subadc_sigma = value;
            else if (name == "flash_sigma_v") flash_sigma = value;
            else if (name == "dac_unit_sigma") dac_unit_sigma = value;
            else if (name == "flash_shift0_v") flash_shift[0] = value;
            else if (name == "flash_shift1_v") flash_shift[1] = value;
            else if (name == "flash_shift2_v") flash_shift[2] = value;
            else if (name == "flash_shift3_v") flash_shift[3] = value;
            else if (name == "flash_shift4_v") flash_shift[4] = value;
            else if (name == "flash_shift5_v") flash_shift[5] = value;
            else if (name == "flash_shift6_v") flash_shift[6] = value;
            else if (name == "x1_high_v") x1_high = value;
            else if (name == "x1_low_v") x1_low = value;
            else if (name == "x2_high_v") x2_high = value;
            else if (name == "x2_low_v") x2_low = value;
            else if (name == "residue_high_v") residue_high = value;
            else if (name == "residue_low_v") residue_low = value;
            else if (name == "seed") begin
                seed  = longint'(value);
                state = 64'h2545f4914f6cdd1d ^ (64'(seed) * 64'h9e3779b97f4a7c15);
            end else begin
                $display("ERROR: unknown model parameter %s", name);
                $finish(1);
            end
        end
        $fclose(file);
    endtask

    // offsets, unit errors and the noise level; a testbench that sets parameters itself calls this again
    task automatic draw();
        foreach (subadc_offset[i]) subadc_offset[i] = subadc_sigma * normal();
        foreach (flash_offset[j])  flash_offset[j]  = flash_sigma * normal();
        foreach (dac_error[i])     dac_error[i]     = dac_unit_sigma * normal();
        // white noise of this variance leaves noise_inband_v2 in the band, 1/OSR of Nyquist
        noise_sigma = $sqrt(noise_inband_v2 * OSR);
        x1 = 0.0;
        x2 = 0.0;
    endtask

    initial begin
        read_parameters();
        draw();
        d1 = 6'b000111;
        d2 = 7'b0001111;
    end

    always @(posedge clk) begin : sample
        real u, w, residue, dac1, step, dither_volts, fine_volts;
        int fired;
        logic held;
        logic [5:0] sub_bits;
        logic [6:0] flash_bits;

        // phi1 opens the control latches about 1 ns after the rise, after the logic has moved them
        #1;
        if (pd) begin
            x1 = 0.0;
            x2 = 0.0;
            disable sample;
        end
        held = int_reset;
        if (held) begin
            x1 = 0.0;
            x2 = 0.0;
        end
        u = (cal_hold ? 0.0 : vin) + noise_sigma * normal();
        fine_volts = !cal_hold ? 0.0 : (fine_dither[1] ? 1.0 : -1.0) * FINE_DITHER1 + (fine_dither[0] ? 1.0 : -1.0) * FINE_DITHER0;
        w = u + 2.0 * x1 + x2;

        fired = 0;
        dac1  = 0.0;
        for (int i = 0; i < 6; i++) begin
            sub_bits[i] = w > (2 * i - 5) * DELTA1 / 2.0 + subadc_offset[i];
            fired += int'(sub_bits[i]);
            dac1 += (sub_bits[i] ? 1.0 : -1.0) * DELTA1 / 2.0 * (1.0 + dac_error[i]);
        end

        step         = !cal_en ? 0.0 : cal_up ? 1.0 : -1.0;
        dither_volts = !cal_en ? 0.0 : (dither[0] ? 1.0 : -1.0) * dither0_volts + (dither[1] ? 1.0 : -1.0) * dither1_volts;
        residue = limited((1.0 - settle_error)
                          * (gain_residue * (w - (fired - 3) * DELTA1 - step_ratio * step * DELTA1 / 2.0) - dither_volts),
                          residue_low, residue_high);

        for (int j = 0; j < 7; j++)
            flash_bits[j] = residue > (j - 3 - 2.0 * step) * LSB2 + flash_shift[j] + flash_offset[j];

        // thermometer order as the comparators are wired, lowest threshold first
        d2 <= #5 d2_next;
        d2_next = flash_bits;
        d1 <= #30 sub_bits;

        if (!held) begin
            x2 = limited((1.0 - 1.0 / ota2_gain) * x2 + step_gain2 * x1, x2_low, x2_high);
            x1 = limited((1.0 - 1.0 / ota1_gain) * x1 + step_gain1 * (u + fine_volts - dac1), x1_low, x1_high);
        end
    end

endmodule
