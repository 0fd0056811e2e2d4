// Logic for the ten-cycle run, where every analog block is transistors
`timescale 1ps/1fs

module loop_ten_top #(
    parameter integer BAND = 16,
    parameter integer FINE = 512,
    parameter integer SLOW_COUNT = 125,
    parameter integer FAST_GAIN = 375
) (
    input  wire       clk_ref,
    input  wire       clk_div,
    input  wire       rst_n,
    input  wire [6:0] tdc_cnta,
    input  wire [6:0] tdc_cntb,
    input  wire [6:0] tdc_ph,
    input  wire       tdc_sgn,
    output wire [4:0] band,
    output wire [9:0] fine,
    output wire [4:0] n,
    output wire       cal_fast,
    output wire       cal_slow
);
    integer log_file;
    integer word_file;

    mayro_logic #(
        .BAND_RESET (BAND),
        .FINE_RESET (FINE),
        .SLOW_COUNT_RESET (SLOW_COUNT),
        .FAST_GAIN_RESET (FAST_GAIN)
    ) logic_core (
        .clk_ref (clk_ref), .clk_div (clk_div), .rst_n (rst_n),
        .tdc_cnta (tdc_cnta), .tdc_cntb (tdc_cntb), .tdc_ph (tdc_ph), .tdc_sgn (tdc_sgn),
        .band (band), .fine (fine), .n (n), .cal_fast (cal_fast), .cal_slow (cal_slow),
        .lock (), .cal_fail (),
        .psel (1'b0), .penable (1'b0), .pwrite (1'b0), .paddr (4'd0), .pwdata (16'd0), .prdata ()
    );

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
