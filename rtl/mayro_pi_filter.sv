`timescale 1ps/1fs

// Proportional-integral filter from the error to the fine code,
// fine(k) = I(k-1) + kp e(k) and I(k) = clamp(I(k-1) + ki e(k)). One gain code
// sets both terms, kp = mantissa x 2^(shift - 10) codes per LSB and
// ki = kp (5/8) 2^-6, so one product of the mantissa and the saturated, shifted
// error feeds both sums. The fraction of the proportional sum is fed back into
// the next one as a first-order dither, and the sum is clamped in the half
// cycle to the output register on the rising edge.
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
  localparam int INTEGRAL_FRACTION = FRACTION + 5;
  localparam int INTEGRAL_WIDTH = INTEGRAL_FRACTION + 10;
  localparam int LOW = 24;

  // The error comes in 1/16 LSB and the shifted error is taken in steps of 16,
  // so the product is kp e in 2^-10 codes. The integrator adds five of it at
  // 2^-19 codes, which keeps every integral step whole.

  typedef logic [WIDTH-1:0] fine_t;
  typedef logic signed [SUM-1:0] sum_t;
  typedef logic [INTEGRAL_WIDTH-1:0] integrator_t;

  logic               sign;
  logic               saturate;
  logic signed [28:0] shifted;
  logic signed [28:0] bound_shifted;
  logic signed [16:0] scaled;
  logic               beyond;
  logic signed [20:0] part [4];

  logic signed [LOW+1:0] low_total;
  logic [INTEGRAL_WIDTH-LOW-1:0] upper, upper_up, upper_down, upper_next;
  logic ones, zeros;
  logic underflow, overflow;

  integrator_t integrator;
  sum_t proportional;
  logic [1:0] proportional_reach;
  fine_t proportional_clamped;

  // The error saturates at 256 LSB, because first lock slews with errors of most
  // of a period and a limit of 128 LSB halved its pull-in at ss. The bound is
  // shifted beside the error, so the saturation is a last select and not in
  // series with the barrel shift.
  assign sign = error[16];
  assign saturate = |(error[16:12] ^ {5{sign}});
  assign shifted = 29'(signed'(error[12:0])) <<< shift;
  assign bound_shifted = 29'(signed'({sign, {12{!sign}}})) <<< shift;
  assign scaled = saturate ? bound_shifted[20:4] : shifted[20:4];

  // From shift 9 up a large error takes e 2^shift past 2^20, beyond what the
  // product holds. It is found from the error alone, off the product's path,
  // and then the proportional sum goes to the end that the error's sign gives
  // and the integrator holds.
  assign beyond = |mantissa && shift > 4'd8 && |((error ^ {17{sign}}) & (~17'd0 << (5'd20 - 5'(shift))));

  // shared product
  for (genvar i = 0; i < 4; i++) begin : partials
    assign part[i] = mantissa[i] ? 21'(scaled) <<< i : '0;
  end

  // Integral, ki e = 5 kp e at 2^-19 codes. The step is under 2^23 in
  // magnitude, so the integrator's top five bits only move by one either way,
  // chosen by the carry of the low sum, and so is the clamp.
  assign low_total = (LOW + 2)'(integrator[LOW-1:0])
                   + (LOW + 2)'(part[0]) + (LOW + 2)'(part[1]) + (LOW + 2)'(part[2]) + (LOW + 2)'(part[3])
                   + ((LOW + 2)'(part[0]) <<< 2) + ((LOW + 2)'(part[1]) <<< 2)
                   + ((LOW + 2)'(part[2]) <<< 2) + ((LOW + 2)'(part[3]) <<< 2);
  assign upper = integrator[INTEGRAL_WIDTH-1:LOW];

  // Up and down by one as bitwise logic, so that synthesis does not fold them
  // into an adder behind the carry.
  always_comb begin
    ones  = 1'b1;
    zeros = 1'b1;
    for (int i = 0; i < INTEGRAL_WIDTH - LOW; i++) begin
      upper_up[i]   = upper[i] ^ ones;
      upper_down[i] = upper[i] ^ zeros;
      ones  = ones && upper[i];
      zeros = zeros && !upper[i];
    end
  end

  assign upper_next = low_total[LOW+1] ? upper_down : low_total[LOW] ? upper_up : upper;
  assign underflow  = low_total[LOW+1] && upper == '0;
  assign overflow   = !low_total[LOW+1] && low_total[LOW] && upper == '1;

  // proportional, clamped on the way to the output register
  assign proportional_clamped = proportional_reach[1] || (!proportional_reach[0] && proportional < 0) ? '0
                              : proportional_reach[0] || proportional > SUM'({WIDTH{1'b1}}) ? '1
                              : fine_t'(proportional);
  assign fine = proportional_clamped[WIDTH-1:FRACTION];
  assign integral = integrator[INTEGRAL_WIDTH-1:INTEGRAL_FRACTION];

  // one step a good read, on the falling edge a whole cycle after the error
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      integrator         <= integrator_t'(FINE_RESET) << INTEGRAL_FRACTION;
      proportional       <= sum_t'(FINE_RESET) <<< FRACTION;
      proportional_reach <= 2'b00;
    end else if (restart) begin
      integrator         <= {preset, {INTEGRAL_FRACTION{1'b0}}};
      proportional       <= sum_t'({preset, {FRACTION{1'b0}}});
      proportional_reach <= 2'b00;
    end else if (enable && good) begin
      if (!beyond)
        integrator <= underflow ? '0 : overflow ? '1 : {upper_next, low_total[LOW-1:0]};
      proportional       <= SUM'(integrator[INTEGRAL_WIDTH-1:INTEGRAL_FRACTION-FRACTION])
                          + SUM'(proportional[FRACTION-1:0])
                          + (SUM'(part[0]) <<< 4) + (SUM'(part[1]) <<< 4)
                          + (SUM'(part[2]) <<< 4) + (SUM'(part[3]) <<< 4);
      proportional_reach <= beyond ? {sign, !sign} : 2'b00;
    end

endmodule
