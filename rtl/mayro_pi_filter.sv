`timescale 1ps/1fs

// Proportional-integral filter from the error to the fine code,
// fine(k) = I(k-1) + kp e(k) and I(k) = clamp(I(k-1) + ki e(k)). Each gain is
// mantissa x 2^(shift - 10) codes per LSB. The sums carry 10 fraction bits,
// which hold every product exactly for shifts of 4 and up and round each one
// down for smaller shifts. The integrator is closed on the falling edge that
// captures the next error, a whole cycle after its own error, so the half cycle
// before the rising edge only holds part of one shift, two carry-save levels
// and one adder.
module mayro_pi_filter #(
  parameter int FINE_RESET = 512
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               enable,
  input  logic               load,
  input  logic               restart,
  input  logic               good,
  input  logic [9:0]         preset,
  input  logic [24:0]        error_coarse,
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

  logic [19:0]       integrator;
  logic [20:0]       rounded;
  logic [WINDOW+3:0] kp_coarse;
  logic [WINDOW+3:0] ki_shifted;
  logic [WINDOW-1:0] ki_error;
  word_t             ki_row [4];
  logic              ki_over;

  logic              good_late;
  logic [3:0]        ki_mantissa_late;
  logic [3:0]        ki_shift_late;

  logic [9:0]        fine_next;

  word_t             integral_1 [4];
  word_t             integral_2 [2];
  word_t             integral_total;
  logic [19:0]       integrator_next;

  // The kp shift by whole nibbles is taken in the decode, before the falling
  // edge, where there is time for it.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n)
      kp_coarse <= '0;
    else
      kp_coarse <= error_coarse;

  mayro_fine_sum fine_sum (
    .coarse    (kp_coarse),
    .error     (error),
    .mantissa  (kp_mantissa),
    .shift     (kp_shift),
    .rounded   (rounded),
    .load      (load),
    .preset    (preset),
    .update    (enable && good),
    .fine      (fine),
    .fine_next (fine_next));

  // ki rows, e 2^(shift - 4) in units of 2^-10 codes
  assign ki_shifted = (WINDOW + 4)'(error) << ki_shift_late;
  assign ki_error   = ki_shifted[WINDOW+3:4];

  for (genvar j = 0; j < 4; j++) begin : gen_ki_row
    assign ki_row[j] = ki_mantissa_late[j] ? word_t'(signed'(ki_error)) << j : '0;
  end

  assign ki_over = |ki_mantissa_late && overflow(error, ki_shift_late);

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
  // captured, from its own copy of the ki code. A bad read leaves fine and the
  // integrator where they are. After a load the integrator restarts from the
  // preset on the edge after.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      ki_mantissa_late <= '0;
      ki_shift_late    <= '0;
    end else begin
      ki_mantissa_late <= ki_mantissa;
      ki_shift_late    <= ki_shift;
    end

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      integrator <= 20'(FINE_RESET) << FRACTION;
      rounded    <= (21'(FINE_RESET) << FRACTION) + (21'(1) << (FRACTION - 1));
    end else if (restart) begin
      integrator <= {preset, {FRACTION{1'b0}}};
      rounded    <= {1'b0, preset, 1'b1, {(FRACTION - 1){1'b0}}};
    end else if (enable && good_late) begin
      integrator <= integrator_next;
      rounded    <= 21'(integrator_next) + (21'(1) << (FRACTION - 1));
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      fine      <= 10'(FINE_RESET);
      good_late <= 1'b0;
    end else begin
      good_late <= good;
      fine      <= fine_next;
    end

endmodule
