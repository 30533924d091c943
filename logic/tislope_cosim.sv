// ============================================================================
// tislope_cosim.sv    tislope_ctrl wrapped for ngspice d_cosim
// ============================================================================

// vlnggen lists the top module's ports by direction, so the pins travel in
// fixed vectors. The outputs are split in two because the Verilator shim of
// ngspice 45 tests output bits with an int mask, which misreads bit 31 and up
// of a wider vector. {status_vec, out_vec} is the 38-bit output word.
module tislope_cosim (
    input  logic [3:0]  in_vec,
    output logic [18:0] out_vec,
    output logic [18:0] status_vec
);

    logic        s_in, s_cal, s_refp, s_refn, s_az, sel12, cmp_en;
    logic [11:0] code;
    logic        valid, ovr, cal_done;
    logic [11:0] offset;
    logic [3:0]  state;

    tislope_ctrl ctrl (
        .clk      (in_vec[0]),
        .rst_n    (in_vec[1]),
        .mode12   (in_vec[2]),
        .cmp      (in_vec[3]),
        .s_in     (s_in),
        .s_cal    (s_cal),
        .s_refp   (s_refp),
        .s_refn   (s_refn),
        .s_az     (s_az),
        .sel12    (sel12),
        .cmp_en   (cmp_en),
        .code     (code),
        .valid    (valid),
        .ovr      (ovr),
        .cal_done (cal_done),
        .offset   (offset),
        .state    (state)
    );

    assign out_vec    = {code, cmp_en, sel12, s_az, s_refn, s_refp, s_cal, s_in};
    assign status_vec = {state, offset, cal_done, ovr, valid};

endmodule
