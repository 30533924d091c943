// ============================================================================
// tislope_analog_model.sv    real-number model of the converter's analog blocks
// ============================================================================

`timescale 1ns / 1ps

module tislope_analog_model (
    input  logic clk,
    input  real  vin,
    input  real  vag,
    input  real  vrefp,
    input  real  vrefn,
    input  logic s_in,
    input  logic s_cal,
    input  logic s_refp,
    input  logic s_refn,
    input  logic s_az,
    input  logic sel12,
    input  logic fine,
    input  logic cmp_en,
    output logic cmp,
    output real  vint
);

    // ------------------------------------------------------------------------
    // Parameters from the block simulations
    // ------------------------------------------------------------------------

    localparam int TABLE_POINTS = 11;
    localparam real TABLE_START = 0.40;
    localparam real TABLE_STEP  = 0.10;

    // Clock period, and the INT length of each mode in clocks as the logic
    // sets it (a 12-bit count is half an LSB)
    parameter real CLOCK_PERIOD_S = 20.0e-9;
    parameter int  INT_CLOCKS_12  = 4096;
    parameter int  INT_CLOCKS_6   = 32;
    localparam real HALF_PERIOD_S = CLOCK_PERIOD_S / 2.0;

    // A floating rin is stepped this finely, because there the array's lag and
    // the node's own discharge act together.
    localparam real FLOAT_STEP_S = 0.5e-9;

    // Output headroom to either rail, and the supply below which the blocks
    // are taken as not working (bias and op-amp off, comparator reading low)
    localparam real RAIL_MARGIN_V   = 0.1;
    localparam real SUPPLY_WORKS_V  = 1.4;

    real opamp_input [TABLE_POINTS];
    real opamp_unity_hz;
    real cint_f;
    real rin_cap_f;
    real array_r12_ohm, array_r6_ohm, array_rfine_ohm;
    real array_vc1_12_per_v, array_vc2_12_per_v2;
    real array_vc1_6_per_v, array_vc2_6_per_v2;
    real array_vc1_fine_per_v, array_vc2_fine_per_v2;
    real array_tau12_s, array_tau6_s, array_taufine_s;
    real array_swap_on_s, array_swap_off_s;
    real switch_on_s;
    real switch_ron_0p5_ohm, switch_ron_0p9_ohm, switch_ron_1p3_ohm;
    real switch_charge_c;
    real az_charge_c;
    real comparator_offset_v;
    real comparator_memory_v;
    real comparator_delay_s;
    real comparator_kick_high_c;
    real comparator_kick_low_c;
    real comparator_noise_v;
    real integrator_noise_v2_per_hz;
    real integrator_decision_noise_v;

    // Test settings, not block figures
    real    supply_v;
    real    offset_override_v;
    bit     offset_override;
    bit     noise_on;
    bit     loaded;

    // ------------------------------------------------------------------------
    // Parameter file
    // ------------------------------------------------------------------------

    string names [$];

    function automatic void name_list();
        names = {};
        for (int k = 0; k < TABLE_POINTS; k++) names.push_back($sformatf("opamp_input_%0d", k));
        names.push_back("opamp_unity_hz");
        names.push_back("cint_f");
        names.push_back("rin_cap_f");
        names.push_back("array_r12_ohm");
        names.push_back("array_r6_ohm");
        names.push_back("array_rfine_ohm");
        names.push_back("array_vc1_12_per_v");
        names.push_back("array_vc2_12_per_v2");
        names.push_back("array_vc1_6_per_v");
        names.push_back("array_vc2_6_per_v2");
        names.push_back("array_vc1_fine_per_v");
        names.push_back("array_vc2_fine_per_v2");
        names.push_back("array_tau12_s");
        names.push_back("array_tau6_s");
        names.push_back("array_taufine_s");
        names.push_back("array_swap_on_s");
        names.push_back("array_swap_off_s");
        names.push_back("switch_on_s");
        names.push_back("switch_ron_0p5_ohm");
        names.push_back("switch_ron_0p9_ohm");
        names.push_back("switch_ron_1p3_ohm");
        names.push_back("switch_charge_c");
        names.push_back("az_charge_c");
        names.push_back("comparator_offset_v");
        names.push_back("comparator_memory_v");
        names.push_back("comparator_delay_s");
        names.push_back("comparator_kick_high_c");
        names.push_back("comparator_kick_low_c");
        names.push_back("comparator_noise_v");
        names.push_back("integrator_noise_v2_per_hz");
        names.push_back("integrator_decision_noise_v");
    endfunction

    // Every name must appear exactly once, and nothing else may.
    task automatic load(input string path);
        int     handle;
        int     line_number;
        int     fields;
        string  line;
        string  name;
        real    value;
        real    values [string];

        name_list();
        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "model: no parameter file %s", path);

        line_number = 0;
        while (!$feof(handle)) begin
            line = "";
            void'($fgets(line, handle));
            line_number++;
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
            fields = $sscanf(line, "%s %f", name, value);
            if (fields != 2) $fatal(1, "model: %s line %0d does not parse: %s", path, line_number, line);
            if (values.exists(name)) $fatal(1, "model: %s gives %s twice", path, name);
            if (value != value) $fatal(1, "model: %s gives %s as NaN", path, name);
            values[name] = value;
        end
        $fclose(handle);

        foreach (names[k])
            if (!values.exists(names[k])) $fatal(1, "model: %s lacks %s", path, names[k]);
        foreach (values[key]) begin
            bit known = 0;
            foreach (names[k]) if (names[k] == key) known = 1;
            if (!known) $fatal(1, "model: %s gives an unknown name %s", path, key);
        end

        for (int k = 0; k < TABLE_POINTS; k++) opamp_input[k] = values[$sformatf("opamp_input_%0d", k)];
        opamp_unity_hz              = values["opamp_unity_hz"];
        cint_f                      = values["cint_f"];
        rin_cap_f                   = values["rin_cap_f"];
        array_r12_ohm               = values["array_r12_ohm"];
        array_r6_ohm                = values["array_r6_ohm"];
        array_rfine_ohm             = values["array_rfine_ohm"];
        array_vc1_12_per_v          = values["array_vc1_12_per_v"];
        array_vc2_12_per_v2         = values["array_vc2_12_per_v2"];
        array_vc1_6_per_v           = values["array_vc1_6_per_v"];
        array_vc2_6_per_v2          = values["array_vc2_6_per_v2"];
        array_vc1_fine_per_v        = values["array_vc1_fine_per_v"];
        array_vc2_fine_per_v2       = values["array_vc2_fine_per_v2"];
        array_tau12_s               = values["array_tau12_s"];
        array_tau6_s                = values["array_tau6_s"];
        array_taufine_s             = values["array_taufine_s"];
        array_swap_on_s             = values["array_swap_on_s"];
        array_swap_off_s            = values["array_swap_off_s"];
        switch_on_s                 = values["switch_on_s"];
        switch_ron_0p5_ohm          = values["switch_ron_0p5_ohm"];
        switch_ron_0p9_ohm          = values["switch_ron_0p9_ohm"];
        switch_ron_1p3_ohm          = values["switch_ron_1p3_ohm"];
        switch_charge_c             = values["switch_charge_c"];
        az_charge_c                 = values["az_charge_c"];
        comparator_offset_v         = values["comparator_offset_v"];
        comparator_memory_v         = values["comparator_memory_v"];
        comparator_delay_s          = values["comparator_delay_s"];
        comparator_kick_high_c      = values["comparator_kick_high_c"];
        comparator_kick_low_c       = values["comparator_kick_low_c"];
        comparator_noise_v          = values["comparator_noise_v"];
        integrator_noise_v2_per_hz  = values["integrator_noise_v2_per_hz"];
        integrator_decision_noise_v = values["integrator_decision_noise_v"];

        if (cint_f <= 0.0 || rin_cap_f <= 0.0 || opamp_unity_hz <= 0.0 ||
            array_r12_ohm <= 0.0 || array_r6_ohm <= 0.0 || array_rfine_ohm <= 0.0)
            $fatal(1, "model: %s gives a capacitance, resistance or bandwidth that is not positive", path);
        if (array_tau12_s < 0.0 || array_tau6_s < 0.0 || array_taufine_s < 0.0 ||
            switch_on_s < 0.0 || array_swap_on_s < 0.0 || array_swap_off_s < 0.0)
            $fatal(1, "model: %s gives a negative delay", path);
        if (switch_on_s >= HALF_PERIOD_S || array_swap_on_s >= HALF_PERIOD_S ||
            array_swap_off_s >= HALF_PERIOD_S || comparator_delay_s >= HALF_PERIOD_S)
            $fatal(1, "model: %s gives a switch or comparator delay of half a clock or more", path);
        find_swing();
        loaded = 1;
    endtask

    // The fit repeats the last reached point where the op-amp cannot reach
    // vint, so equal neighbours outward from vag mark the end of its swing.
    real swing_low_v;
    real swing_high_v;

    function automatic void find_swing();
        int low;
        int high;

        low  = 4;
        high = 5;
        while (low > 0 && opamp_input[low - 1] != opamp_input[low]) low--;
        while (high < TABLE_POINTS - 1 && opamp_input[high + 1] != opamp_input[high]) high++;
        swing_low_v  = low == 0 ? 0.0 : TABLE_START + low * TABLE_STEP;
        swing_high_v = high == TABLE_POINTS - 1 ? 1.0e3 : TABLE_START + high * TABLE_STEP;
    endfunction

    // The op-amp offset of a test case replaces the simulated one: the whole
    // transfer moves so that it passes through the new offset at vag.
    task automatic set_offset(input real offset_v);
        offset_override   = 1;
        offset_override_v = offset_v;
    endtask

    task automatic own_offset();
        offset_override = 0;
    endtask

    task automatic set_supply(input real level_v);
        supply_v = level_v;
    endtask

    task automatic set_noise(input bit on, input int seed);
        noise_on    = on;
        noise_state = 64'h9e3779b97f4a7c15 ^ longint'(seed);
    endtask

    // ------------------------------------------------------------------------
    // Op-amp: DC transfer, offset and swing, unity-gain frequency
    // ------------------------------------------------------------------------

    // vneg - vag that holds vint, from the simulated transfer. Between the
    // table's points it is linear; beyond them the end segment's gain goes
    // on, and the supply rails clip vint itself.
    function automatic real opamp_table(input real v_out);
        real  position;
        int   k;

        position = (v_out - TABLE_START) / TABLE_STEP;
        k = $rtoi(position < 0.0 ? 0.0 : position);
        if (k > TABLE_POINTS - 2) k = TABLE_POINTS - 2;
        return opamp_input[k] + (position - k) * (opamp_input[k + 1] - opamp_input[k]);
    endfunction

    function automatic real opamp_static_input(input real v_out);
        return opamp_table(v_out) + (offset_override ? offset_override_v - opamp_table(0.9) : 0.0);
    endfunction

    // The integrating loop's virtual-ground error is the slope over the
    // unity-gain frequency, which acts as a series resistance.
    function automatic real opamp_series_ohm();
        return 1.0 / (2.0 * 3.141592653589793 * opamp_unity_hz * cint_f);
    endfunction

    // ------------------------------------------------------------------------
    // Array: resistance with its voltage coefficient, and delay
    // ------------------------------------------------------------------------

    typedef enum logic [1:0] {PATH_12, PATH_6, PATH_FINE} path_t;

    function automatic real array_ohm(input path_t path, input real across);
        case (path)
            PATH_12:   return array_r12_ohm * (1.0 + array_vc1_12_per_v * across + array_vc2_12_per_v2 * across * across);
            PATH_6:    return array_r6_ohm * (1.0 + array_vc1_6_per_v * across + array_vc2_6_per_v2 * across * across);
            default:   return array_rfine_ohm * (1.0 + array_vc1_fine_per_v * across + array_vc2_fine_per_v2 * across * across);
        endcase
    endfunction

    function automatic real array_tau(input path_t path);
        case (path)
            PATH_12:   return array_tau12_s;
            PATH_6:    return array_tau6_s;
            default:   return array_taufine_s;
        endcase
    endfunction

    // ------------------------------------------------------------------------
    // Switches: on-resistance against voltage
    // ------------------------------------------------------------------------

    // Quadratic through the three simulated points
    function automatic real switch_ohm(input real v_source);
        real a, b, c;
        real u;

        u = (v_source - 0.9) / 0.4;
        c = switch_ron_0p9_ohm;
        b = (switch_ron_1p3_ohm - switch_ron_0p5_ohm) / 2.0;
        a = (switch_ron_1p3_ohm + switch_ron_0p5_ohm) / 2.0 - c;
        return c + b * u + a * u * u;
    endfunction

    // ------------------------------------------------------------------------
    // Integrator state
    // ------------------------------------------------------------------------

    // vc is the voltage on C_int from vneg to vint, i_array the array's
    // current into vneg, v_rin the level of rin while no switch holds it.
    typedef enum logic [2:0] {SOURCE_NONE, SOURCE_IN, SOURCE_CAL, SOURCE_REFP, SOURCE_REFN} source_t;

    real     vc;
    real     i_array;
    real     v_rin;
    real     t_state;
    source_t source;
    path_t   path;
    bit      az_closed;
    real     input_noise_v;

    function automatic real source_level(input source_t which);
        case (which)
            SOURCE_IN:   return vin + input_noise_v;
            SOURCE_CAL:  return vag;
            SOURCE_REFP: return vrefp;
            SOURCE_REFN: return vrefn;
            default:     return v_rin;
        endcase
    endfunction

    function automatic real vneg_static();
        return vag + opamp_static_input(vint);
    endfunction

    // Past its swing, measured or the rails, the output stops and C_int
    // carries vneg with it, so the loop no longer holds a virtual ground.
    bit saturated;

    function automatic real vneg_level();
        return saturated ? vint + vc : vneg_static();
    endfunction

    function automatic real output_level();
        real level;

        real lowest;
        real highest;

        lowest    = swing_low_v > RAIL_MARGIN_V ? swing_low_v : RAIL_MARGIN_V;
        highest   = swing_high_v < supply_v - RAIL_MARGIN_V ? swing_high_v : supply_v - RAIL_MARGIN_V;
        level     = vneg_static() + i_array * opamp_series_ohm() - vc;
        saturated = level < lowest || level > highest;
        if (level < lowest)  level = lowest;
        if (level > highest) level = highest;
        return level;
    endfunction

    // Exact for a held source: the array current relaxes to its target with
    // the array's time constant, and C_int takes its integral.
    task automatic relax(input real v_source, input real r_path, input real tau, input real dt,
                         output real charge);
        real target;
        real decay;

        target = (v_source - vneg_level()) / r_path;
        if (tau <= 0.0) begin
            charge  = target * dt;
            i_array = target;
        end else begin
            decay   = $exp(-dt / tau);
            charge  = target * dt + (i_array - target) * tau * (1.0 - decay);
            i_array = target + (i_array - target) * decay;
        end
    endtask

    task automatic advance_to(input real t);
        real dt;
        real charge;
        real v_source;
        real r_path;
        real h;
        int  steps;

        dt = t - t_state;
        if (dt <= 0.0) return;

        if (az_closed || supply_v < SUPPLY_WORKS_V) begin
            vc      = 0.0;
            i_array = 0.0;
        end else if (source != SOURCE_NONE) begin
            v_source = source_level(source);
            r_path   = switch_ohm(v_source) + array_ohm(path, v_source - vneg_static()) + opamp_series_ohm();
            relax(v_source, r_path, array_tau(path), dt, charge);
            vc += charge / cint_f;
        end else begin
            steps = $rtoi(dt / FLOAT_STEP_S) + 1;
            h     = dt / steps;
            for (int k = 0; k < steps; k++) begin
                r_path = array_ohm(path, v_rin - vneg_static()) + opamp_series_ohm();
                relax(v_rin, r_path, array_tau(path), h, charge);
                vc    += charge / cint_f;
                v_rin -= charge / rin_cap_f;
            end
        end

        t_state = t;
        vint    = output_level();
    endtask

    // ------------------------------------------------------------------------
    // Comparator: offset, memory, kick, delay and noise
    // ------------------------------------------------------------------------

    bit decision;

    // xorshift64 and Box-Muller, so that a seed gives the same noise in any
    // simulator
    longint unsigned noise_state;

    function automatic real uniform();
        noise_state ^= noise_state << 13;
        noise_state ^= noise_state >> 7;
        noise_state ^= noise_state << 17;
        return (real'(noise_state >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real gaussian(input real sigma);
        real radius;
        real angle;

        radius = $sqrt(-2.0 * $ln(uniform()));
        angle  = 2.0 * 3.141592653589793 * uniform();
        return sigma * radius * $cos(angle);
    endfunction

    // Charge that each decision leaves on C_int. It is simulated on the
    // 6-bit path for each decision, where it reproduces the gain-like error
    // of the transistors at ss_cold. The FINE path takes it scaled by the
    // conductance, an upper bound. The 12-bit path takes none: scaled the
    // same way it gave 6 to 9 LSB at +1997, against the transistors' record
    // within 1 LSB at every corner, and read directly on a 12-bit ramp it
    // could not be told apart from the comparator's start-up transient
    // (design notes 14).
    function automatic real kick_charge(input bit high);
        case (path)
            PATH_12: return 0.0;
            PATH_6:  return high ? comparator_kick_high_c : comparator_kick_low_c;
            default: return (high ? comparator_kick_high_c : comparator_kick_low_c) *
                            (array_r6_ohm + opamp_series_ohm()) / (array_rfine_ohm + opamp_series_ohm());
        endcase
    endfunction

    // The noise of vint in the decision window and the comparator's own
    // are drawn afresh each decision, although the part of vint's noise
    // below the clock rate is correlated from one clock to the next.
    task automatic decide();
        real threshold;

        threshold = comparator_offset_v + (decision ? -0.5 : 0.5) * comparator_memory_v;
        if (noise_on)
            threshold += gaussian($sqrt(comparator_noise_v * comparator_noise_v +
                                        integrator_decision_noise_v * integrator_decision_noise_v));
        decision = supply_v >= SUPPLY_WORKS_V && (vint - vag) > threshold;
        vc      -= kick_charge(decision) / cint_f;
        vint     = output_level();
    endtask

    // ------------------------------------------------------------------------
    // Clock by clock
    // ------------------------------------------------------------------------

    function automatic source_t selected();
        if (s_in)   return SOURCE_IN;
        if (s_cal)  return SOURCE_CAL;
        if (s_refp) return SOURCE_REFP;
        if (s_refn) return SOURCE_REFN;
        return SOURCE_NONE;
    endfunction

    function automatic path_t path_selected();
        if (sel12) return PATH_12;
        return fine ? PATH_FINE : PATH_6;
    endfunction

    function automatic real now_s();
        return $realtime * 1.0e-9;
    endfunction

    // Integration noise of one conversion, referred to the input and drawn
    // once for its INT window: the window's mean of white noise.
    function automatic real integration_noise(input real window_s);
        if (!noise_on) return 0.0;
        return gaussian($sqrt(integrator_noise_v2_per_hz / (2.0 * window_s)));
    endfunction

    initial begin
        cmp               = 1'b0;
        vc                = 0.0;
        i_array           = 0.0;
        v_rin             = 0.9;
        vint              = 0.9;
        t_state           = 0.0;
        source            = SOURCE_NONE;
        path              = PATH_6;
        az_closed         = 1'b1;
        decision          = 1'b0;
        offset_override   = 0;
        offset_override_v = 0.0;
        noise_on          = 0;
        noise_state       = 64'h9e3779b97f4a7c15;
        input_noise_v     = 0.0;
        loaded            = 0;
        supply_v          = 1.8;
        saturated         = 0;
        swing_low_v       = 0.0;
        swing_high_v      = 1.0e3;
    end

    // The switch controls change on the rising edge. Every switch opens at
    // once and the new one closes switch_on_s later, with rin floating in
    // between; the array's bypasses follow its fine control after their own
    // delay. The comparator decides on the falling edge, where the whole
    // clock is worked out at once. Its delay is held below half a clock by
    // load(), so the logic reads every decision on the next rising edge and
    // the delay does not enter the result.
    real      t_edge;
    source_t  source_next;
    path_t    path_next;
    real      t_switch;
    real      t_swap;
    real      t_first;
    real      t_second;
    bit       switch_first;
    bit       int_start;

    initial forever begin
        @(negedge clk);
        if (!loaded) $fatal(1, "model: the clock runs before the parameters are loaded");
        t_edge = now_s() - HALF_PERIOD_S;
        advance_to(t_edge);

        source_next = selected();
        path_next   = path_selected();
        int_start   = source_next == SOURCE_IN && source != SOURCE_IN;

        // S_az
        if (az_closed && !s_az) begin
            az_closed = 0;
            vc        = -az_charge_c / cint_f;
        end else if (s_az) begin
            az_closed = 1;
        end

        // Input switch opens at the edge, rin floats with the injected charge
        t_switch = t_edge + switch_on_s;
        if (source_next != source && source != SOURCE_NONE) begin
            v_rin  = source_level(source) + switch_charge_c / rin_cap_f;
            source = SOURCE_NONE;
        end

        // Array path change
        t_swap = t_edge + (path_next == PATH_FINE ? array_swap_on_s : array_swap_off_s);

        // Events in time order
        switch_first = t_switch <= t_swap;
        t_first      = switch_first ? t_switch : t_swap;
        t_second     = switch_first ? t_swap : t_switch;

        advance_to(t_first);
        if (switch_first) source = source_next; else path = path_next;
        if (int_start) input_noise_v = integration_noise((sel12 ? INT_CLOCKS_12 : INT_CLOCKS_6) * CLOCK_PERIOD_S);
        advance_to(t_second);
        if (switch_first) path = path_next; else source = source_next;
        if (source != SOURCE_NONE) v_rin = source_level(source);

        // Falling edge
        advance_to(t_edge + HALF_PERIOD_S);
        if (cmp_en) begin
            decide();
            cmp <= decision;
        end
    end

endmodule
