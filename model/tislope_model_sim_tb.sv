// ============================================================================
// tislope_model_sim_tb.sv    model runs of the model testbench, one a task
// ============================================================================

`timescale 1ns / 1ps

module tislope_model_sim_tb;

    localparam real VAG   = 0.9;
    localparam real VREFP = 1.3;
    localparam real VREFN = 0.5;
    localparam real SPAN  = 0.4;

    // Sine record: 0.95 of full scale at 120 Hz, about 13 periods in 1024
    // conversions of 12 bits
    localparam int  SINE_CONVERSIONS = 1024;
    localparam real SINE_AMPLITUDE   = 0.95;
    localparam real SINE_HZ          = 120.0;

    // A 12-bit conversion takes at most about 2.5 INT lengths (4096 clocks).
    localparam int CONVERSION_CLOCKS = 4 * 4096;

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
        .vrefp       (VREFP),
        .vrefn       (VREFN),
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
    // Helpers
    // ------------------------------------------------------------------------

    int    table_handle;
    string parameters;

    function automatic real lsb_volts(input bit mode);
        return SPAN / (mode ? 2048.0 : 32.0);
    endfunction

    task automatic power_up(input bit mode);
        rst_n  = 1'b0;
        mode12 = mode;
        repeat (4) @(posedge clk);
        #3 rst_n = 1'b1;
    endtask

    // Waits for the next valid pulse, at most one conversion's clocks
    realtime waiting_since;

    task automatic next_code();
        waiting_since = $realtime;
        fork
            @(posedge valid);
            #(CONVERSION_CLOCKS * 2 * 20.0);
        join_any
        disable fork;
        if (!valid) $fatal(1, "model testbench: no code within %0d clocks", 2 * CONVERSION_CLOCKS);
        @(negedge clk);
    endtask

    task automatic write_row(input real first);
        $fdisplay(table_handle, "%.9e %0d %0d %0d", first, $signed(code), $signed(result_fine), ovr);
    endtask

    // ------------------------------------------------------------------------
    // Tasks
    // ------------------------------------------------------------------------

    real levels [5] = '{-30.0, -13.0, -1.0, 2.0, 30.0};

    task automatic run_levels();
        $fdisplay(table_handle, "# x_volts code result_fine ovr");
        vin = VAG + levels[0] * lsb_volts(0);
        power_up(0);
        foreach (levels[k]) begin
            vin = VAG + levels[k] * lsb_volts(0);
            next_code();
            write_row(levels[k] * lsb_volts(0));
        end
    endtask

    // Whole-LSB steps from -2100 to +2100 LSB, past both full scales so
    // that a gain error of up to 2.5% still reaches both end codes and stays
    // below the over-range limit of 2176. The input changes on valid, ahead
    // of the next INT, and no state but the calibration carries from one
    // conversion to the next, so the steps may go in any order.
    localparam real SWEEP_FIRST_LSB = -2100.0;
    localparam real SWEEP_LAST_LSB  = 2100.0;
    localparam real SWEEP_STEP_LSB  = 1.0;

    // Every step whose codes differ is halved down to TRANSITION_LSB, and
    // one that skips a code down to GAP_LSB, so that a code narrower than a
    // step is still found and only one narrower than GAP_LSB counts missing.
    localparam real TRANSITION_LSB = 0.25;
    localparam real GAP_LSB        = 1.0 / 256.0;

    function automatic int signed_code();
        return $signed(code);
    endfunction

    task automatic convert_at(input real x_lsb, output int read);
        vin = VAG + x_lsb * lsb_volts(1);
        next_code();
        write_row(x_lsb * lsb_volts(1));
        read = signed_code();
    endtask

    // Halvings of one grid step, last in first out
    task automatic refine(input real low, input int low_code, input real high, input int high_code);
        real lows [$];
        real highs [$];
        int  low_codes [$];
        int  high_codes [$];
        real a, b, middle;
        int  code_a, code_b, code_middle, jump;

        lows.push_back(low);
        highs.push_back(high);
        low_codes.push_back(low_code);
        high_codes.push_back(high_code);
        while (lows.size() > 0) begin
            a      = lows.pop_back();
            b      = highs.pop_back();
            code_a = low_codes.pop_back();
            code_b = high_codes.pop_back();
            jump   = code_b > code_a ? code_b - code_a : code_a - code_b;
            if (jump == 0) continue;
            if (b - a <= TRANSITION_LSB * 1.000001 && (jump == 1 || b - a <= GAP_LSB * 1.000001)) continue;
            middle = 0.5 * (a + b);
            convert_at(middle, code_middle);
            lows.push_back(a);
            highs.push_back(middle);
            low_codes.push_back(code_a);
            high_codes.push_back(code_middle);
            lows.push_back(middle);
            highs.push_back(b);
            low_codes.push_back(code_middle);
            high_codes.push_back(code_b);
        end
    endtask

    // Calibrated at the op-amp offset under test
    task automatic run_sweep(input real offset_v);
        int  steps;
        int  read, previous;
        real x, last_x;

        $fdisplay(table_handle, "# x_volts code result_fine ovr");
        dut.analog.set_offset(offset_v);
        steps = $rtoi((SWEEP_LAST_LSB - SWEEP_FIRST_LSB) / SWEEP_STEP_LSB + 0.5);
        vin = VAG + SWEEP_FIRST_LSB * lsb_volts(1);
        power_up(1);
        next_code();
        write_row(SWEEP_FIRST_LSB * lsb_volts(1));
        previous = signed_code();
        last_x   = SWEEP_FIRST_LSB;
        for (int k = 1; k <= steps; k++) begin
            x = SWEEP_FIRST_LSB + SWEEP_STEP_LSB * k;
            convert_at(x, read);
            refine(last_x, previous, x, read);
            previous = read;
            last_x   = x;
        end
    endtask

    // The input follows the sine every clock; each row carries the mean of
    // the sine over that conversion's INT window.
    real int_start_s, int_end_s;
    bit  sine_on = 0;

    function automatic real sine_level(input real t);
        return SINE_AMPLITUDE * SPAN * $sin(2.0 * 3.141592653589793 * SINE_HZ * t);
    endfunction

    function automatic real sine_mean(input real t1, input real t2);
        real w;

        w = 2.0 * 3.141592653589793 * SINE_HZ;
        return SINE_AMPLITUDE * SPAN * ($cos(w * t1) - $cos(w * t2)) / (w * (t2 - t1));
    endfunction

    always @(negedge clk) if (sine_on) vin = VAG + sine_level($realtime * 1.0e-9);
    always @(posedge s_in) int_start_s = $realtime * 1.0e-9;
    always @(negedge s_in) int_end_s   = $realtime * 1.0e-9;

    task automatic run_sine(input int seed);
        $fdisplay(table_handle, "# x_volts code result_fine ovr");
        dut.analog.set_noise(1, seed);
        sine_on = 1;
        power_up(1);
        for (int k = 0; k < SINE_CONVERSIONS; k++) begin
            next_code();
            write_row(sine_mean(int_start_s, int_end_s));
        end
        sine_on = 0;
    endtask

    real offsets [4] = '{-0.030, -0.015, 0.015, 0.030};

    task automatic run_offset();
        $fdisplay(table_handle, "# opamp_offset_volts code result_fine ovr");
        vin = VAG;
        foreach (offsets[k]) begin
            dut.analog.set_offset(offsets[k]);
            power_up(1);
            next_code();
            write_row(offsets[k]);
        end
    endtask

    // Calibrated with the 27 C parameters, then swept around vag in 1/16 LSB
    // steps with those of each temperature. The conversion under way when
    // the parameters change is dropped.
    localparam real DRIFT_SPAN_LSB = 6.0;
    localparam real DRIFT_STEP_LSB = 1.0 / 16.0;

    task automatic drift_sweep(input real temp_c);
        int  steps;
        real x;

        steps = $rtoi(2.0 * DRIFT_SPAN_LSB / DRIFT_STEP_LSB + 0.5);
        for (int k = 0; k <= steps; k++) begin
            x = (-DRIFT_SPAN_LSB + DRIFT_STEP_LSB * k) * lsb_volts(1);
            vin = VAG + x;
            next_code();
            $fdisplay(table_handle, "%.9e %.9e %0d %0d %0d", temp_c, x, $signed(code), $signed(result_fine), ovr);
        end
    endtask

    task automatic run_drift(input string cold, input string hot);
        $fdisplay(table_handle, "# temp_c x_volts code result_fine ovr");
        vin = VAG - DRIFT_SPAN_LSB * lsb_volts(1);
        power_up(1);
        drift_sweep(27.0);

        dut.analog.load(cold);
        vin = VAG - DRIFT_SPAN_LSB * lsb_volts(1);
        next_code();
        drift_sweep(-40.0);

        dut.analog.load(hot);
        vin = VAG - DRIFT_SPAN_LSB * lsb_volts(1);
        next_code();
        drift_sweep(125.0);
    endtask

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------

    initial begin
        string task_name, out_path, cold, hot;
        real   supply;
        real   offset_v;
        int    seed;

        if (!$value$plusargs("params=%s", parameters)) $fatal(1, "model testbench: no +params=");
        if (!$value$plusargs("task=%s", task_name))    $fatal(1, "model testbench: no +task=");
        if (!$value$plusargs("out=%s", out_path))      $fatal(1, "model testbench: no +out=");
        if (!$value$plusargs("supply=%f", supply))     supply = 1.8;
        if (!$value$plusargs("seed=%d", seed))         seed = 1;

        dut.analog.load(parameters);
        dut.analog.set_supply(supply);

        table_handle = $fopen(out_path, "w");
        if (table_handle == 0) $fatal(1, "model testbench: cannot write %s", out_path);

        case (task_name)
            "levels": run_levels();
            "sweep": begin
                if (!$value$plusargs("offset=%f", offset_v)) $fatal(1, "model testbench: no +offset=");
                run_sweep(offset_v);
            end
            "sine":   run_sine(seed);
            "offset": run_offset();
            "drift": begin
                if (!$value$plusargs("cold=%s", cold)) $fatal(1, "model testbench: no +cold=");
                if (!$value$plusargs("hot=%s", hot))   $fatal(1, "model testbench: no +hot=");
                run_drift(cold, hot);
            end
            default: $fatal(1, "model testbench: unknown task %s", task_name);
        endcase

        $fclose(table_handle);
        $finish;
    end

endmodule
