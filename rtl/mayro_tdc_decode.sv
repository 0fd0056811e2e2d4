`timescale 1ps/1fs

// Decodes each TDC word, as it arrives after the rising edge, straight into the
// error e = sgn (16 (D - B)) - set-point in 1/16 LSB, and captures it with the
// ring phase on the falling edge. Everything that depends only on the last
// sample or on the registers is folded into one constant per bank choice, so
// the word passes through one bank mux, four carry-save levels and one adder.
// A read outside B - 2 <= D <= B + G_full + 2, and the read after it, keep the
// last error.
module mayro_tdc_decode (
  input  logic               clk,
  input  logic               rst_n,
  input  logic [6:0]         ph,
  input  logic [6:0]         count_a,
  input  logic [6:0]         count_b,
  input  logic               sgn,
  input  logic [10:0]        slow_count,
  input  logic [10:0]        fast_gain,
  input  logic signed [15:0] setpoint,
  input  logic               clear,
  output logic [3:0]         state,
  output logic [6:0]         count,
  output logic               phase_valid,
  output logic [10:0]        increment,
  output logic               increment_valid,
  output logic               good,
  output logic               offset_learned,
  output logic signed [16:0] error
);

  typedef logic [13:0] step_t;
  typedef logic [16:0] error_t;

  function automatic step_t csa_sum(input step_t x, input step_t y, input step_t z);
    return x ^ y ^ z;
  endfunction

  function automatic step_t csa_carry(input step_t x, input step_t y, input step_t z);
    return ((x & y) | (x & z) | (y & z)) << 1;
  endfunction

  // 1 - 14 P - S - B for a last count P, so that 16 M + ~(2 M) + S + this
  // is 14 (M - P) + S - S(k-1) - B
  function automatic step_t bank_constant(input logic [6:0] previous_count,
                                          input logic [3:0] previous_state,
                                          input logic [10:0] slow);
    return step_t'(1) - (step_t'(previous_count) << 4) + (step_t'(previous_count) << 1)
           - step_t'(previous_state) - step_t'(slow);
  endfunction

  logic [3:0]  state_now;
  logic        thermometer;
  logic        early;
  logic        bank_a;
  logic        learn;
  logic [6:0]  learnt;
  logic [6:0]  offset;
  logic [6:0]  count_now;
  logic        phase_valid_now;
  logic        increment_valid_now;
  logic        reject;

  logic [6:0]  previous_b;
  logic [6:0]  previous_b_early;
  step_t       constant_a;
  step_t       constant_b;
  step_t       constant_b_early;

  logic [6:0]  minuend;
  logic [6:0]  subtrahend;
  step_t       constant;
  logic        wrap;
  step_t       sum_1, carry_1, sum_2, carry_2, sum_3, carry_3;
  step_t       high_limit;
  step_t       low_margin;
  step_t       high_margin;
  logic        in_range;
  logic        good_now;
  logic [10:0] increment_now;

  error_t      negated_setpoint;
  error_t      scaled_sum, scaled_carry, error_sum, error_carry;
  error_t      error_now;

  // ring state since bank A's edge
  always_comb begin
    thermometer = 1'b1;
    case (ph)
      7'b0000001: state_now = 4'd0;
      7'b0000011: state_now = 4'd1;
      7'b0000111: state_now = 4'd2;
      7'b0001111: state_now = 4'd3;
      7'b0011111: state_now = 4'd4;
      7'b0111111: state_now = 4'd5;
      7'b1111111: state_now = 4'd6;
      7'b1111110: state_now = 4'd7;
      7'b1111100: state_now = 4'd8;
      7'b1111000: state_now = 4'd9;
      7'b1110000: state_now = 4'd10;
      7'b1100000: state_now = 4'd11;
      7'b1000000: state_now = 4'd12;
      7'b0000000: state_now = 4'd13;
      default: begin
        state_now   = 4'd0;
        thermometer = 1'b0;
      end
    endcase
  end

  // Bank A serves S' = 3 to 10. At S' = 10 bank B less the offset learned from
  // this very sample equals bank A, so taking A there changes nothing. Both
  // flags come straight from the phase bits to keep them off the state decode.
  assign early  = ph[0];
  assign bank_a = ph[0] ? ph[3] : ph[4];
  assign learn  = thermometer && (state_now == 4'd3 || state_now == 4'd10);
  assign learnt = count_b - count_a + 7'(early);

  assign count_now           = bank_a ? count_a : count_b - offset + 7'(early);
  assign phase_valid_now     = thermometer && (bank_a || offset_learned);
  assign increment_valid_now = phase_valid_now && phase_valid;

  // last count as each bank sees it, with its constant, from the last capture
  assign previous_b       = count + offset;
  assign previous_b_early = previous_b - 7'd1;
  assign constant_a       = bank_constant(count, state, slow_count);
  assign constant_b       = bank_constant(previous_b, state, slow_count);
  assign constant_b_early = bank_constant(previous_b_early, state, slow_count);

  // bank choice
  assign minuend    = bank_a ? count_a : count_b;
  assign subtrahend = bank_a ? count : early ? previous_b_early : previous_b;
  assign constant   = bank_a ? constant_a : early ? constant_b_early : constant_b;

  // D is taken modulo 1792 = 14 x 128, so a phase below the last one is a
  // whole turn of the counter ahead.
  assign wrap = {minuend, state_now} < {subtrahend, state};

  // D - B in carry-save form
  assign sum_1   = csa_sum(step_t'({minuend, 4'd0}), ~step_t'({minuend, 1'b0}), constant);
  assign carry_1 = csa_carry(step_t'({minuend, 4'd0}), ~step_t'({minuend, 1'b0}), constant);
  assign sum_2   = csa_sum(sum_1, carry_1, step_t'(state_now));
  assign carry_2 = csa_carry(sum_1, carry_1, step_t'(state_now));
  assign sum_3   = csa_sum(sum_2, carry_2, wrap ? step_t'(1792) : '0);
  assign carry_3 = csa_carry(sum_2, carry_2, wrap ? step_t'(1792) : '0);

  // range check B - 2 <= D <= B + G_full + 2
  assign high_limit = step_t'(fast_gain) + step_t'(4);

  mayro_adder #(.WIDTH(14)) low_adder (
    .a        (csa_sum(sum_3, carry_3, step_t'(2))),
    .b        (csa_carry(sum_3, carry_3, step_t'(2))),
    .carry_in (1'b0),
    .sum      (low_margin));

  mayro_adder #(.WIDTH(14)) high_adder (
    .a        (csa_sum(~sum_3, ~carry_3, high_limit)),
    .b        (csa_carry(~sum_3, ~carry_3, high_limit)),
    .carry_in (1'b0),
    .sum      (high_margin));

  assign in_range    = !low_margin[13] && !high_margin[13];
  assign good_now    = increment_valid_now && in_range && !reject;

  assign increment_now = 11'(sum_3 + carry_3 + step_t'(slow_count));

  // e = sgn (16 (D - B)) - set-point. For a negative sign both rows are
  // complemented, and the two ones that this owes go in the free low bit of the
  // carry row and in the carry input.
  assign negated_setpoint = -error_t'(setpoint);
  assign scaled_sum       = error_t'({sum_3, 4'd0}) ^ {17{sgn}};
  assign scaled_carry     = error_t'({carry_3, 4'd0}) ^ {17{sgn}};
  assign error_sum        = scaled_sum ^ scaled_carry ^ negated_setpoint;
  assign error_carry      = {(scaled_sum[15:0] & scaled_carry[15:0])
                             | (scaled_sum[15:0] & negated_setpoint[15:0])
                             | (scaled_carry[15:0] & negated_setpoint[15:0]), sgn};

  mayro_adder #(.WIDTH(17)) error_adder (
    .a        (error_sum),
    .b        (error_carry),
    .carry_in (sgn),
    .sum      (error_now));

  // capture
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      state           <= 4'd0;
      count           <= 7'd0;
      phase_valid     <= 1'b0;
      increment       <= 11'd0;
      increment_valid <= 1'b0;
      good            <= 1'b0;
      reject          <= 1'b0;
      offset          <= 7'd0;
      offset_learned  <= 1'b0;
      error           <= '0;
    end else begin
      state           <= state_now;
      count           <= count_now;
      phase_valid     <= phase_valid_now;
      increment       <= increment_now;
      increment_valid <= increment_valid_now;
      good            <= good_now;
      reject          <= increment_valid_now && !in_range && !reject;
      if (learn) begin
        offset         <= learnt;
        offset_learned <= 1'b1;
      end
      if (good_now)
        error <= error_now;
      else if (clear)
        error <= '0;
    end

endmodule
