// ============================================================================
// tislope_ctrl_tb.sv    self-checking bench with a behavioural integrator
// ============================================================================

`timescale 1ns / 1ps

module tislope_ctrl_tb;

    // ------------------------------------------------------------------------
    // Device under test
    // ------------------------------------------------------------------------

    logic        clk    = 1'b0;
    logic        rst_n  = 1'b0;
    logic        mode12 = 1'b0;
    logic        cmp    = 1'b0;
    logic        s_in, s_cal, s_refp, s_refn, s_az, sel12, fine, cmp_en;
    logic [11:0] code;
    logic        valid, ovr, cal_done;
    logic [11:0] offset;
    logic [19:0] result_fine;
    logic [3:0]  state;

    tislope_ctrl dut (
        .clk(clk), .rst_n(rst_n), .mode12(mode12), .cmp(cmp),
        .s_in(s_in), .s_cal(s_cal), .s_refp(s_refp), .s_refn(s_refn), .s_az(s_az),
        .sel12(sel12), .fine(fine), .cmp_en(cmp_en), .code(code), .valid(valid), .ovr(ovr),
        .cal_done(cal_done), .offset(offset), .result_fine(result_fine), .state(state)
    );

    localparam real PERIOD   = 20.0;
    localparam real VR       = 0.4;
    localparam real SWING    = 0.85;

    // A 12-bit count is half an LSB. The first 12-bit code after reset
    // takes about five INT lengths.
    localparam int  INT_CLOCKS_12 = 4096;
    localparam int  INT_CLOCKS_6  = 32;
    localparam int  WATCHDOG      = 10 * INT_CLOCKS_12;

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    // Behavioural integrator and comparator
    // ------------------------------------------------------------------------

    // Voltages are relative to vag. v_opamp is the offset of vneg, v_comp
    // the comparator threshold, rc_scale the R C against 1.4 FS clocks and
    // fine_weight the array's rate in FINE against its coarse rate. lag is
    // the op-amp's virtual-ground error in clocks of the present slope
    // (1 / (2 pi GBW T)), which shifts the vint that the comparator sees.
    // rin_tau is R Cp of the parasitic on rin and turn_on the closing delay
    // of a switch, both in ns. fine_stuck holds cmp low in FINE after DOWN.
    real vint        = 0.0;
    real vin         = 0.0;
    real v_opamp     = 0.0;
    real v_comp      = 0.0;
    real rc_scale    = 1.0;
    real fine_weight = 1.0 / 16.0;
    real lag         = 0.0;
    real rin_tau     = 0.0;
    real turn_on     = 0.0;
    bit  fine_stuck  = 1'b0;

    // vint change a clock with the input switches {s_in, s_cal, s_refp, s_refn}
    function automatic real slope_of(input logic [3:0] inputs);
        real rate;
        rate = 0.0;
        if (inputs[0]) rate = rate + (VR + v_opamp);
        if (inputs[1]) rate = rate - (VR - v_opamp);
        if (inputs[3]) rate = rate - (vin - v_opamp);
        if (inputs[2]) rate = rate + v_opamp;
        if (fine && !sel12) rate = rate * fine_weight;
        return rate / (rc_scale * 1.4 * int_clocks_of(sel12));
    endfunction

    task automatic advance_half_clock();
        vint = vint + 0.5 * slope_of({s_in, s_cal, s_refp, s_refn});
        if (s_az) vint = v_opamp;
        if (vint > SWING)  vint = SWING;
        if (vint < -SWING) vint = -SWING;
    endtask

    // Held levels at the edges that end ZERO and DOWN
    real level_start = 0.0;
    real level_end   = 0.0;

    // The switches and state read here still hold the values of the closing
    // clock, because the controller's registers update after this block.
    logic [3:0] inputs_closed = 4'b0000;

    always @(posedge clk) begin
        advance_half_clock();
        inputs_closed = {s_in, s_cal, s_refp, s_refn};
        if (dut.state_next == 4'd4 && (state == 4'd3 || state == 4'd8)) level_start = vint;
        if (dut.state_next == 4'd7 && (state == 4'd6 || state == 4'd9)) level_end   = vint;
    end

    // Switch change: for turn_on the new source is not yet connected while
    // the charge on rin drains into C_int with the old source's current.
    always @(posedge clk) begin
        logic [3:0] inputs;
        real        drained;
        #1;
        inputs = {s_in, s_cal, s_refp, s_refn};
        if (inputs != inputs_closed && turn_on > 0.0) begin
            drained = rin_tau > 0.0 ? rin_tau * (1.0 - $exp(-turn_on / rin_tau)) : 0.0;
            vint    = vint + (drained * slope_of(inputs_closed) - turn_on * slope_of(inputs)) / PERIOD;
        end
    end

    // Decision on the falling edge, read by the logic half a clock later
    always @(negedge clk) begin
        advance_half_clock();
        if (cmp_en)
            cmp <= vint - lag * slope_of({s_in, s_cal, s_refp, s_refn}) > v_comp &&
                   !(fine_stuck && state == 4'd9);
    end

    // ------------------------------------------------------------------------
    // Switch sequence monitor
    // ------------------------------------------------------------------------

    // At most one input switch is asserted, and while S_az is open exactly
    // one, so rin never floats into C_int for a clock.
    int switch_faults = 0;

    always @(negedge clk) begin
        logic [3:0] inputs;
        inputs = {s_in, s_cal, s_refp, s_refn};
        if (rst_n && ($countones(inputs) > 1 || (!s_az && inputs == 4'b0000))) begin
            switch_faults = switch_faults + 1;
            $display("note  switch fault at %0t ns: %b", $time, inputs);
        end
    end

    // The array's mode may change only where a conversion starts again
    // (AZ) or in WAIT, and the fine bypass closes only in 6-bit FINE with
    // S_refn.
    int   array_faults = 0;
    logic sel12_last   = 1'b0;

    always @(negedge clk) begin
        if (rst_n && sel12 != sel12_last && state != 4'd0 && state != 4'd1) begin
            array_faults = array_faults + 1;
            $display("note  sel12 changed in phase %0d at %0t ns", state, $time);
        end
        if (fine && (sel12 || !s_refn || (state != 4'd8 && state != 4'd9))) begin
            array_faults = array_faults + 1;
            $display("note  fine asserted outside 6-bit FINE at %0t ns", $time);
        end
        sel12_last = sel12;
    end

    // Longest FINE phase of the current conversion, and of every in-range
    // 6-bit conversion checked so far
    int fine_run      = 0;
    int fine_longest  = 0;
    int fine_in_range = 0;

    always @(negedge clk) begin
        if (state == 4'd2) fine_longest = 0;
        if (state == 4'd8 || state == 4'd9) begin
            fine_run = fine_run + 1;
            if (fine_run > fine_longest) fine_longest = fine_run;
        end else begin
            fine_run = 0;
        end
    end

    // ------------------------------------------------------------------------
    // Bookkeeping
    // ------------------------------------------------------------------------

    int passed = 0;
    int failed = 0;

    task automatic report(input bit ok, input string text);
        if (ok) passed = passed + 1;
        else    failed = failed + 1;
        $display("%s  %s", ok ? "PASS" : "FAIL", text);
    endtask

    function automatic int round_real(input real value);
        return value >= 0.0 ? $rtoi(value + 0.5) : -$rtoi(-value + 0.5);
    endfunction

    function automatic int signed_code(input logic [11:0] value);
        return value[11] ? int'(value) - 4096 : int'(value);
    endfunction

    function automatic int full_scale_of(input bit mode);
        return mode ? 2048 : 32;
    endfunction

    function automatic int int_clocks_of(input bit mode);
        return mode ? INT_CLOCKS_12 : INT_CLOCKS_6;
    endfunction

    function automatic int ideal_code(input real x, input bit mode);
        int fs, ideal;
        fs    = full_scale_of(mode);
        ideal = round_real(fs * x / VR);
        if (ideal > fs - 1) ideal = fs - 1;
        if (ideal < -fs)    ideal = -fs;
        return ideal;
    endfunction

    // ovr is set for a result more than half an LSB beyond either end. A
    // level within the reading error that the checks allow of that edge
    // (1/8 LSB at 6 bits, one LSB at 12 bits) is judged by its own
    // reading instead, in convert_and_check.
    function automatic bit overrange(input real x, input bit mode);
        real exact, bound;
        exact = full_scale_of(mode) * x / VR;
        bound  = full_scale_of(mode) + 0.5;
        return exact > bound || exact < -bound;
    endfunction

    function automatic string conditions();
        string text;
        text = $sformatf("%s V=%+5.1fmV Vc=%+5.1fmV rc=%4.2f", sel12 ? "12bit" : " 6bit",
                         v_opamp * 1e3, v_comp * 1e3, rc_scale);
        if (fine_weight != 1.0 / 16.0) text = {text, $sformatf(" fine=1/%0.2f", 1.0 / fine_weight)};
        if (lag > 0.0) text = {text, $sformatf(" lag=%0.2f", lag)};
        if (turn_on > 0.0) text = {text, $sformatf(" tau=%0.0fns on=%0.1fns", rin_tau, turn_on)};
        return text;
    endfunction

    function automatic real fine_reading();
        return $itor($signed(result_fine)) / 64.0;
    endfunction

    // ------------------------------------------------------------------------
    // Stimulus steps
    // ------------------------------------------------------------------------

    realtime release_time;

    task automatic power_up(input bit mode, input real x, input real opamp, input real comp,
                            input real rc);
        @(negedge clk);
        rst_n    = 1'b0;
        mode12   = mode;
        vin      = x;
        v_opamp  = opamp;
        v_comp   = comp;
        rc_scale = rc;
        vint     = 0.3;
        repeat (4) @(negedge clk);
        rst_n        = 1'b1;
        release_time = $realtime;
    endtask

    // Returns after the negative clock edge on which valid is seen
    task automatic wait_valid(output bit seen, output int clocks);
        seen   = 1'b0;
        clocks = 0;
        while (!seen && clocks < WATCHDOG) begin
            @(negedge clk);
            clocks = clocks + 1;
            seen   = valid;
        end
    endtask

    task automatic wait_calibration(output bit seen);
        int clocks;
        seen   = 1'b0;
        clocks = 0;
        while (!seen && clocks < WATCHDOG) begin
            @(negedge clk);
            clocks = clocks + 1;
            seen   = cal_done;
        end
    endtask

    // Result of x, with next_x applied while it is valid so that the whole
    // next INT phase sees it. A missing result is reported as a failure.
    task automatic next_result(input real x, input real next_x, output bit seen);
        int clocks;
        wait_valid(seen, clocks);
        vin = next_x;
        if (!seen)
            report(1'b0, $sformatf("%s x=%+7.4f no valid within %0d clocks", conditions(), x, WATCHDOG));
    endtask

    // One conversion of x, checked against the ideal code. 6-bit codes must
    // be exact, and within range the full-precision result must lie within
    // 1/8 LSB of the input, so that levels 3/8 LSB from a code centre read
    // that code. 12-bit codes keep whole-clock crossings and may be one off.
    localparam real FINE_BOUND = 0.125;

    function automatic bit near_range_edge(input real exact, input bit mode);
        real band, magnitude;
        band      = mode ? 1.0 : FINE_BOUND;
        magnitude = exact < 0.0 ? -exact : exact;
        return magnitude > full_scale_of(mode) + 0.5 - band && magnitude < full_scale_of(mode) + 0.5 + band;
    endfunction

    task automatic convert_and_check(input real x, input real next_x, input bit expect_ovr);
        bit  seen, ok;
        int  got, ideal;
        real exact, reading;
        next_result(x, next_x, seen);
        if (!seen) return;
        got     = signed_code(code);
        ideal   = ideal_code(x, sel12);
        exact   = full_scale_of(sel12) * x / VR;
        reading = fine_reading();
        if (near_range_edge(exact, sel12))
            expect_ovr = reading > full_scale_of(sel12) + 0.5 || reading < -full_scale_of(sel12) - 0.5;
        if (sel12)
            ok = (got - ideal <= 1) && (ideal - got <= 1);
        else
            ok = got == ideal && (x > VR || x < -VR ||
                                  (reading - exact <= FINE_BOUND && exact - reading <= FINE_BOUND));
        if (!sel12 && !expect_ovr && fine_longest > fine_in_range) fine_in_range = fine_longest;
        report(ok && (ovr == expect_ovr),
               $sformatf("%s x=%+7.4f code=%+5d ideal=%+5d fine=%+9.4f exact=%+9.4f ovr=%0d",
                         conditions(), x, got, ideal, reading, exact, ovr));
    endtask

    // Levels are converted in order after the calibration
    real levels [0:15];
    int  level_count;

    task automatic run_levels(input bit mode, input real opamp, input real comp, input real rc);
        power_up(mode, levels[0], opamp, comp, rc);
        for (int i = 0; i < level_count; i++)
            convert_and_check(levels[i], i + 1 < level_count ? levels[i + 1] : 0.0,
                              overrange(levels[i], mode));
    endtask

    // Counts and INT length of the last calibration, for the fractional
    // checks
    int cal_balance    = 0;
    int cal_span       = 0;
    int int_run        = 0;
    int cal_int_clocks = 0;

    always @(negedge clk) begin
        if (state == 4'd7 && dut.calibrating) begin
            cal_balance = dut.balance;
            cal_span    = dut.span;
        end
        if (state == 4'd4) begin
            int_run = int_run + 1;
        end else if (int_run > 0) begin
            if (dut.calibrating) cal_int_clocks = int_run;
            int_run = 0;
        end
    end

    // Calibration INT length M FS, 2 FS in both modes
    function automatic int calibration_clocks(input bit mode);
        return 2 * int_clocks_of(mode);
    endfunction

    // The stored w must match its own counts (kept in sixteenths) within
    // its 1/64 LSB resolution. Against the applied offset it can be off by
    // the two crossings of the calibration, each quantised to a fine step
    // in 6-bit mode and to a clock in 12-bit mode, so by at most
    // FS (1 + |u|) q / (M FS + T_a + n_r) with q the step, FS in LSB and the
    // divisor in clocks. In 6-bit mode the stored w must also lie within
    // FS (1 + |u|) q / (M FS) of the applied offset, plus the 1/64 LSB of its
    // own rounding.
    task automatic check_offset_word(input string label);
        real applied, stored, exact, bound, magnitude, quarter_bound, step, clocks;
        int  fs, length, pin;
        fs        = full_scale_of(sel12);
        length    = calibration_clocks(sel12);
        step      = sel12 ? 1.0 : 1.0 / 16.0;
        clocks    = length + cal_span / 16.0;
        magnitude = (v_opamp < 0.0 ? -v_opamp : v_opamp) / VR;
        applied   = fs * v_opamp / VR;
        stored    = dut.offset_fine / 64.0;
        exact     = -1.0 * fs * (cal_balance / 16.0) / clocks;
        bound     = fs * (1.0 + magnitude) * step / clocks;
        pin       = signed_code(offset);
        report(stored - exact <= 1.0 / 64.0 && exact - stored <= 1.0 / 64.0 &&
               pin == round_real(2.0 * stored),
               $sformatf("%s %s w=%+9.4f from counts %+9.4f LSB, offset pin=%+5d", conditions(),
                         label, stored, exact, pin));
        report(exact - applied < bound && applied - exact < bound,
               $sformatf("%s %s w from counts %+9.4f applied %+9.4f LSB, bound %6.3f", conditions(),
                         label, exact, applied, bound));
        report(cal_int_clocks == length,
               $sformatf("%s %s, INT %0d clocks, expected %0d", conditions(), label,
                         cal_int_clocks, length));
        if (!sel12) begin
            quarter_bound = fs * (1.0 + magnitude) * step / length + 1.0 / 64.0;
            report(stored - applied < quarter_bound && applied - stored < quarter_bound,
                   $sformatf("%s %s stored w %+9.4f applied %+9.4f LSB, error %6.3f bound %6.3f",
                             conditions(), label, stored, applied, stored - applied,
                             quarter_bound));
        end
    endtask

    // Fractional reading of the last conversion: the logic's full-precision
    // result less the held level difference, in LSB
    function automatic real fractional_reading();
        int  fs;
        real slope_per_lsb;
        fs            = full_scale_of(sel12);
        slope_per_lsb = VR / (rc_scale * 1.4 * fs);
        return fine_reading() - (level_end - level_start) / slope_per_lsb;
    endfunction

    // Code within one count of the ideal and fractional reading within
    // 0.1 LSB of the input. A floating rin clock would add about 0.6 LSB at
    // 30 counts.
    task automatic convert_fractional(input real x, input real next_x);
        bit  seen;
        int  got, ideal;
        real exact, reading;
        next_result(x, next_x, seen);
        if (!seen) return;
        got     = signed_code(code);
        ideal   = ideal_code(x, sel12);
        exact   = full_scale_of(sel12) * x / VR;
        reading = fractional_reading();
        report((got - ideal <= 1) && (ideal - got <= 1) && !ovr &&
               reading - exact < 0.1 && exact - reading < 0.1,
               $sformatf("%s x=%+7.4f code=%+5d reading=%+9.3f exact=%+9.3f LSB", conditions(),
                         x, got, reading, exact));
    endtask

    // ------------------------------------------------------------------------
    // Phase log of one conversion
    // ------------------------------------------------------------------------

    function automatic string phase_name(input logic [3:0] value);
        case (value)
            4'd0:    return "WAIT";
            4'd1:    return "AZ";
            4'd2:    return "PRESET";
            4'd3:    return "ZERO";
            4'd4:    return "INT";
            4'd5:    return "UP";
            4'd6:    return "DOWN";
            4'd7:    return "DONE";
            4'd8:    return "FINE_ZERO";
            4'd9:    return "FINE_DOWN";
            default: return "UNKNOWN";
        endcase
    endfunction

    task automatic log_phases(output int total);
        logic [3:0] phase;
        int         length;
        total = 0;
        while (state != 4'd1) @(negedge clk);
        phase  = state;
        length = 0;
        while (1) begin
            @(negedge clk);
            length = length + 1;
            total  = total + 1;
            if (state != phase) begin
                $display("info  phase %-9s %5d clocks", phase_name(phase), length);
                if (state == 4'd1) break;
                phase  = state;
                length = 0;
            end
        end
        $display("info  conversion %0d clocks", total);
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    real opamp_offsets [0:4] = '{-0.030, -0.012, 0.0, 0.007, 0.030};
    real comp_offsets  [0:2] = '{-0.020, 0.0, 0.020};

    initial begin
        bit  seen;
        int  clocks, got, total, wait_plain, wait_switched;
        real first_code_us, residual;

        // Five function levels, zero, both full scales and levels 3/8 LSB
        // either side of a code centre, 6-bit
        level_count = 16;
        levels[0]  = -30 * VR / 32;
        levels[1]  = -13 * VR / 32;
        levels[2]  = -1 * VR / 32;
        levels[3]  = 0.0;
        levels[4]  = 2 * VR / 32;
        levels[5]  = 30 * VR / 32;
        levels[6]  = VR;
        levels[7]  = -VR;
        levels[8]  = (-13 - 0.375) * VR / 32;
        levels[9]  = (-13 + 0.375) * VR / 32;
        levels[10] = (2 - 0.375) * VR / 32;
        levels[11] = (2 + 0.375) * VR / 32;
        levels[12] = (-30 - 0.375) * VR / 32;
        levels[13] = (30 + 0.375) * VR / 32;
        levels[14] = -0.375 * VR / 32;
        levels[15] = 0.375 * VR / 32;
        foreach (opamp_offsets[i])
            foreach (comp_offsets[j])
                run_levels(1'b0, opamp_offsets[i], comp_offsets[j], 1.0);

        // Same levels at both extremes of R C, summed offsets
        run_levels(1'b0, -0.030, 0.020, 0.71);
        run_levels(1'b0, 0.030, -0.020, 1.4);

        // Fine steps 1% off their 1/16 weight, either way
        fine_weight = 1.01 / 16.0;
        run_levels(1'b0, 0.030, 0.020, 1.0);
        fine_weight = 0.99 / 16.0;
        run_levels(1'b0, -0.030, -0.020, 1.0);
        fine_weight = 1.0 / 16.0;

        // Virtual-ground error of the slowest op-amp (12 MHz), which drops
        // vint by about 0.7 coarse clocks where a coarse ramp turns into FINE
        lag = 0.66;
        foreach (opamp_offsets[i])
            run_levels(1'b0, opamp_offsets[i], opamp_offsets[i] > 0.0 ? -0.020 : 0.020, 1.0);
        run_levels(1'b0, -0.030, 0.020, 0.71);
        run_levels(1'b0, 0.030, -0.020, 1.4);
        lag = 0.0;

        // 12-bit mode, offsets of both signs
        level_count = 6;
        levels[0] = 0.0;
        levels[1] = VR;
        levels[2] = -VR;
        levels[3] = 0.1234;
        levels[4] = -0.2777;
        levels[5] = 0.0031;
        run_levels(1'b1, 0.030, 0.020, 1.0);
        run_levels(1'b1, 0.030, -0.020, 1.0);
        run_levels(1'b1, -0.030, 0.020, 1.0);
        run_levels(1'b1, -0.030, -0.020, 1.0);

        // Over-range, then recovery in the next conversion. 0.7 V and
        // -0.75 V run into the UP and DOWN time-outs.
        level_count = 7;
        levels[0] = 0.5;
        levels[1] = 0.1;
        levels[2] = -0.5;
        levels[3] = 0.45;
        levels[4] = -0.1;
        levels[5] = 0.7;
        levels[6] = -0.75;
        run_levels(1'b0, 0.010, -0.005, 1.0);
        level_count = 3;
        levels[0] = 0.46;
        levels[1] = -0.47;
        levels[2] = 0.2;
        run_levels(1'b1, -0.010, 0.005, 1.0);

        // Just inside and just outside both ends of the range
        level_count = 4;
        levels[0] = 32.375 * VR / 32;
        levels[1] = -32.375 * VR / 32;
        levels[2] = 32.625 * VR / 32;
        levels[3] = -32.625 * VR / 32;
        run_levels(1'b0, 0.030, -0.020, 1.0);
        run_levels(1'b0, -0.030, 0.020, 1.0);
        levels[0] = 2047.0 * VR / 2048;
        levels[1] = -2047.0 * VR / 2048;
        levels[2] = 2050.0 * VR / 2048;
        levels[3] = -2050.0 * VR / 2048;
        run_levels(1'b1, 0.030, -0.020, 1.0);
        run_levels(1'b1, -0.030, 0.020, 1.0);

        // 12-bit calibration with summed offsets at both extremes of R C
        foreach (comp_offsets[j]) begin
            if (comp_offsets[j] == 0.0) continue;
            for (int r = 0; r < 2; r++) begin
                power_up(1'b1, 0.0, comp_offsets[j] > 0.0 ? -0.030 : 0.030, comp_offsets[j],
                         r == 0 ? 0.71 : 1.4);
                wait_calibration(seen);
                if (!seen) report(1'b0, $sformatf("%s no calibration", conditions()));
                else       check_offset_word("calibration");
                convert_and_check(0.0, VR, 1'b0);
                convert_and_check(VR, -VR, 1'b0);
                convert_and_check(-VR, 0.0, 1'b0);
            end
        end

        // vin at vag reads zero, stored w against the applied offset
        for (int mode = 0; mode < 2; mode++)
            for (int step = 0; step < (mode ? 5 : 13); step++) begin
                power_up(mode[0], 0.0, -0.030 + step * (mode ? 0.015 : 0.005), 0.004, 1.0);
                wait_calibration(seen);
                if (!seen) begin
                    report(1'b0, $sformatf("%s no calibration", conditions()));
                    continue;
                end
                check_offset_word("calibration");
                wait_valid(seen, clocks);
                got      = signed_code(code);
                residual = fractional_reading();
                report(seen && !ovr && residual < 1.0 && residual > -1.0 &&
                       (mode ? got <= 1 && got >= -1 :
                               got == 0 && fine_reading() <= FINE_BOUND &&
                               fine_reading() >= -FINE_BOUND),
                       $sformatf("%s vin=vag code=%+5d fine=%+7.4f residual=%+7.3f LSB ovr=%0d",
                                 conditions(), got, fine_reading(), residual, ovr));
            end

        // Parasitic on rin with the switch closing delay, no offsets, read in
        // fractional LSB against the input
        for (int corner = 0; corner < 3; corner++) begin
            rin_tau = corner == 2 ? 1300.0 : 20.0;
            turn_on = corner == 1 ? 1.7 : 1.1;
            level_count = 5;
            if (corner == 2) begin
                levels[0] = 0.9 * VR;
                levels[1] = -0.9 * VR;
                levels[2] = 0.1234;
                levels[3] = -0.0031;
                levels[4] = 0.3;
            end else begin
                levels[0] = -30 * VR / 32;
                levels[1] = -13 * VR / 32;
                levels[2] = -1 * VR / 32;
                levels[3] = 2 * VR / 32;
                levels[4] = 30 * VR / 32;
            end
            power_up(corner == 2, levels[0], 0.0, 0.0, 1.0);
            for (int i = 0; i < level_count; i++)
                convert_fractional(levels[i], i + 1 < level_count ? levels[i + 1] : 0.0);
        end
        rin_tau = 0.0;
        turn_on = 0.0;

        // mode12 change during WAIT
        power_up(1'b0, 0.1, 0.02, -0.01, 1.0);
        wait_plain = 0;
        while (state == 4'd0) begin
            @(negedge clk);
            wait_plain = wait_plain + 1;
        end
        power_up(1'b0, 0.1, 0.02, -0.01, 1.0);
        wait_switched = 0;
        while (state == 4'd0) begin
            @(negedge clk);
            wait_switched = wait_switched + 1;
            if (wait_switched == 30) mode12 = 1'b1;
        end
        report(wait_plain == 34 && wait_switched == wait_plain && sel12,
               $sformatf("mode change in WAIT: WAIT %0d clocks, %0d without change, sel12=%0d",
                         wait_switched, wait_plain, sel12));
        convert_and_check(0.1, -0.3, 1'b0);
        convert_and_check(-0.3, 0.0, 1'b0);
        check_offset_word("after WAIT change");

        // Mode change in INT, 6-bit to 12-bit, then back in UP
        power_up(1'b0, 0.2, -0.02, 0.01, 1.0);
        convert_and_check(0.2, 0.2, 1'b0);
        while (state != 4'd4) @(negedge clk);
        mode12 = 1'b1;
        repeat (3) @(negedge clk);
        report(!s_in && !cal_done && state == 4'd1,
               $sformatf("mode change in INT: s_in=%0d cal_done=%0d phase %s after 3 clocks",
                         s_in, cal_done, phase_name(state)));
        convert_and_check(0.2, -0.15, 1'b0);
        report(sel12 && cal_done, $sformatf("12-bit calibration after the change, sel12=%0d", sel12));
        convert_and_check(-0.15, -0.15, 1'b0);
        while (state != 4'd5) @(negedge clk);
        mode12 = 1'b0;
        repeat (3) @(negedge clk);
        report(!s_refn && !cal_done && state == 4'd1,
               $sformatf("mode change in UP: s_refn=%0d cal_done=%0d phase %s after 3 clocks",
                         s_refn, cal_done, phase_name(state)));
        convert_and_check(-0.15, 0.3, 1'b0);
        convert_and_check(0.3, 0.0, 1'b0);
        check_offset_word("after change in UP");

        // Mode change in either FINE phase: the mode is held until the
        // sequence restarts, and then both bypasses open together
        for (int phase = 8; phase < 10; phase++) begin
            power_up(1'b0, -0.1, 0.015, -0.01, 1.0);
            convert_and_check(-0.1, -0.1, 1'b0);
            while (state != 4'(phase)) @(negedge clk);
            mode12 = 1'b1;
            @(negedge clk);
            report(!sel12 && fine && state == 4'(phase),
                   $sformatf("mode change in %s: sel12=%0d fine=%0d one clock later", phase_name(4'(phase)),
                             sel12, fine));
            repeat (2) @(negedge clk);
            report(sel12 && !fine && !s_refn && !cal_done && state == 4'd1,
                   $sformatf("mode change in %s: sel12=%0d fine=%0d s_refn=%0d phase %s after 3 clocks",
                             phase_name(4'(phase)), sel12, fine, s_refn, phase_name(state)));
            convert_and_check(-0.1, 0.25, 1'b0);
            convert_and_check(0.25, 0.25, 1'b0);
            mode12 = 1'b0;
        end

        report(fine_in_range > 0 && fine_in_range < 48,
               $sformatf("longest FINE phase of an in-range conversion %0d clocks, time-out 48",
                         fine_in_range));

        // FINE time-out after DOWN sets ovr, and the next code recovers
        power_up(1'b0, 0.1, -0.01, 0.005, 1.0);
        convert_and_check(0.1, 0.1, 1'b0);
        fine_stuck = 1'b1;
        while (state != 4'd9) @(negedge clk);
        clocks = 0;
        while (state == 4'd9) begin
            @(negedge clk);
            clocks = clocks + 1;
        end
        fine_stuck = 1'b0;
        wait_valid(seen, got);
        report(seen && ovr && clocks == 48,
               $sformatf("FINE time-out: %0d clocks, ovr=%0d", clocks, ovr));
        vin = -0.2;
        convert_and_check(-0.2, -0.2, 1'b0);

        // Start-up time and phase lengths, 6-bit, full scale
        power_up(1'b0, VR, 0.030, -0.020, 1.0);
        wait_valid(seen, clocks);
        first_code_us = ($realtime - release_time) / 1000.0;
        report(seen && first_code_us < 8.5,
               $sformatf(" 6bit reset release to first code %6.3f us at full scale", first_code_us));
        log_phases(total);
        report(total <= 160, $sformatf(" 6bit full-scale conversion %0d clocks", total));
        vin = -VR;
        wait_valid(seen, clocks);
        log_phases(total);
        report(total <= 160, $sformatf(" 6bit negative full-scale conversion %0d clocks", total));

        // Phase lengths, 12-bit, full scale
        power_up(1'b1, VR, 0.030, -0.020, 1.0);
        wait_valid(seen, clocks);
        log_phases(total);
        report(total <= 5 * INT_CLOCKS_12 / 2, $sformatf("12bit full-scale conversion %0d clocks", total));
        vin = -VR;
        wait_valid(seen, clocks);
        log_phases(total);
        report(total <= 5 * INT_CLOCKS_12 / 2,
               $sformatf("12bit negative full-scale conversion %0d clocks", total));

        report(switch_faults == 0, $sformatf("one input switch at a time, %0d faults", switch_faults));
        report(array_faults == 0,
               $sformatf("array mode held through each conversion, fine only in 6-bit FINE, %0d faults",
                         array_faults));

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
