`timescale 1ps/1fs

// Proportional-integral filter from the error to the fine code,
// fine(k) = I(k-1) + (kp + ki) e(k) and I(k) = clamp(I(k-1) + ki e(k)). Each
// gain is mantissa x 2^(shift - 10) codes per LSB. The sums carry 10 fraction
// bits, which hold every product exactly for shifts of 4 and up, and round
// each product down for smaller ones. The integrator is closed on the falling edge that captures the
// next error, a whole cycle after its own error, so the half cycle before the
// rising edge only holds the two shifts, four carry-save levels and one adder.
module mayro_pi_filter #(
  parameter int FINE_RESET = 512
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               enable,
  input  logic               load,
  input  logic               restart,
  input  logic [9:0]         preset,
  input  logic signed [16:0] error,
  input  logic [3:0]         kp_mantissa,
  input  logic [3:0]         kp_shift,
  input  logic [3:0]         ki_mantissa,
  input  logic [3:0]         ki_shift,
  output logic [9:0]         fine
);

  localparam int FRACTION = 10;
  localparam int WIDTH = 26;
  localparam int WINDOW = 21;
  localparam logic [19:0] INTEGRATOR_MAX = '1;

  typedef logic [WIDTH-1:0] word_t;

  function automatic word_t csa_sum(input word_t x, input word_t y, input word_t z);
    return x ^ y ^ z;
  endfunction

  function automatic word_t csa_carry(input word_t x, input word_t y, input word_t z);
    return ((x & y) | (x & z) | (y & z)) << 1;
  endfunction

  // The shifted error is kept to a signed 21-bit window (1024 codes). Past it,
  // one term alone takes the sum beyond either end of the fine range, because
  // both terms carry the sign of e, so the result is set by that sign.
  function automatic logic overflow(input logic [16:0] value, input logic [3:0] shift);
    logic [16:0] outside;
    outside = 17'h1FFFF << (WINDOW + 3 - int'(shift));
    return |((value ^ {17{value[16]}}) & outside);
  endfunction

  function automatic logic [9:0] clamp_fine(input word_t value);
    if (value[WIDTH-1])
      return 10'd0;
    else if (|value[WIDTH-2:FRACTION+10])
      return 10'd1023;
    else
      return value[FRACTION+9:FRACTION];
  endfunction

  logic [19:0]       integrator;
  logic [20:0]       rounded;
  logic [WINDOW+3:0] kp_shifted, ki_shifted;
  logic [WINDOW-1:0] kp_error, ki_error;
  word_t             kp_row [4];
  word_t             ki_row [4];
  logic              kp_over, ki_over, over;

  word_t             level_1 [6];
  word_t             level_2 [4];
  word_t             level_3 [3];
  word_t             fine_total;
  logic [9:0]        fine_next;

  word_t             integral_1 [4];
  word_t             integral_2 [2];
  word_t             integral_total;
  logic [19:0]       integrator_next;

  // gain rows
  // e in 1/16 LSB, so e 2^(shift - 4) in units of 2^-10 codes
  assign kp_shifted = (WINDOW + 4)'(error) << kp_shift;
  assign ki_shifted = (WINDOW + 4)'(error) << ki_shift;
  assign kp_error   = kp_shifted[WINDOW+3:4];
  assign ki_error   = ki_shifted[WINDOW+3:4];

  for (genvar j = 0; j < 4; j++) begin : gen_row
    assign kp_row[j] = kp_mantissa[j] ? word_t'(signed'(kp_error)) << j : '0;
    assign ki_row[j] = ki_mantissa[j] ? word_t'(signed'(ki_error)) << j : '0;
  end

  assign kp_over = |kp_mantissa && overflow(error, kp_shift);
  assign ki_over = |ki_mantissa && overflow(error, ki_shift);
  assign over    = kp_over || ki_over;

  // I(k-1) + 1/2 + (kp + ki) e(k)
  assign level_1[0] = csa_sum(kp_row[0], kp_row[1], kp_row[2]);
  assign level_1[1] = csa_carry(kp_row[0], kp_row[1], kp_row[2]);
  assign level_1[2] = csa_sum(kp_row[3], ki_row[0], ki_row[1]);
  assign level_1[3] = csa_carry(kp_row[3], ki_row[0], ki_row[1]);
  assign level_1[4] = csa_sum(ki_row[2], ki_row[3], word_t'(rounded));
  assign level_1[5] = csa_carry(ki_row[2], ki_row[3], word_t'(rounded));
  assign level_2[0] = csa_sum(level_1[0], level_1[1], level_1[2]);
  assign level_2[1] = csa_carry(level_1[0], level_1[1], level_1[2]);
  assign level_2[2] = csa_sum(level_1[3], level_1[4], level_1[5]);
  assign level_2[3] = csa_carry(level_1[3], level_1[4], level_1[5]);
  assign level_3[0] = csa_sum(level_2[0], level_2[1], level_2[2]);
  assign level_3[1] = csa_carry(level_2[0], level_2[1], level_2[2]);
  assign level_3[2] = level_2[3];

  mayro_adder #(.WIDTH(WIDTH)) fine_adder (
    .a        (csa_sum(level_3[0], level_3[1], level_3[2])),
    .b        (csa_carry(level_3[0], level_3[1], level_3[2])),
    .carry_in (1'b0),
    .sum      (fine_total));

  assign fine_next  = over ? (error[16] ? 10'd0 : 10'd1023) : clamp_fine(fine_total);

  // I(k-1) + ki e(k), clamped to the fine range
  assign integral_1[0] = csa_sum(word_t'(integrator), ki_row[0], ki_row[1]);
  assign integral_1[1] = csa_carry(word_t'(integrator), ki_row[0], ki_row[1]);
  assign integral_1[2] = ki_row[2];
  assign integral_1[3] = ki_row[3];
  assign integral_2[0] = csa_sum(integral_1[0], integral_1[1], integral_1[2]);
  assign integral_2[1] = csa_carry(integral_1[0], integral_1[1], integral_1[2]);

  assign integral_total = csa_sum(integral_2[0], integral_2[1], integral_1[3])
                        + csa_carry(integral_2[0], integral_2[1], integral_1[3]);

  assign integrator_next = ki_over                     ? (error[16] ? 20'd0 : INTEGRATOR_MAX)
                         : integral_total[WIDTH-1]     ? 20'd0
                         : |integral_total[WIDTH-2:20] ? INTEGRATOR_MAX
                         : integral_total[19:0];

  // The integrator takes its step on the falling edge, as the next error is
  // captured. After a load it restarts from the preset on the edge after.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      integrator <= 20'(FINE_RESET) << FRACTION;
      rounded    <= (21'(FINE_RESET) << FRACTION) + (21'(1) << (FRACTION - 1));
    end else if (restart) begin
      integrator <= {preset, {FRACTION{1'b0}}};
      rounded    <= {1'b0, preset, 1'b1, {(FRACTION - 1){1'b0}}};
    end else if (enable) begin
      integrator <= integrator_next;
      rounded    <= 21'(integrator_next) + (21'(1) << (FRACTION - 1));
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      fine <= 10'(FINE_RESET);
    else if (load)
      fine <= preset;
    else if (enable)
      fine <= fine_next;

endmodule
