`timescale 1ps/1fs

// Proportional-integral filter from the error to the fine code,
// fine(k) = I(k-1) + kp e(k) and I(k) = clamp(I(k-1) + ki e(k)). One gain code
// sets both terms: kp = mantissa x 2^(shift - 10) codes per LSB, and ki is kp
// times (5/8) 2^-6, so both come from one product of the mantissa and the
// error, saturated to 12 bits and a sign, behind one barrel shift.
//
// The error comes in 1/16 LSB, so the shifted product is kp e in units of
// 2^-14 codes. The integrator adds five copies of it at 2^-23 codes, which
// keeps the smallest integral step at every shift. The fraction of the
// proportional sum is not dropped: a first-order error-feedback dither adds it
// into the next good cycle's proportional sum, so the mean fine code follows
// the filter between whole codes. The proportional sum is registered before
// it is clamped, and the clamp runs in the half cycle to the output register
// on the rising edge.
//
// The filter steps on the falling edge a whole cycle after the error, for
// good reads only, and a restart loads the preset into both and clears the
// dither.
module mayro_pi_filter #(
  parameter int FINE_RESET = 512
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               enable,
  input  logic               restart,
  input  logic               good,
  input  logic [9:0]         preset,
  input  logic signed [16:0] error,
  input  logic [3:0]         mantissa,
  input  logic [3:0]         shift,
  output logic [9:0]         fine,
  output logic [9:0]         integral
);

  localparam int FRACTION = 14;
  localparam int WIDTH = FRACTION + 10;
  localparam int SUM = WIDTH + 3;
  localparam int INTEGRAL_FRACTION = FRACTION + 9;
  localparam int INTEGRAL_WIDTH = INTEGRAL_FRACTION + 10;
  localparam int INTEGRAL_SUM = INTEGRAL_WIDTH + 2;

  typedef logic [WIDTH-1:0] fine_t;
  typedef logic signed [SUM-1:0] sum_t;
  typedef logic [INTEGRAL_WIDTH-1:0] integrator_t;
  typedef logic signed [INTEGRAL_SUM-1:0] integral_sum_t;

  logic signed [12:0] saturated;
  logic signed [16:0] product;
  logic               outside;
  logic signed [WIDTH:0] term;

  integrator_t integrator;
  integral_sum_t integral_total;
  integrator_t integral_clamped;
  sum_t proportional;
  fine_t proportional_clamped;

  // The error saturates at 256 LSB. First lock slews with errors of most of a
  // period, and a limit of 128 LSB halved its pull-in at ss.
  assign saturated = error > 17'sd4095  ? 13'sd4095
                   : error < -17'sd4096 ? -13'sd4096
                   : error[12:0];

  // shared product
  assign product = (mantissa[0] ? 17'(saturated) : '0) + (mantissa[1] ? 17'(saturated) <<< 1 : '0)
                 + (mantissa[2] ? 17'(saturated) <<< 2 : '0) + (mantissa[3] ? 17'(saturated) <<< 3 : '0);

  // A shifted product past +-1024 codes is held at the window's edge. It then
  // pins the proportional sum at its end, and the integral step stays at 10
  // codes. Only shifts of 9 and up can reach it.
  assign outside = |((product ^ {17{product[16]}}) & (~17'd0 << (WIDTH - int'(shift))));
  assign term    = outside ? {product[16], {WIDTH{!product[16]}}}
                           : (WIDTH + 1)'(product) <<< shift;

  // integral, ki e = 5 kp e at 2^-23 codes
  assign integral_total = INTEGRAL_SUM'(integrator) + INTEGRAL_SUM'(term) + (INTEGRAL_SUM'(term) <<< 2);
  assign integral_clamped = integral_total < 0 ? '0
                          : integral_total > INTEGRAL_SUM'({INTEGRAL_WIDTH{1'b1}}) ? '1
                          : integrator_t'(integral_total);

  // proportional, clamped on the way to the output register
  assign proportional_clamped = proportional < 0 ? '0
                              : proportional > SUM'({WIDTH{1'b1}}) ? '1
                              : fine_t'(proportional);
  assign fine = proportional_clamped[WIDTH-1:FRACTION];
  assign integral = integrator[INTEGRAL_WIDTH-1:INTEGRAL_FRACTION];

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      integrator   <= integrator_t'(FINE_RESET) << INTEGRAL_FRACTION;
      proportional <= sum_t'(FINE_RESET) <<< FRACTION;
    end else if (restart) begin
      integrator   <= {preset, {INTEGRAL_FRACTION{1'b0}}};
      proportional <= sum_t'({preset, {FRACTION{1'b0}}});
    end else if (enable && good) begin
      integrator   <= integral_clamped;
      proportional <= SUM'(integrator[INTEGRAL_WIDTH-1:INTEGRAL_FRACTION-FRACTION])
                    + SUM'(proportional[FRACTION-1:0]) + SUM'(term);
    end

endmodule
