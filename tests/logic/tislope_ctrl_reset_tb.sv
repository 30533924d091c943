// ============================================================================
// tislope_ctrl_reset_tb.sv    unknown-output test around reset
// ============================================================================

`timescale 1ns / 1ps

module tislope_ctrl_reset_tb;

    logic        clk = 1'b0;
    logic        clock_on = 1'b0;
    logic        rst_n;
    logic        mode12 = 1'b0;
    logic        cmp = 1'b0;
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

    always #10 if (clock_on) clk = ~clk;

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    logic [58:0] outputs;
    assign outputs = {s_in, s_cal, s_refp, s_refn, s_az, sel12, fine, cmp_en, code, valid, ovr,
                      cal_done, offset, result_fine, state};

    int passed  = 0;
    int failed  = 0;
    int unknown = 0;

    task automatic report(input bit ok, input string text);
        if (ok) passed = passed + 1;
        else    failed = failed + 1;
        $display("%s  %s", ok ? "PASS" : "FAIL", text);
    endtask

    function automatic bit known();
        return !$isunknown(outputs);
    endfunction

    // Switches open except S_az, no result, WAIT
    function automatic bit at_reset_values();
        return {s_in, s_cal, s_refp, s_refn, s_az, fine, cmp_en, valid, cal_done, state} ==
               {5'b00001, 1'b0, 1'b0, 1'b0, 1'b0, 4'd0};
    endfunction

    task automatic run_clocks(input int clocks, input string label);
        int bad;
        logic [15:0] lfsr;
        bad  = 0;
        lfsr = 16'hace1;
        for (int i = 0; i < clocks; i++) begin
            @(negedge clk);
            lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
            cmp  = lfsr[0];
            if (i == clocks / 2) mode12 = ~mode12;
            if (!known()) bad = bad + 1;
        end
        unknown = unknown + bad;
        report(bad == 0, $sformatf("%s: %0d clocks, %0d with an unknown output", label, clocks, bad));
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    initial begin
        #1 rst_n = 1'b0;
        #1;
        report(known() && at_reset_values(),
               $sformatf("reset asserted with no clock: outputs %b", outputs));
        unknown = unknown + (known() ? 0 : 1);

        clock_on = 1'b1;
        run_clocks(4, "reset held with the clock running");

        @(negedge clk) rst_n = 1'b1;
        run_clocks(600, "after release");

        // Asynchronous assertion while the clock is high and a phase is running
        wait (state != 4'd0);
        @(posedge clk) #3 rst_n = 1'b0;
        #1;
        report(known() && at_reset_values(),
               $sformatf("reset asserted between edges: outputs %b", outputs));
        unknown = unknown + (known() ? 0 : 1);

        run_clocks(3, "reset held again");
        @(negedge clk) rst_n = 1'b1;
        run_clocks(400, "after second release");

        $display("unknown outputs %0d", unknown);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
