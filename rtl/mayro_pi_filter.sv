`timescale 1ps/1fs

// Proportional-integral filter from the phase error to the fine code. Each gain
// is mantissa x 2^(shift - 10) codes per LSB, and the sums carry 14 fraction
// bits. We add the integral step of the new error straight into the output,
// fine = I(k-1) + (kp + ki) e(k), and close the integrator one cycle later, so
// only one multiply follows the falling edge: a radix-4 Booth product of the
// captured D - B with 16 (kp + ki), with the set-point part registered ahead.
module mayro_pi_filter #(
  parameter int FINE_RESET = 512
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               enable,
  input  logic               load,
  input  logic [9:0]         preset,
  input  logic               good,
  input  logic signed [12:0] excess,
  input  logic               negative,
  input  logic signed [15:0] setpoint,
  input  logic [3:0]         kp_mantissa,
  input  logic [3:0]         kp_shift,
  input  logic [3:0]         ki_mantissa,
  input  logic [3:0]         ki_shift,
  output logic [9:0]         fine,
  output logic signed [17:0] error,
  output logic signed [17:0] error_next
);

  localparam int FRACTION = 14;
  localparam int WIDTH = 40;
  localparam int DIGITS = 7;
  localparam logic [WIDTH-1:0] ROUND = WIDTH'(1) << (FRACTION - 1);
  localparam logic [23:0] INTEGRATOR_MAX = '1;

  typedef logic [WIDTH-1:0] word_t;

  function automatic word_t csa_sum(input word_t x, input word_t y, input word_t z);
    return x ^ y ^ z;
  endfunction

  function automatic word_t csa_carry(input word_t x, input word_t y, input word_t z);
    return ((x & y) | (x & z) | (y & z)) << 1;
  endfunction

  function automatic logic [9:0] clamp_fine(input word_t value);
    if (value[WIDTH-1])
      return 10'd0;
    else if (|value[WIDTH-2:FRACTION+10])
      return 10'd1023;
    else
      return value[FRACTION+9:FRACTION];
  endfunction

  logic [23:0] integrator;
  word_t       integrator_word;
  word_t       ki_sum, ki_carry, kp_sum, kp_carry;
  word_t       ki_setpoint_sum, ki_setpoint_carry, kp_setpoint_sum, kp_setpoint_carry;
  word_t       integrator_sum, integrator_carry, integrator_total;
  logic [23:0] integrator_next;

  word_t       held_1 [4];
  word_t       held_2 [4];
  word_t       held_3 [2];
  word_t       held_total;
  logic [9:0]  fine_held, fine_fresh, fine_next;

  word_t       setpoint_1 [4];
  word_t       setpoint_2 [2];
  word_t       setpoint_total;
  word_t       offset_term;
  logic [19:0] kp_weight, ki_weight, weight_now;
  logic [19:0] weight;
  word_t       multiplicand;

  logic [13:0] digits_source;
  logic [14:0] digits_padded;
  wire  [DIGITS-1:0] minus;
  word_t       partial [DIGITS];
  word_t       correction;
  word_t       base_1 [2];
  word_t       base_2 [2];
  word_t       level_1 [7];
  word_t       level_2 [5];
  word_t       level_3 [4];
  word_t       level_4 [3];
  word_t       level_5 [2];
  word_t       fresh_total;

  logic [13:0] error_lsb;
  logic [17:0] fresh_error;

  assign integrator_word = WIDTH'(integrator);

  // gain terms of the last error
  mayro_scale #(.IN_WIDTH(18), .OUT_WIDTH(WIDTH)) ki_error_scale (
    .value (error), .mantissa (ki_mantissa), .shift (ki_shift), .sum (ki_sum), .carry (ki_carry));
  mayro_scale #(.IN_WIDTH(18), .OUT_WIDTH(WIDTH)) kp_error_scale (
    .value (error), .mantissa (kp_mantissa), .shift (kp_shift), .sum (kp_sum), .carry (kp_carry));

  // integrator, clamped to the fine range
  assign integrator_sum   = csa_sum(integrator_word, ki_sum, ki_carry);
  assign integrator_carry = csa_carry(integrator_word, ki_sum, ki_carry);

  mayro_adder #(.WIDTH(WIDTH)) integrator_adder (
    .a (integrator_sum), .b (integrator_carry), .carry_in (1'b0), .sum (integrator_total));

  assign integrator_next = integrator_total[WIDTH-1]     ? 24'd0
                         : |integrator_total[WIDTH-2:24] ? INTEGRATOR_MAX
                         : integrator_total[23:0];

  // Output when the new error is rejected and the last one is held. It takes
  // the integrator before its clamp, which differs only for one cycle at an end.
  assign held_1[0] = csa_sum(integrator_word, ki_sum, ki_carry);
  assign held_1[1] = csa_carry(integrator_word, ki_sum, ki_carry);
  assign held_1[2] = csa_sum(ki_sum, ki_carry, kp_sum);
  assign held_1[3] = csa_carry(ki_sum, ki_carry, kp_sum);
  assign held_2[0] = csa_sum(held_1[0], held_1[1], held_1[2]);
  assign held_2[1] = csa_carry(held_1[0], held_1[1], held_1[2]);
  assign held_2[2] = csa_sum(held_1[3], kp_carry, ROUND);
  assign held_2[3] = csa_carry(held_1[3], kp_carry, ROUND);
  assign held_3[0] = csa_sum(held_2[0], held_2[1], held_2[2]);
  assign held_3[1] = csa_carry(held_2[0], held_2[1], held_2[2]);

  mayro_adder #(.WIDTH(WIDTH)) held_adder (
    .a        (csa_sum(held_3[0], held_3[1], held_2[3])),
    .b        (csa_carry(held_3[0], held_3[1], held_2[3])),
    .carry_in (1'b0),
    .sum      (held_total));

  assign fine_held = clamp_fine(held_total);

  // set-point part and weight, registered because they follow the registers only
  mayro_scale #(.IN_WIDTH(16), .OUT_WIDTH(WIDTH)) ki_setpoint_scale (
    .value (setpoint), .mantissa (ki_mantissa), .shift (ki_shift),
    .sum (ki_setpoint_sum), .carry (ki_setpoint_carry));
  mayro_scale #(.IN_WIDTH(16), .OUT_WIDTH(WIDTH)) kp_setpoint_scale (
    .value (setpoint), .mantissa (kp_mantissa), .shift (kp_shift),
    .sum (kp_setpoint_sum), .carry (kp_setpoint_carry));

  // ROUND - set-point part, as the complements of its four rows plus four
  assign setpoint_1[0] = csa_sum(~kp_setpoint_sum, ~kp_setpoint_carry, ~ki_setpoint_sum);
  assign setpoint_1[1] = csa_carry(~kp_setpoint_sum, ~kp_setpoint_carry, ~ki_setpoint_sum);
  assign setpoint_1[2] = csa_sum(setpoint_1[0], setpoint_1[1], ~ki_setpoint_carry);
  assign setpoint_1[3] = csa_carry(setpoint_1[0], setpoint_1[1], ~ki_setpoint_carry);
  assign setpoint_2[0] = csa_sum(setpoint_1[2], setpoint_1[3], ROUND + word_t'(4));
  assign setpoint_2[1] = csa_carry(setpoint_1[2], setpoint_1[3], ROUND + word_t'(4));

  mayro_adder #(.WIDTH(WIDTH)) setpoint_adder (
    .a (setpoint_2[0]), .b (setpoint_2[1]), .carry_in (1'b0), .sum (setpoint_total));

  assign kp_weight = 20'(kp_mantissa) << kp_shift;
  assign ki_weight = 20'(ki_mantissa) << ki_shift;

  mayro_adder #(.WIDTH(20)) weight_adder (
    .a (kp_weight), .b (ki_weight), .carry_in (1'b0), .sum (weight_now));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      offset_term <= '0;
      weight      <= '0;
    end else begin
      offset_term <= setpoint_total;
      weight      <= weight_now;
    end

  // Booth digits of +-(D - B), the sign taken into each digit
  assign multiplicand  = word_t'(weight) << 4;
  assign digits_source = {excess[12], excess};
  assign digits_padded = {digits_source, 1'b0};

  for (genvar i = 0; i < DIGITS; i++) begin : gen_digit
    logic  high, middle, low, one, two;
    word_t magnitude;
    assign high       = digits_padded[2*i+2];
    assign middle     = digits_padded[2*i+1];
    assign low        = digits_padded[2*i];
    assign one        = middle ^ low;
    assign two        = (high && !middle && !low) || (!high && middle && low);
    assign minus[i]   = high ^ negative;
    assign magnitude  = one ? multiplicand : two ? multiplicand << 1 : '0;
    assign partial[i] = (minus[i] ? ~magnitude : magnitude) << (2 * i);
  end

  // A negative digit is the complement plus one at its own weight, and those
  // ones are gathered into one more row.
  always_comb begin
    correction = '0;
    for (int i = 0; i < DIGITS; i++)
      correction[2*i] = minus[i];
  end

  // integrator, its last step and the set-point part, reduced ahead
  assign base_1[0] = csa_sum(integrator_word, ki_sum, ki_carry);
  assign base_1[1] = csa_carry(integrator_word, ki_sum, ki_carry);
  assign base_2[0] = csa_sum(base_1[0], base_1[1], offset_term);
  assign base_2[1] = csa_carry(base_1[0], base_1[1], offset_term);

  // carry-save tree of the product and the base
  assign level_1[0] = csa_sum(partial[0], partial[1], partial[2]);
  assign level_1[1] = csa_carry(partial[0], partial[1], partial[2]);
  assign level_1[2] = csa_sum(partial[3], partial[4], partial[5]);
  assign level_1[3] = csa_carry(partial[3], partial[4], partial[5]);
  assign level_1[4] = csa_sum(partial[6], correction, base_2[0]);
  assign level_1[5] = csa_carry(partial[6], correction, base_2[0]);
  assign level_1[6] = base_2[1];
  assign level_2[0] = csa_sum(level_1[0], level_1[1], level_1[2]);
  assign level_2[1] = csa_carry(level_1[0], level_1[1], level_1[2]);
  assign level_2[2] = csa_sum(level_1[3], level_1[4], level_1[5]);
  assign level_2[3] = csa_carry(level_1[3], level_1[4], level_1[5]);
  assign level_2[4] = level_1[6];
  assign level_3[0] = csa_sum(level_2[0], level_2[1], level_2[2]);
  assign level_3[1] = csa_carry(level_2[0], level_2[1], level_2[2]);
  assign level_3[2] = level_2[3];
  assign level_3[3] = level_2[4];
  assign level_4[0] = csa_sum(level_3[0], level_3[1], level_3[2]);
  assign level_4[1] = csa_carry(level_3[0], level_3[1], level_3[2]);
  assign level_4[2] = level_3[3];
  assign level_5[0] = csa_sum(level_4[0], level_4[1], level_4[2]);
  assign level_5[1] = csa_carry(level_4[0], level_4[1], level_4[2]);

  mayro_adder #(.WIDTH(WIDTH)) fresh_adder (
    .a (level_5[0]), .b (level_5[1]), .carry_in (1'b0), .sum (fresh_total));

  assign fine_fresh = clamp_fine(fresh_total);
  assign fine_next  = good ? fine_fresh : fine_held;

  // new error in 1/16 LSB, 16 (+-(D - B)) - set-point
  mayro_adder #(.WIDTH(14)) sign_adder (
    .a (digits_source ^ {14{negative}}), .b (14'd0), .carry_in (negative), .sum (error_lsb));
  mayro_adder #(.WIDTH(18)) error_adder (
    .a ({error_lsb, 4'd0}), .b (~18'(setpoint)), .carry_in (1'b1), .sum (fresh_error));

  assign error_next = good ? fresh_error : error;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      integrator <= 24'(FINE_RESET) << FRACTION;
      fine       <= 10'(FINE_RESET);
      error      <= '0;
    end else if (load) begin
      integrator <= {preset, {FRACTION{1'b0}}};
      fine       <= preset;
      error      <= '0;
    end else begin
      error <= error_next;
      if (enable) begin
        integrator <= integrator_next;
        fine       <= fine_next;
      end
    end

endmodule
