// ============================================================================
// tislope_ctrl.sv    conversion sequencer, counters and offset calibration
// ============================================================================

module tislope_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        mode12,
    input  logic        cmp,
    output logic        s_in,
    output logic        s_cal,
    output logic        s_refp,
    output logic        s_refn,
    output logic        s_az,
    output logic        sel12,
    output logic        fine,
    output logic        cmp_en,
    output logic [11:0] code,
    output logic        valid,
    output logic        ovr,
    output logic        cal_done,
    output logic [11:0] offset,
    output logic [19:0] result_fine,
    output logic [3:0]  state
);

    // ------------------------------------------------------------------------
    // Phases
    // ------------------------------------------------------------------------

    localparam logic [3:0] WAIT      = 4'd0;
    localparam logic [3:0] AZ        = 4'd1;
    localparam logic [3:0] PRESET    = 4'd2;
    localparam logic [3:0] ZERO      = 4'd3;
    localparam logic [3:0] INT       = 4'd4;
    localparam logic [3:0] UP        = 4'd5;
    localparam logic [3:0] DOWN      = 4'd6;
    localparam logic [3:0] DONE      = 4'd7;
    localparam logic [3:0] FINE_ZERO = 4'd8;
    localparam logic [3:0] FINE_DOWN = 4'd9;

    // FINE takes up to about 43 clocks. The coarse crossing overshoots by 0.5
    // to 1.5 clocks, and where the ramp slows to 1/16 the op-amp's
    // virtual-ground error collapses and drops vint by about 0.7 clock more.
    localparam int WAIT_CLOCKS  = 32;
    localparam int FINE_LIMIT   = 48;
    localparam int DIVIDE_STEPS = 20;

    // ------------------------------------------------------------------------
    // Reset and mode synchronisers
    // ------------------------------------------------------------------------

    logic [1:0] reset_pipe;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_pipe <= 2'b00;
        else        reset_pipe <= {reset_pipe[0], 1'b1};

    assign reset_n = reset_pipe[1];

    logic [1:0] mode_pipe;
    logic       mode_used;
    logic       mode_change;

    // The mode is held for a whole conversion. A change restarts the
    // sequence at AZ, and sel12 moves on that same edge, so the array never
    // changes its bypasses inside a phase.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            mode_pipe <= 2'b00;
            mode_used <= 1'b0;
        end else begin
            mode_pipe <= {mode_pipe[0], mode12};
            if (state == WAIT || mode_change) mode_used <= mode_pipe[1];
        end

    assign sel12       = mode_used;
    assign mode_change = (mode_pipe[1] != mode_used) && (state != WAIT);

    // ------------------------------------------------------------------------
    // Phase lengths of the selected mode
    // ------------------------------------------------------------------------

    logic [14:0] full_scale;
    logic [14:0] extra_clocks;
    logic [14:0] az_clocks;
    logic [14:0] preset_limit;
    logic [14:0] zero_limit;
    logic [14:0] int_clocks;
    logic [14:0] up_limit;
    logic [14:0] down_limit;
    logic        calibrating;

    // In 12-bit mode a count is half an LSB (INT 4096 clocks for 2048 LSB),
    // so that the vrefp step that ends a conversion stays below one LSB for
    // op-amp offsets up to 30 mV and no code is skipped.
    //
    // ZERO gets the PRESET time-out, because after AZ vint can sit up to the
    // summed offsets (50 mV) above the threshold.
    //
    // The calibration integrates for 2 FS clocks in both modes. With the FINE
    // crossings of 6-bit mode its ends are within 1/16 clock, which moves w by
    // less than 0.03 LSB, and a longer calibration would cost start-up time.
    always_comb begin
        full_scale   = sel12 ? 15'd4096 : 15'd32;
        extra_clocks = sel12 ? 15'd64   : 15'd4;
        az_clocks    = sel12 ? 15'd256  : 15'd16;
        preset_limit = sel12 ? 15'd1280 : 15'd24;
        zero_limit   = sel12 ? 15'd1280 : 15'd24;
        int_clocks   = calibrating ? full_scale << 1 : full_scale;
        up_limit     = full_scale + (full_scale >> 2) + 15'd8;
        down_limit   = full_scale + (full_scale >> 2) + (extra_clocks << 1) + 15'd8;
    end

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------

    logic [13:0]        count;
    logic               crossed;
    logic signed [17:0] balance;
    logic [17:0]        span;
    logic               up_overrange;
    logic               down_overrange;
    logic               fine_overrange;

    logic [3:0]         state_next;
    logic [13:0]        count_next;
    logic               crossed_next;
    logic               last_clock;

    // cmp is read with no synchroniser. The comparator latches it on the
    // falling edge, half a clock before this edge, and a flop would add a
    // clock to every crossing.
    //
    // The next phase's switch is asserted on the edge that ends the last
    // one. Each switch closes about 1 ns after its enable rises and opens at
    // once, so rin never floats for a whole clock.
    //
    // In 6-bit mode ZERO and DOWN are each followed by a FINE phase that
    // ramps vint back up at 1/16 of the coarse rate, so both levels that
    // bound a conversion lie within one fine step above the threshold.
    always_comb begin
        state_next   = state;
        count_next   = count + 14'd1;
        crossed_next = crossed;
        last_clock   = 1'b0;

        case (state)
            WAIT:
                if (count == 14'(WAIT_CLOCKS - 1)) begin
                    state_next = AZ;
                    count_next = '0;
                end
            AZ:
                if (count == 14'(az_clocks - 15'd1)) last_clock = 1'b1;
            PRESET:
                if (crossed) begin
                    if (count == 14'(extra_clocks - 15'd1)) last_clock = 1'b1;
                end else if (cmp || count == 14'(preset_limit - 15'd1)) begin
                    crossed_next = 1'b1;
                    count_next   = '0;
                end
            ZERO:
                if (!cmp || count == 14'(zero_limit - 15'd1)) last_clock = 1'b1;
            INT:
                if (count == 14'(int_clocks - 15'd1)) last_clock = 1'b1;
            UP:
                if (crossed) begin
                    if (count == 14'(extra_clocks - 15'd1)) last_clock = 1'b1;
                end else if (cmp) begin
                    crossed_next = 1'b1;
                    count_next   = '0;
                end else if (count == 14'(up_limit - 15'd1)) begin
                    last_clock = 1'b1;
                end
            DOWN:
                if (!cmp || count == 14'(down_limit - 15'd1)) last_clock = 1'b1;
            FINE_ZERO, FINE_DOWN:
                if (cmp || count == 14'(FINE_LIMIT - 1)) last_clock = 1'b1;
            DONE:
                if (count == 14'd1) begin
                    state_next = AZ;
                    count_next = '0;
                end
            default: begin
                state_next = AZ;
                count_next = '0;
            end
        endcase

        if (last_clock) begin
            count_next   = '0;
            crossed_next = 1'b0;
            case (state)
                AZ:        state_next = PRESET;
                PRESET:    state_next = ZERO;
                ZERO:      state_next = sel12 ? INT : FINE_ZERO;
                FINE_ZERO: state_next = INT;
                INT:       state_next = UP;
                UP:        state_next = DOWN;
                DOWN:      state_next = sel12 ? DONE : FINE_DOWN;
                default:   state_next = DONE;
            endcase
        end

        if (mode_change) begin
            state_next   = AZ;
            count_next   = '0;
            crossed_next = 1'b0;
        end
    end

    // balance and span count sixteenths of a coarse clock. FINE after ZERO
    // only sets the start level and is not counted.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            state          <= WAIT;
            count          <= '0;
            crossed        <= 1'b0;
            balance        <= '0;
            span           <= '0;
            up_overrange   <= 1'b0;
            down_overrange <= 1'b0;
            fine_overrange <= 1'b0;
        end else begin
            state   <= state_next;
            count   <= count_next;
            crossed <= crossed_next;

            case (state)
                AZ: begin
                    balance        <= '0;
                    span           <= '0;
                    up_overrange   <= 1'b0;
                    down_overrange <= 1'b0;
                    fine_overrange <= 1'b0;
                end
                UP: begin
                    balance <= balance + 18'sd16;
                    span    <= span + 18'd16;
                end
                DOWN: begin
                    balance <= balance - 18'sd16;
                    span    <= span + 18'd16;
                end
                FINE_DOWN: begin
                    balance <= balance + 18'sd1;
                    span    <= span + 18'd1;
                end
                default: ;
            endcase

            if (state == UP && last_clock && !crossed) up_overrange <= 1'b1;
            if (state == DOWN && last_clock && cmp)    down_overrange <= 1'b1;
            if ((state == FINE_ZERO || state == FINE_DOWN) && last_clock && !cmp)
                fine_overrange <= 1'b1;
        end

    // ------------------------------------------------------------------------
    // Switch and comparator controls
    // ------------------------------------------------------------------------

    // Registered from the next state so that no decode glitch reaches a
    // switch. During reset only S_az is closed to hold the integrator.
    logic fine_next;

    assign fine_next = state_next == FINE_ZERO || state_next == FINE_DOWN;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            s_in   <= 1'b0;
            s_cal  <= 1'b0;
            s_refp <= 1'b0;
            s_refn <= 1'b0;
            s_az   <= 1'b1;
            fine   <= 1'b0;
            cmp_en <= 1'b0;
        end else begin
            s_in   <= state_next == INT && !calibrating;
            s_cal  <= state_next == WAIT || state_next == AZ || state_next == DONE ||
                      (state_next == INT && calibrating);
            s_refp <= state_next == ZERO || state_next == DOWN;
            s_refn <= state_next == PRESET || state_next == UP || fine_next;
            s_az   <= state_next == WAIT || state_next == AZ;
            fine   <= fine_next;
            cmp_en <= state_next == PRESET || state_next == ZERO ||
                      state_next == UP || state_next == DOWN || fine_next ||
                      (state_next == INT && count_next == 14'(int_clocks - 15'd1));
        end

    // ------------------------------------------------------------------------
    // Calibration and offset divider
    // ------------------------------------------------------------------------

    // w = -FS (T_a - n_r) / (M FS + T_a + n_r) in counts, with M FS the
    // calibration's INT length and the counts in sixteenths, is kept in 1/64
    // LSB in both modes. The quotient carries one more bit for rounding.
    logic               divide_busy;
    logic [4:0]         divide_step;
    logic               divide_negative;
    logic [39:0]        remainder;
    logic [39:0]        divisor;
    logic [19:0]        quotient;
    logic [20:0]        quotient_next;
    logic signed [19:0] offset_fine;
    logic signed [19:0] offset_rounded;
    logic [17:0]        magnitude;
    logic               calibration_end;

    assign magnitude       = balance[17] ? 18'(-balance) : 18'(balance);
    assign calibration_end = state == DONE && count == 14'd1 && calibrating;
    assign quotient_next   = {quotient, remainder >= divisor};

    logic [20:0] rounded;
    logic [19:0] rounded_clipped;

    assign rounded         = (quotient_next + 21'd1) >> 1;
    assign rounded_clipped = rounded > 21'd524287 ? 20'd524287 : rounded[19:0];
    assign offset_rounded  = divide_negative ? -rounded_clipped : rounded_clipped;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            calibrating     <= 1'b1;
            cal_done        <= 1'b0;
            divide_busy     <= 1'b0;
            divide_step     <= '0;
            divide_negative <= 1'b0;
            remainder       <= '0;
            divisor         <= '0;
            quotient        <= '0;
            offset_fine     <= '0;
        end else if (mode_change) begin
            calibrating <= 1'b1;
            cal_done    <= 1'b0;
            divide_busy <= 1'b0;
        end else if (calibration_end) begin
            calibrating     <= 1'b0;
            divide_busy     <= 1'b1;
            divide_step     <= '0;
            divide_negative <= !balance[17] && balance != 18'sd0;
            remainder       <= sel12 ? 40'(magnitude) << 18 : 40'(magnitude) << 12;
            divisor         <= ((40'(int_clocks) << 4) + 40'(span)) << 19;
            quotient        <= '0;
        end else if (divide_busy) begin
            if (remainder >= divisor) remainder <= remainder - divisor;
            divisor     <= divisor >> 1;
            quotient    <= quotient_next[19:0];
            divide_step <= divide_step + 5'd1;
            if (divide_step == 5'(DIVIDE_STEPS - 1)) begin
                divide_busy <= 1'b0;
                offset_fine <= offset_rounded;
                cal_done    <= 1'b1;
            end
        end

    // Offset pin in half-LSB units. Ties round away from zero, so that
    // offsets of both signs read alike.
    logic signed [19:0] half_lsb;

    assign half_lsb = offset_fine[19] ? -((-offset_fine + 20'sd16) >>> 5) :
                                        (offset_fine + 20'sd16) >>> 5;

    assign offset = half_lsb > 20'sd2047  ? 12'h7ff :
                    half_lsb < -20'sd2048 ? 12'h800 : half_lsb[11:0];

    // ------------------------------------------------------------------------
    // Result
    // ------------------------------------------------------------------------

    // D = T_a - n_r + w (FS + T_a + n_r) / FS, all in counts (a 12-bit count
    // is half an LSB), is formed in 1/(1024 FS) of a count from counts in
    // sixteenths and w in 1/64 LSB. It needs no division per conversion. top
    // is the range in LSB, for the clamp and ovr.
    logic signed [39:0] product;
    logic signed [39:0] result;
    logic signed [39:0] result_sixtyfourths;
    logic signed [39:0] top;
    logic signed [39:0] over_limit;

    assign top                 = sel12 ? 40'sd2048 : 40'sd32;
    assign over_limit          = (top <<< 6) + 40'sd32;
    assign result              = sel12 ? (product + 40'sd4194304) >>> 23 :
                                         (product + 40'sd16384) >>> 15;
    assign result_sixtyfourths = sel12 ? (product + 40'sd65536) >>> 17 :
                                         (product + 40'sd256) >>> 9;

    // product is summed as the counts run, so that no multiplier or wide
    // sum lies between the last count and the result (a 20 x 18 bit multiply
    // misses the clock at ss, -40 C, 1.6 V). It starts in INT from w times
    // the full-scale term, and each counted clock adds its share of the
    // balance term and of w times span, taken from registered steps.
    //
    // w must be settled a clock before INT. The divider writes offset_fine 20
    // clocks after the calibration's DONE, and the next INT starts at least
    // 23 clocks after it (AZ 16, PRESET 5, ZERO and FINE_ZERO 1 each).
    logic signed [24:0] step_up;
    logic signed [24:0] step_down;
    logic signed [20:0] step_fine;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            step_up   <= '0;
            step_down <= '0;
            step_fine <= '0;
            product   <= '0;
        end else begin
            step_up   <= sel12 ? (25'(offset_fine) <<< 5) + 25'sd4194304 :
                                 (25'(offset_fine) <<< 4) + 25'sd32768;
            step_down <= sel12 ? (25'(offset_fine) <<< 5) - 25'sd4194304 :
                                 (25'(offset_fine) <<< 4) - 25'sd32768;
            step_fine <= 21'(offset_fine) + 21'sd2048;

            case (state)
                INT:       product <= sel12 ? 40'(offset_fine) <<< 17 : 40'(offset_fine) <<< 9;
                UP:        product <= product + 40'(step_up);
                DOWN:      product <= product + 40'(step_down);
                FINE_DOWN: product <= product + 40'(step_fine);
                default: ;
            endcase
        end

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            code        <= '0;
            result_fine <= '0;
            ovr         <= 1'b0;
            valid       <= 1'b0;
        end else begin
            valid <= 1'b0;

            // ovr marks a result more than half an LSB beyond either end of
            // the input range, so a clamped code always carries it. +FS
            // itself reads FS - 1 with ovr low.
            if (state == DONE && count == 14'd1 && !calibrating && !mode_change) begin
                valid <= 1'b1;
                ovr   <= up_overrange || down_overrange || fine_overrange ||
                         result_sixtyfourths > over_limit || result_sixtyfourths < -over_limit;
                if (up_overrange || result >= top)
                    code <= 12'(top - 40'sd1);
                else if (down_overrange || result < -top)
                    code <= 12'(-top);
                else
                    code <= result[11:0];

                // Full-precision result in 1/64 LSB, neither rounded to a
                // code nor clamped to full scale
                result_fine <= result_sixtyfourths > 40'sd524287  ? 20'h7ffff :
                               result_sixtyfourths < -40'sd524288 ? 20'h80000 :
                               result_sixtyfourths[19:0];
            end
        end

endmodule
