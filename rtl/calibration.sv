`timescale 1ns / 1ps

// Foreground calibration of G. The input is held at vcm (cal_hold) and a pseudo-random dither of
// -3, -1, +1 or +3 sixteenths of delta1 (fine_dither) enters INT1, so the integrators spread the
// residue whatever the input was. After SETTLE_LENGTH samples with the hold and the dither alone,
// for 2^17 samples the residue amplifier subtracts a forced half step c delta1/2 (c = +1 with
// cal_up high) and two dither units, and the flash window follows the step. Window-corrected D2 is
// summed for each sign, and G = (mean(D2 | c = -1) - mean(D2 | c = +1)) / 2 in LSB2. A G outside
// 1.8 to 2.2 raises cal_fail and G is kept. abort, high in any state but IDLE and FINISH, ends the
// calibration the same way at once, and cal_done rises on the next clock even while abort stays high.
module calibration (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              cal_start,
    input  logic              valid_in,
    input  logic signed [2:0] d1_code,
    input  logic signed [3:0] d2_code,
    output logic              cal_en,
    output logic              cal_up,
    output logic [1:0]        dither,
    output logic              step_en,
    output logic              step_up,
    output logic [1:0]        step_dither,
    output logic              g_load,
    output logic [17:0]       g_out,
    output logic [17:0]       g_inv_out,
    output logic              cal_hold,
    output logic [1:0]        fine_dither,
    output logic              cal_done,
    output logic              cal_fail,
    input  logic              abort
);

    localparam int          LENGTH_LOG2 = 17;
    // the model's loop is back inside the range that it keeps under the hold within 6 samples of
    // a hold from +-2 of full scale, so 64 leaves a wide margin for 0.05% of the calibration's time
    localparam int          SETTLE_LENGTH = 64;
    localparam int          WIDTH       = 40;
    localparam logic [17:0] G_NOMINAL     = 18'd131072;
    localparam logic [17:0] G_INV_NOMINAL = 18'd32768;
    // the stage's residue gain range, 1.8 to 2.2 in Q2.16
    localparam logic [17:0] G_LOW  = 18'd117965;
    localparam logic [17:0] G_HIGH = 18'd144179;

    typedef enum logic [2:0] {IDLE, SETTLE, FORCE, DRAIN, MEAN_DOWN, MEAN_UP, INVERT, FINISH} state_t;
    state_t state;

    logic [LENGTH_LOG2-1:0] count;
    logic [16:0] lfsr_up;
    logic [14:0] lfsr_dither0;
    logic [17:0] lfsr_dither1;
    logic [19:0] lfsr_fine0;
    logic [22:0] lfsr_fine1;

    // controls of each sample, delayed to meet its D2 at the output of capture
    logic       en_delay;
    logic       up_delay;
    logic [1:0] dither_delay;

    logic signed [21:0]       sum_down, sum_up;
    logic [LENGTH_LOG2:0]     n_down, n_up;
    logic signed [4:0]        d2_true;
    // means and G carry 16 fraction bits, and no mean of a 4-bit code reaches 2^7
    logic signed [23:0]       mean_down;
    logic signed [23:0]       g_wide;

    logic             divide_start, divide_busy, divide_done;
    logic [WIDTH-1:0] dividend, quotient;
    logic [17:0]      divisor;
    logic             negative;

    divider #(.WIDTH(WIDTH), .DIVISOR_WIDTH(18)) divider_0 (
        .clk, .rst_n, .start(divide_start), .dividend, .divisor, .quotient,
        .busy(divide_busy), .done(divide_done)
    );

    // d2_code = 2 count - 7; the window sat 2 LSB2 (4 in d2_code) below for c = +1
    assign d2_true = step_up ? d2_code - 5'sd4 : d2_code + 5'sd4;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step_en      <= 1'b0;
            step_up      <= 1'b0;
            step_dither  <= '0;
            en_delay     <= 1'b0;
            up_delay     <= 1'b0;
            dither_delay <= '0;
        end else begin
            en_delay     <= cal_en;
            up_delay     <= cal_up;
            dither_delay <= dither;
            step_en      <= en_delay;
            step_up      <= up_delay;
            step_dither  <= dither_delay;
        end
    end

    // pseudo-random step sign and dithers, five maximal-length registers of their own
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lfsr_up      <= 17'h1b5a3;
            lfsr_dither0 <= 15'h2c71;
            lfsr_dither1 <= 18'h0d2e9;
            lfsr_fine0   <= 20'h5e3a7;
            lfsr_fine1   <= 23'h1c4b65;
        end else begin
            if (state == FORCE) begin
                lfsr_up      <= {lfsr_up[15:0], lfsr_up[16] ^ lfsr_up[13]};
                lfsr_dither0 <= {lfsr_dither0[13:0], lfsr_dither0[14] ^ lfsr_dither0[13]};
                lfsr_dither1 <= {lfsr_dither1[16:0], lfsr_dither1[17] ^ lfsr_dither1[10]};
            end
            if (state == SETTLE || state == FORCE) begin
                lfsr_fine0 <= {lfsr_fine0[18:0], lfsr_fine0[19] ^ lfsr_fine0[16]};
                lfsr_fine1 <= {lfsr_fine1[21:0], lfsr_fine1[22] ^ lfsr_fine1[17]};
            end
        end
    end

    // sums for each sign
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sum_down <= '0;
            sum_up   <= '0;
            n_down   <= '0;
            n_up     <= '0;
        end else if (state == IDLE) begin
            if (cal_start) begin
                sum_down <= '0;
                sum_up   <= '0;
                n_down   <= '0;
                n_up     <= '0;
            end
        end else if (step_en && valid_in) begin
            if (step_up) begin
                sum_up <= sum_up + 22'(d2_true);
                n_up   <= n_up + 1'b1;
            end else begin
                sum_down <= sum_down + 22'(d2_true);
                n_down   <= n_down + 1'b1;
            end
        end
    end

    // sequence
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            count        <= '0;
            cal_en       <= 1'b0;
            cal_up       <= 1'b0;
            dither       <= '0;
            cal_hold     <= 1'b0;
            fine_dither  <= '0;
            divide_start <= 1'b0;
            dividend     <= '0;
            divisor      <= '0;
            negative     <= 1'b0;
            mean_down    <= '0;
            g_wide       <= '0;
            g_load       <= 1'b0;
            g_out        <= G_NOMINAL;
            g_inv_out    <= G_INV_NOMINAL;
            cal_done     <= 1'b0;
            cal_fail     <= 1'b0;
        end else if (abort && state != IDLE && state != FINISH) begin
            state        <= FINISH;
            cal_en       <= 1'b0;
            cal_up       <= 1'b0;
            dither       <= '0;
            cal_hold     <= 1'b0;
            fine_dither  <= '0;
            divide_start <= 1'b0;
            g_load       <= 1'b0;
            cal_fail     <= 1'b1;
        end else begin
            divide_start <= 1'b0;
            g_load       <= 1'b0;
            case (state)
                IDLE: if (cal_start) begin
                    state       <= SETTLE;
                    count       <= '0;
                    cal_hold    <= 1'b1;
                    fine_dither <= {lfsr_fine1[22], lfsr_fine0[19]};
                    cal_done    <= 1'b0;
                    cal_fail    <= 1'b0;
                end

                // the input held and the fine dither running, before any sample is summed
                SETTLE: begin
                    count       <= count + 1'b1;
                    fine_dither <= {lfsr_fine1[22], lfsr_fine0[19]};
                    if (count == LENGTH_LOG2'(SETTLE_LENGTH - 1)) begin
                        state  <= FORCE;
                        count  <= '0;
                        cal_en <= 1'b1;
                        cal_up <= lfsr_up[16];
                        dither <= {lfsr_dither1[17], lfsr_dither0[14]};
                    end
                end

                FORCE: begin
                    count <= count + 1'b1;
                    if (&count) begin
                        state       <= DRAIN;
                        cal_en      <= 1'b0;
                        cal_up      <= 1'b0;
                        dither      <= '0;
                        cal_hold    <= 1'b0;
                        fine_dither <= '0;
                    end else begin
                        cal_up      <= lfsr_up[16];
                        dither      <= {lfsr_dither1[17], lfsr_dither0[14]};
                        fine_dither <= {lfsr_fine1[22], lfsr_fine0[19]};
                    end
                end

                // the last forced samples reach the sums four clocks later
                DRAIN: begin
                    count <= count + 1'b1;
                    if (count == 3'd4) begin
                        state        <= MEAN_DOWN;
                        negative     <= sum_down[21];
                        dividend     <= WIDTH'(sum_down[21] ? -sum_down : sum_down) << 16;
                        divisor      <= n_down;
                        divide_start <= 1'b1;
                    end
                end

                MEAN_DOWN: if (divide_done) begin
                    mean_down    <= negative ? -$signed(quotient[23:0]) : $signed(quotient[23:0]);
                    state        <= MEAN_UP;
                    negative     <= sum_up[21];
                    dividend     <= WIDTH'(sum_up[21] ? -sum_up : sum_up) << 16;
                    divisor      <= n_up;
                    divide_start <= 1'b1;
                end

                // G = (mean_down - mean_up) / 4 in d2_code units, Q2.16
                MEAN_UP: if (divide_done) begin
                    g_wide <= (mean_down - (negative ? -$signed(quotient[23:0]) : $signed(quotient[23:0]))) >>> 2;
                    state  <= INVERT;
                end

                INVERT: begin
                    if (g_wide < $signed(24'(G_LOW)) || g_wide > $signed(24'(G_HIGH))) begin
                        state    <= FINISH;
                        cal_fail <= 1'b1;
                    end else if (!divide_busy && !divide_start && !divide_done) begin
                        dividend     <= WIDTH'(1) << 32;
                        divisor      <= g_wide[17:0];
                        divide_start <= 1'b1;
                    end else if (divide_done) begin
                        g_out     <= g_wide[17:0];
                        g_inv_out <= quotient[17:0];
                        g_load    <= 1'b1;
                        state     <= FINISH;
                    end
                end

                FINISH: begin
                    cal_done    <= 1'b1;
                    fine_dither <= '0;
                    state       <= IDLE;
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
