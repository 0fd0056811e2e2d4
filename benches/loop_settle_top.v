// Logic and behavioural DCO for the settling run, compiled per corner by benches/loop.py
`timescale 1ps/1fs

module loop_settle_top #(
    parameter integer BAND = 16,
    parameter integer FINE = 512,
    parameter integer SLOW_COUNT = 125,
    parameter integer FAST_GAIN = 375,
    parameter real F0_MHZ = 800.0,
    parameter real F1_MHZ = 0.0,
    parameter real F2_MHZ = 0.0,
    parameter real F3_MHZ = 0.0,
    parameter real FIRST_EDGE_PS = 20000.0
) (
    input  wire       clk_ref,
    input  wire       rst_n,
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
    integer log_file;
    integer word_file;

    mayro_logic #(
        .BAND_RESET (BAND),
        .FINE_RESET (FINE),
        .SLOW_COUNT_RESET (SLOW_COUNT),
        .FAST_GAIN_RESET (FAST_GAIN)
    ) logic_core (
        .clk_ref (clk_ref), .clk_div (div), .rst_n (rst_n),
        .tdc_cnta (tdc_cnta), .tdc_cntb (tdc_cntb), .tdc_ph (tdc_ph), .tdc_sgn (tdc_sgn),
        .band (band), .fine (fine), .n (n), .cal_fast (cal_fast), .cal_slow (cal_slow),
        .lock (), .cal_fail (),
        .psel (1'b0), .penable (1'b0), .pwrite (1'b0), .paddr (4'd0), .pwdata (16'd0), .prdata ()
    );

    loop_dco_model #(
        .F0_MHZ (F0_MHZ), .F1_MHZ (F1_MHZ), .F2_MHZ (F2_MHZ), .F3_MHZ (F3_MHZ),
        .BAND (BAND), .FIRST_EDGE_PS (FIRST_EDGE_PS)
    ) dco_model (
        .band (band), .fine (fine), .n (n), .div (div)
    );

    // codes at every reference edge, for the bench's report
    initial log_file = $fopen("codes.log", "w");
    always @(posedge clk_ref) begin
        $fwrite(log_file, "%0.3f %0d %0d\n", $realtime, band, fine);
        $fflush(log_file);
    end

    // the TDC word as the logic captures it
    initial word_file = $fopen("words.log", "w");
    always @(negedge clk_ref) begin
        $fwrite(word_file, "%0.3f %0d %0d %0d %0d\n", $realtime, tdc_ph, tdc_cnta, tdc_cntb, tdc_sgn);
        $fflush(word_file);
    end
endmodule
