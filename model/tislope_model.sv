// ============================================================================
// tislope_model.sv    real-number converter model around the real logic
// ============================================================================

`timescale 1ns / 1ps

module tislope_model #(
    parameter real   CLOCK_PERIOD_S = 20.0e-9,
    parameter string PARAMETER_FILE = ""
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        mode12,
    input  real         vin,
    input  real         vag,
    input  real         vrefp,
    input  real         vrefn,
    output logic [11:0] code,
    output logic        valid,
    output logic        ovr,
    output logic        cal_done,
    output logic [11:0] offset,
    output logic [19:0] result_fine,
    output logic [3:0]  state,
    output logic        s_in,
    output real         vint
);

    logic s_cal, s_refp, s_refn, s_az, sel12, fine, cmp_en, cmp;

    tislope_ctrl ctrl (
        .clk         (clk),
        .rst_n       (rst_n),
        .mode12      (mode12),
        .cmp         (cmp),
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

    tislope_analog_model #(.CLOCK_PERIOD_S(CLOCK_PERIOD_S)) analog (
        .clk    (clk),
        .vin    (vin),
        .vag    (vag),
        .vrefp  (vrefp),
        .vrefn  (vrefn),
        .s_in   (s_in),
        .s_cal  (s_cal),
        .s_refp (s_refp),
        .s_refn (s_refn),
        .s_az   (s_az),
        .sel12  (sel12),
        .fine   (fine),
        .cmp_en (cmp_en),
        .cmp    (cmp),
        .vint   (vint)
    );

    // A chip simulation names its corner's file here. The model testbenches
    // leave it empty and call analog.load() themselves.
    initial if (PARAMETER_FILE != "") analog.load(PARAMETER_FILE);

endmodule
