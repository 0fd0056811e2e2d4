`timescale 1ps/1fs

// Proportional-integral filter from the error to the fine code,
// fine(k) = I(k-1) + kp e(k) and I(k) = clamp(I(k-1) + ki e(k)), each clamped
// to the fine range. A gain is mantissa x 2^(shift - 10) codes per LSB and the
// error comes in 1/16 LSB, so a gain term is mantissa x e x 2^shift in units
// of 2^-14 codes, and the integrator carries 14 fraction bits to hold every
// term exactly.
//
// The fraction of the proportional sum is not dropped: a first-order
// error-feedback dither adds it into the next good cycle's proportional sum,
// as one more operand of the same adder, so the mean fine code follows the
// filter between whole codes. The proportional sum is registered before it
// is clamped, and the clamp runs in the half cycle to the output register on
// the rising edge, because the adder and the clamp together did not fit one
// cycle at the slow corner. Its fraction is then the residue, clamped or not.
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
  input  logic [3:0]         kp_mantissa,
  input  logic [3:0]         kp_shift,
  input  logic [3:0]         ki_mantissa,
  input  logic [3:0]         ki_shift,
  output logic [9:0]         fine,
  output logic [9:0]         integral
);

  localparam int FRACTION = 14;
  localparam int WIDTH = FRACTION + 10;
  localparam int SUM = WIDTH + 6;

  typedef logic [WIDTH-1:0] integrator_t;
  typedef logic signed [SUM-1:0] sum_t;

  // The integrator and a carry plus one gain term. We shift e into a window
  // of +-1024 codes first and add the mantissa's copies of it to the
  // integrator in one sum.
  function automatic sum_t total(input integrator_t integrator,
                                 input logic [FRACTION-1:0] carry,
                                 input logic signed [16:0] value,
                                 input logic [3:0] mantissa,
                                 input logic [3:0] shift);
    logic signed [WIDTH:0] window;
    window = (WIDTH + 1)'(value) <<< shift;
    return SUM'(integrator) + SUM'(carry)
         + (mantissa[0] ? SUM'(window) : '0) + (mantissa[1] ? SUM'(window) <<< 1 : '0)
         + (mantissa[2] ? SUM'(window) <<< 2 : '0) + (mantissa[3] ? SUM'(window) <<< 3 : '0);
  endfunction

  // Where e 2^shift alone reaches past the window, the term takes the sum out
  // of range whatever the integrator holds, so the sign of e sets the clamp:
  // 2'b10 below the range, 2'b01 above it, 2'b00 within the window.
  function automatic logic [1:0] reach(input logic signed [16:0] value,
                                       input logic [3:0] mantissa,
                                       input logic [3:0] shift);
    logic [16:0] outside;
    outside = ~17'd0 << (WIDTH - int'(shift));
    if (|mantissa && |((value ^ {17{value[16]}}) & outside))
      return value[16] ? 2'b10 : 2'b01;
    return 2'b00;
  endfunction

  // A sum clamped to the fine range
  function automatic integrator_t clamp(input sum_t sum, input logic [1:0] beyond);
    if (beyond[1] || (!beyond[0] && sum < 0))
      return '0;
    if (beyond[0] || sum > SUM'({WIDTH{1'b1}}))
      return '1;
    return integrator_t'(sum);
  endfunction

  integrator_t integrator;
  sum_t proportional;
  logic [1:0] proportional_reach;
  integrator_t integral_sum;
  integrator_t proportional_clamped;

  assign integral_sum = clamp(total(integrator, '0, error, ki_mantissa, ki_shift),
                              reach(error, ki_mantissa, ki_shift));
  assign proportional_clamped = clamp(proportional, proportional_reach);
  assign fine = proportional_clamped[WIDTH-1:FRACTION];
  assign integral = integrator[WIDTH-1:FRACTION];

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      integrator         <= integrator_t'(FINE_RESET) << FRACTION;
      proportional       <= sum_t'(FINE_RESET) <<< FRACTION;
      proportional_reach <= 2'b00;
    end else if (restart) begin
      integrator         <= {preset, {FRACTION{1'b0}}};
      proportional       <= sum_t'({preset, {FRACTION{1'b0}}});
      proportional_reach <= 2'b00;
    end else if (enable && good) begin
      integrator         <= integral_sum;
      proportional       <= total(integrator, proportional[FRACTION-1:0], error, kp_mantissa, kp_shift);
      proportional_reach <= reach(error, kp_mantissa, kp_shift);
    end

endmodule
