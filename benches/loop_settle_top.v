// Logic and behavioural DCO for the settling run
`timescale 1ps/1fs

module loop_settle_top #(
    parameter integer BAND = 16,
    parameter integer FINE = 512,
    parameter integer SLOW_COUNT = 320,
    parameter integer FAST_GAIN = 330,
    parameter integer KP_MANTISSA = 12,
    parameter integer KP_SHIFT = 8,
    parameter real RELEASE_PS = 1000.0,
    parameter real F0_MHZ = 800.0,
    parameter real F1_MHZ = 0.0,
    parameter real F2_MHZ = 0.0,
    parameter real F3_MHZ = 0.0,
    parameter real FIRST_EDGE_PS = 20000.0
) (
    input  wire       clk_ref,
    input  wire [6:0] tdc_cnta,
    input  wire [6:0] tdc_cntb,
    input  wire [6:0] tdc_ph,
    input  wire       tdc_sgn,
    output wire       div,
    output wire       cal_fast,
    output wire       cal_slow
);
    wire [4:0] band;
    wire [9:0] fine;
    wire [4:0] n;

    loop_logic_probe #(
        .BAND (BAND), .FINE (FINE), .SLOW_COUNT (SLOW_COUNT), .FAST_GAIN (FAST_GAIN),
        .KP_MANTISSA (KP_MANTISSA), .KP_SHIFT (KP_SHIFT), .RELEASE_PS (RELEASE_PS)
    ) probe (
        .clk_ref (clk_ref), .clk_div (div),
        .tdc_cnta (tdc_cnta), .tdc_cntb (tdc_cntb), .tdc_ph (tdc_ph), .tdc_sgn (tdc_sgn),
        .band (band), .fine (fine), .n (n), .cal_fast (cal_fast), .cal_slow (cal_slow)
    );

    loop_dco_model #(
        .F0_MHZ (F0_MHZ), .F1_MHZ (F1_MHZ), .F2_MHZ (F2_MHZ), .F3_MHZ (F3_MHZ),
        .BAND (BAND), .FIRST_EDGE_PS (FIRST_EDGE_PS)
    ) dco_model (
        .band (band), .fine (fine), .n (n), .div (div)
    );
endmodule
