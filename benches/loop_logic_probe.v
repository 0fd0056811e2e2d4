// Loop logic for the loop bench runs, with its own power-on reset and logs
`timescale 1ps/1fs

module loop_logic_probe #(
    parameter integer BAND = 16,
    parameter integer FINE = 512,
    parameter integer SLOW_COUNT = 320,
    parameter integer FAST_GAIN = 330,
    parameter integer KP_MANTISSA = 12,
    parameter integer KP_SHIFT = 8,
    parameter integer KI_MANTISSA = 15,
    parameter integer KI_SHIFT = 1,
    parameter real RELEASE_PS = 1000.0
) (
    input  wire       clk_ref,
    input  wire       clk_div,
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
    reg rst_n;
    integer code_file;
    integer read_file;
    integer word_file;

    // Reset is asserted at time zero here, not by a source, so that the
    // logic is reset before the operating point and its codes are known.
    initial begin
        rst_n = 1'b0;
        #(RELEASE_PS);
        rst_n = 1'b1;
    end

    mayro_logic #(
        .PRESET_MODE (1),
        .BAND_RESET (BAND),
        .FINE_RESET (FINE),
        .SLOW_COUNT_RESET (SLOW_COUNT),
        .FAST_GAIN_RESET (FAST_GAIN),
        .KP_MANTISSA_RESET (KP_MANTISSA),
        .KP_SHIFT_RESET (KP_SHIFT),
        .KI_MANTISSA_RESET (KI_MANTISSA),
        .KI_SHIFT_RESET (KI_SHIFT),
        .SETPOINT_RESET (FAST_GAIN / 4)
    ) logic_core (
        .clk_ref (clk_ref), .clk_div (clk_div), .rst_n (rst_n),
        .tdc_cnta (tdc_cnta), .tdc_cntb (tdc_cntb), .tdc_ph (tdc_ph), .tdc_sgn (tdc_sgn),
        .band (band), .fine (fine), .n (n), .cal_fast (cal_fast), .cal_slow (cal_slow),
        .filt_fast (), .lock (), .cal_fail (),
        .psel (1'b0), .penable (1'b0), .pwrite (1'b0), .paddr (4'd0), .pwdata (16'd0), .prdata ()
    );

    // codes at every reference edge, each as it stood through the cycle that ends there
    initial code_file = $fopen("codes.log", "w");
    always @(posedge clk_ref) begin
        $fwrite(code_file, "%0.3f %0d %0d\n", $realtime, band, fine);
        $fflush(code_file);
    end

    // the decode's read of the word sampled one and a half cycles before
    initial read_file = $fopen("reads.log", "w");
    always @(negedge clk_ref) begin
        #1;
        $fwrite(read_file, "%0.3f %0d %0d %0d\n", $realtime, logic_core.increment,
                logic_core.increment_valid, logic_core.good);
        $fflush(read_file);
    end

    // the TDC word as the logic captures it
    initial word_file = $fopen("words.log", "w");
    always @(negedge clk_ref) begin
        $fwrite(word_file, "%0.3f %0d %0d %0d %0d\n", $realtime, tdc_ph, tdc_cnta, tdc_cntb, tdc_sgn);
        $fflush(word_file);
    end
endmodule
