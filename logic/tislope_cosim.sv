// ============================================================================
// tislope_cosim.sv    tislope_ctrl wrapped for ngspice d_cosim
// ============================================================================

// vlnggen lists the top module's ports by direction, so the pins travel in
// fixed vectors. The outputs are split in three because the Verilator shim of
// ngspice 45 tests output bits with an int mask, which misreads bit 31 and up
// of a wider vector.
module tislope_cosim (
    input  logic [3:0]  in_vec,
    output logic [19:0] out_vec,
    output logic [18:0] status_vec,
    output logic [19:0] debug_vec
);

    logic        s_in, s_cal, s_refp, s_refn, s_az, sel12, fine, cmp_en;
    logic [11:0] code;
    logic        valid, ovr, cal_done;
    logic [11:0] offset;
    logic [19:0] result_fine;
    logic [3:0]  state;

    tislope_ctrl ctrl (
        .clk         (in_vec[0]),
        .rst_n       (in_vec[1]),
        .mode12      (in_vec[2]),
        .cmp         (in_vec[3]),
        .s_in        (s_in),
        .s_cal       (s_cal),
        .s_refp      (s_refp),
        .s_refn      (s_refn),
        .s_az        (s_az),
        .sel12       (sel12),
        .fine        (fine),
        .cmp_en      (cmp_en),
        .code        (code),
        .valid       (valid),
        .ovr         (ovr),
        .cal_done    (cal_done),
        .offset      (offset),
        .result_fine (result_fine),
        .state       (state)
    );

    assign out_vec    = {code, fine, cmp_en, sel12, s_az, s_refn, s_refp, s_cal, s_in};
    assign status_vec = {state, offset, cal_done, ovr, valid};
    assign debug_vec  = result_fine;

endmodule
