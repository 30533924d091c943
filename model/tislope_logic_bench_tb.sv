// ============================================================================
// tislope_logic_bench_tb.sv    self-checking logic testbench around the model
// ============================================================================

`timescale 1ns / 1ps

module tislope_logic_bench_tb;

    localparam real VAG  = 0.9;
    localparam real SPAN = 0.4;

    // Phase codes of the logic's state output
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

    // A 12-bit conversion with its calibration takes at most about five INT
    // lengths (4096 clocks); every wait is bounded well above that.
    localparam int INT_CLOCKS_12 = 4096;
    localparam int WAIT_LIMIT    = 15 * INT_CLOCKS_12;

    // Code error allowed: exact at 6 bits, where every level sits at a code
    // centre, and at 12 bits the specification's INL plus 0.4% of the input,
    // because the comparator's kick gives the model a gain error of that
    // size between the polarities. A logic error such as a lost correction
    // or a wrong sign is far larger than either.
    function automatic int tolerance(input real x_lsb, input bit mode);
        return mode ? 2 + $rtoi((x_lsb < 0.0 ? -x_lsb : x_lsb) / 256.0) : 0;
    endfunction

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        mode12 = 1'b0;
    real         vin = VAG;
    logic [11:0] code;
    logic        valid, ovr, cal_done, s_in;
    logic [11:0] offset;
    logic [19:0] result_fine;
    logic [3:0]  state;
    real         vint;

    always #10 clk = ~clk;

    tislope_model dut (
        .clk         (clk),
        .rst_n       (rst_n),
        .mode12      (mode12),
        .vin         (vin),
        .vag         (VAG),
        .vrefp       (1.3),
        .vrefn       (0.5),
        .code        (code),
        .valid       (valid),
        .ovr         (ovr),
        .cal_done    (cal_done),
        .offset      (offset),
        .result_fine (result_fine),
        .state       (state),
        .s_in        (s_in),
        .vint        (vint)
    );

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    int  checks   = 0;
    int  failures = 0;
    real worst_error_lsb = 0.0;

    task automatic check(input bit ok, input string text);
        checks++;
        if (!ok) failures++;
        $display("%s  %s", ok ? "PASS" : "FAIL", text);
    endtask

    function automatic int full_scale(input bit mode);
        return mode ? 2048 : 32;
    endfunction

    function automatic real lsb_volts(input bit mode);
        return SPAN / full_scale(mode);
    endfunction

    function automatic int ideal_code(input real x_lsb, input bit mode);
        int fs;
        int rounded;

        fs = full_scale(mode);
        rounded = x_lsb >= 0.0 ? $rtoi(x_lsb + 0.5) : -$rtoi(-x_lsb + 0.5);
        if (rounded > fs - 1) rounded = fs - 1;
        if (rounded < -fs)    rounded = -fs;
        return rounded;
    endfunction

    // ovr must be set for a result more than half an LSB beyond either end
    // of the input range. No level lies within its reading tolerance of
    // that edge.
    function automatic bit over_range(input real x_lsb, input bit mode);
        real bound;

        bound = full_scale(mode) + 0.5;
        return x_lsb > bound || x_lsb < -bound;
    endfunction

    function automatic bit close(input int code_read, input real x_lsb, input bit mode);
        int error;

        error = code_read - ideal_code(x_lsb, mode);
        return error <= tolerance(x_lsb, mode) && error >= -tolerance(x_lsb, mode);
    endfunction

    function automatic int signed_code();
        return $signed(code);
    endfunction

    // ------------------------------------------------------------------------
    // Sequences
    // ------------------------------------------------------------------------

    task automatic wait_clocks(input int count);
        repeat (count) @(posedge clk);
        #1;
    endtask

    // Next valid pulse, or a failure after WAIT_LIMIT clocks
    task automatic next_code(output bit seen);
        int clocks;

        seen = 0;
        for (clocks = 0; clocks < WAIT_LIMIT; clocks++) begin
            @(posedge clk);
            #1;
            if (valid) begin
                seen = 1;
                return;
            end
        end
    endtask

    task automatic power_up(input bit mode);
        rst_n  = 1'b0;
        mode12 = mode;
        wait_clocks(4);
        rst_n  = 1'b1;
    endtask

    // Converts x (in LSB of the mode) and checks the code and ovr. The input
    // is set right after the previous valid, ahead of the next INT.
    task automatic convert_check(input real x_lsb, input bit mode, input string label);
        bit  seen;
        int  expected;
        int  limit;
        int  error;
        real reading;

        vin = VAG + x_lsb * lsb_volts(mode);
        next_code(seen);
        if (!seen) begin
            check(0, $sformatf("%s: no code for x = %.3f LSB", label, x_lsb));
            return;
        end

        expected  = ideal_code(x_lsb, mode);
        limit     = tolerance(x_lsb, mode);
        error     = signed_code() - expected;
        reading   = real'($signed(result_fine)) / 64.0;
        if (x_lsb > -full_scale(mode) && x_lsb < full_scale(mode) - 1) begin
            if ((reading > x_lsb ? reading - x_lsb : x_lsb - reading) > worst_error_lsb) worst_error_lsb = (reading > x_lsb ? reading - x_lsb : x_lsb - reading);
        end
        check((error <= limit && error >= -limit) && ovr == over_range(x_lsb, mode),
              $sformatf("%s %2d-bit x=%9.3f LSB code=%5d ideal=%5d reading=%10.4f ovr=%0d",
                        label, mode ? 12 : 6, x_lsb, signed_code(), expected, reading, ovr));
    endtask

    task automatic wait_calibration(input string label);
        int clocks;

        for (clocks = 0; clocks < WAIT_LIMIT && !cal_done; clocks++) @(posedge clk);
        #1;
        check(cal_done, $sformatf("%s: calibration stored", label));
    endtask

    // ------------------------------------------------------------------------
    // Levels at both signs, full scale and over-range
    // ------------------------------------------------------------------------

    // Over-range, just outside, full scale, inside, zero, inside, full
    // scale, just outside, over-range. At 12 bits the readings at full
    // scale lie within about 1 LSB, so the levels just outside sit 2.5 LSB
    // past the edge.
    real levels_6bit  [11] = '{-36.0, -32.75, -32.0, -20.0, -1.0, 0.0, 3.0, 17.0, 32.0, 32.75, 36.0};
    real levels_12bit [11] = '{-2300.0, -2051.0, -2048.0, -1333.0, -5.0, 0.0, 7.0, 1024.0, 2048.0,
                               2051.0, 2300.0};

    task automatic run_levels(input bit mode, input real offset_v, input bit override);
        string label;

        label = override ? $sformatf("offset %5.1f mV", offset_v * 1.0e3) : "own offset";
        if (override) dut.analog.set_offset(offset_v);
        else          dut.analog.own_offset();
        vin = VAG;
        power_up(mode);
        wait_calibration($sformatf("%s %0d-bit", label, mode ? 12 : 6));
        foreach (levels_6bit[k])
            convert_check(mode ? levels_12bit[k] : levels_6bit[k], mode, label);
    endtask

    // vag within +/-1 LSB at 12 bits after the power-up calibration
    task automatic run_offset_at_vag(input real offset_v);
        bit  seen;
        real reading;

        dut.analog.set_offset(offset_v);
        vin = VAG;
        power_up(1);
        next_code(seen);
        reading = real'($signed(result_fine)) / 64.0;
        check(seen && reading >= -1.0 && reading <= 1.0 && !ovr,
              $sformatf("offset %5.1f mV 12-bit: vag reads %8.4f LSB, code %0d", offset_v * 1.0e3,
                        reading, signed_code()));
    endtask

    // ------------------------------------------------------------------------
    // Mode change in every phase
    // ------------------------------------------------------------------------

    // A change is seen by the logic two clocks after the pin moves. A code of
    // the old mode may still come in that time; after it no code may come
    // until the calibration in the new mode is stored, and the first code
    // after it must be right.
    task automatic run_mode_change(input bit start_mode, input logic [3:0] phase, input string name);
        bit  seen;
        int  clocks;
        bit  early_code, dropped_calibration, code_before_calibration;
        real x_lsb;

        dut.analog.set_offset(0.012);
        x_lsb = start_mode ? 500.0 : 3.0;
        vin = VAG + x_lsb * lsb_volts(start_mode);
        power_up(start_mode);

        // A conversion past its calibration, or the WAIT after reset
        if (phase != WAIT) begin
            next_code(seen);
            for (clocks = 0; clocks < WAIT_LIMIT && state != phase; clocks++) @(posedge clk);
        end
        #1;
        check(state == phase, $sformatf("mode change in %s from %0d-bit: phase reached", name,
                                        start_mode ? 12 : 6));

        mode12 = !start_mode;
        x_lsb = start_mode ? 3.0 : 500.0;
        early_code = 0;
        dropped_calibration = 0;
        code_before_calibration = 0;
        for (clocks = 0; clocks < 4; clocks++) begin
            @(posedge clk);
            #1;
            if (valid) early_code = 1;
            if (!cal_done) dropped_calibration = 1;
        end
        vin = VAG + x_lsb * lsb_volts(!start_mode);
        check(dropped_calibration || phase == WAIT,
              $sformatf("mode change in %s: calibration dropped within 4 clocks", name));
        for (clocks = 0; clocks < WAIT_LIMIT && !cal_done; clocks++) begin
            @(posedge clk);
            #1;
            if (valid) code_before_calibration = 1;
        end
        check(cal_done && !code_before_calibration,
              $sformatf("mode change in %s: no code before the new calibration (old-mode code in the first clocks: %0d)",
                        name, early_code));
        next_code(seen);
        check(seen && close(signed_code(), x_lsb, !start_mode) && !ovr,
              $sformatf("mode change in %s: first %0d-bit code %0d, ideal %0d", name,
                        start_mode ? 6 : 12, signed_code(), ideal_code(x_lsb, !start_mode)));
    endtask

    // ------------------------------------------------------------------------
    // Reset during a conversion
    // ------------------------------------------------------------------------

    task automatic run_reset_in(input logic [3:0] phase, input string name);
        bit seen;
        int clocks;

        dut.analog.set_offset(-0.020);
        vin = VAG - 9.0 * lsb_volts(0);
        power_up(0);
        next_code(seen);
        for (clocks = 0; clocks < WAIT_LIMIT && state != phase; clocks++) @(posedge clk);
        #3;
        rst_n = 1'b0;
        #1;
        check(!valid && !cal_done && code == 12'd0 && !ovr && state == WAIT,
              $sformatf("reset in %s: outputs cleared at once", name));
        wait_clocks(3);
        rst_n = 1'b1;
        wait_calibration($sformatf("reset in %s", name));
        next_code(seen);
        check(seen && signed_code() == -9 && !ovr,
              $sformatf("reset in %s: first code after release %0d, ideal -9", name, signed_code()));
    endtask

    // ------------------------------------------------------------------------
    // Slow supply ramp
    // ------------------------------------------------------------------------

    // The analog supply rises over 1 ms and the reset is released when it
    // passes 1.62 V, the bottom of its range, as a power-on reset would.
    task automatic run_supply_ramp(input bit mode);
        bit  seen;
        bit  first_seen;
        int  first_code;
        real supply;
        int  step;

        dut.analog.set_offset(0.025);
        rst_n  = 1'b0;
        mode12 = mode;
        vin    = VAG + (mode ? -700.0 : -11.0) * lsb_volts(mode);
        supply = 0.0;
        first_seen = 0;
        for (step = 0; step < 50000 && supply < 1.8; step++) begin
            supply = 1.8 * step / 50000.0;
            dut.analog.set_supply(supply);
            if (supply >= 1.62) rst_n = 1'b1;
            @(posedge clk);
            #1;
            if (valid && !first_seen) begin
                first_seen = 1;
                first_code = signed_code();
            end
        end
        dut.analog.set_supply(1.8);
        if (!first_seen) begin
            next_code(first_seen);
            first_code = signed_code();
        end
        check(first_seen && close(first_code, mode ? -700.0 : -11.0, mode),
              $sformatf("supply ramp of 1 ms, %0d-bit: first code %0d, ideal %0d",
                        mode ? 12 : 6, first_code, ideal_code(mode ? -700.0 : -11.0, mode)));
        dut.analog.set_supply(1.8);
        next_code(seen);
        check(seen && close(signed_code(), mode ? -700.0 : -11.0, mode) && !ovr,
              $sformatf("supply ramp of 1 ms, %0d-bit: code %0d at the end of the ramp, ideal %0d",
                        mode ? 12 : 6, signed_code(), ideal_code(mode ? -700.0 : -11.0, mode)));
    endtask

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------

    real offsets [4] = '{-0.030, -0.015, 0.015, 0.030};

    initial begin
        string parameters;

        if (!$value$plusargs("params=%s", parameters)) $fatal(1, "logic bench: no +params=");
        dut.analog.load(parameters);

        for (int mode = 0; mode < 2; mode++) begin
            run_levels(mode[0], 0.0, 0);
            foreach (offsets[k]) run_levels(mode[0], offsets[k], 1);
        end
        foreach (offsets[k]) run_offset_at_vag(offsets[k]);

        for (int mode = 0; mode < 2; mode++) begin
            run_mode_change(mode[0], WAIT,      "WAIT");
            run_mode_change(mode[0], AZ,        "AZ");
            run_mode_change(mode[0], PRESET,    "PRESET");
            run_mode_change(mode[0], ZERO,      "ZERO");
            run_mode_change(mode[0], INT,       "INT");
            run_mode_change(mode[0], UP,        "UP");
            run_mode_change(mode[0], DOWN,      "DOWN");
            run_mode_change(mode[0], DONE,      "DONE");
        end
        run_mode_change(0, FINE_ZERO, "FINE_ZERO");
        run_mode_change(0, FINE_DOWN, "FINE_DOWN");

        run_reset_in(PRESET,    "PRESET");
        run_reset_in(INT,       "INT");
        run_reset_in(UP,        "UP");
        run_reset_in(FINE_DOWN, "FINE_DOWN");

        run_supply_ramp(0);
        run_supply_ramp(1);

        $display("checks = %0d", checks);
        $display("worst_reading_error_lsb = %.4f", worst_error_lsb);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
