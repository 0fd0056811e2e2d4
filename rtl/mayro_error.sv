`timescale 1ps/1fs

// Error of one TDC word against the set-point, e = sgn (16 (D - B)) - set-point
// in 1/16 LSB, from the word and the terms that the decode prepares from the
// last sample. It is a block of its own so that synthesis times it from the
// word alone. The filter's first kp shift, by whole nibbles, is taken here too.
module mayro_error (
  input  logic [6:0]         ph,
  input  logic [6:0]         count_a,
  input  logic [6:0]         count_b,
  input  logic               sgn,
  input  logic [6:0]         count,
  input  logic [6:0]         previous_b,
  input  logic [6:0]         previous_b_early,
  input  logic [3:0]         state,
  input  logic [13:0]        constant_a,
  input  logic [13:0]        constant_a_late,
  input  logic [13:0]        constant_b_early,
  input  logic [13:0]        constant_b_late,
  input  logic [16:0]        negated_setpoint,
  input  logic [1:0]         nibble_shift,
  output logic signed [16:0] error,
  output logic [24:0]        error_coarse
);

  typedef logic [13:0] step_t;
  typedef logic [16:0] error_t;

  function automatic step_t csa_sum(input step_t x, input step_t y, input step_t z);
    return x ^ y ^ z;
  endfunction

  function automatic step_t csa_carry(input step_t x, input step_t y, input step_t z);
    return ((x & y) | (x & z) | (y & z)) << 1;
  endfunction

  logic [6:0]  thermometer_word;
  logic [6:0]  edge_onehot;
  logic [2:0]  edge_position;
  logic        bank_a;
  logic [6:0]  minuend;
  step_t       constant;
  logic [6:0]  below_select;
  logic        below_picked;
  logic        state_below;
  logic [7:0]  margin_a, margin_b_early, margin_b_late;
  logic        wrap_a, wrap_b_early, wrap_b_late;
  logic        wrap;
  step_t       sum_1, carry_1;
  error_t      scaled_sum, scaled_carry, sum_2, carry_2, wrap_row;
  error_t      error_sum, error_carry;

  // Edge of the run of ones in the word, complemented when p0 is low. S' is
  // this edge when p0 is high and the edge + 7 when it is low.
  assign thermometer_word = ph[0] ? ph : ~ph;

  for (genvar j = 0; j < 7; j++) begin : gen_edge
    if (j < 6) begin : gen_inside
      assign edge_onehot[j] = thermometer_word[j] && !thermometer_word[j+1];
    end else begin : gen_top
      assign edge_onehot[j] = thermometer_word[j];
    end
  end

  assign edge_position = {edge_onehot[4] | edge_onehot[5] | edge_onehot[6],
                          edge_onehot[2] | edge_onehot[3] | edge_onehot[6],
                          edge_onehot[1] | edge_onehot[3] | edge_onehot[5]};

  // bank choice, straight from the phase bits
  assign bank_a   = ph[0] ? ph[3] : ph[4];
  assign minuend  = bank_a ? count_a : count_b;
  assign constant = ph[0] ? (ph[3] ? constant_a : constant_b_early)
                          : (ph[4] ? constant_a_late : constant_b_late);

  // D is taken modulo 1792 = 14 x 128, so a phase below the last one is a
  // whole turn of the counter ahead. The count comparisons run for every bank
  // choice at once. For a thermometer word, S' is below the last state when
  // one phase bit, picked by that state, is set or clear.
  assign below_select = state <= 4'd6 ? 7'(1) << state : state == 4'd7 ? 7'd0 : 7'(1) << (state - 4'd7);
  assign below_picked = |(ph & below_select);
  assign state_below  = state >= 4'd8 ? ph[0] || below_picked : ph[0] && !below_picked;

  mayro_adder #(.WIDTH(8)) compare_a (
    .a ({1'b0, count_a}), .b ({1'b1, ~count}), .carry_in (1'b1), .sum (margin_a));
  mayro_adder #(.WIDTH(8)) compare_b_early (
    .a ({1'b0, count_b}), .b ({1'b1, ~previous_b_early}), .carry_in (1'b1), .sum (margin_b_early));
  mayro_adder #(.WIDTH(8)) compare_b_late (
    .a ({1'b0, count_b}), .b ({1'b1, ~previous_b}), .carry_in (1'b1), .sum (margin_b_late));

  assign wrap_a       = margin_a[7] || (count_a == count && state_below);
  assign wrap_b_early = margin_b_early[7] || (count_b == previous_b_early && state_below);
  assign wrap_b_late  = margin_b_late[7] || (count_b == previous_b && state_below);
  assign wrap         = ph[0] ? (ph[3] ? wrap_a : wrap_b_early) : (ph[4] ? wrap_a : wrap_b_late);

  // D - B less the wrap in carry-save form, with 16 M + edge as one row
  assign sum_1   = csa_sum(step_t'({minuend, 1'b0, edge_position}), ~step_t'({minuend, 1'b0}), constant);
  assign carry_1 = csa_carry(step_t'({minuend, 1'b0, edge_position}), ~step_t'({minuend, 1'b0}), constant);

  // For a negative sign both rows are complemented, and the two ones that this
  // owes go in the free low bit of the carry row and in the carry input. The
  // wrap comes last, as +-16 x 1792.
  assign scaled_sum   = error_t'({sum_1, 4'd0}) ^ {17{sgn}};
  assign scaled_carry = error_t'({carry_1, 4'd0}) ^ {17{sgn}};
  assign sum_2        = scaled_sum ^ scaled_carry ^ negated_setpoint;
  assign carry_2      = {(scaled_sum[15:0] & scaled_carry[15:0])
                         | (scaled_sum[15:0] & negated_setpoint[15:0])
                         | (scaled_carry[15:0] & negated_setpoint[15:0]), sgn};
  assign wrap_row     = !wrap ? '0 : sgn ? -error_t'(28672) : error_t'(28672);
  assign error_sum    = sum_2 ^ carry_2 ^ wrap_row;
  assign error_carry  = {(sum_2[15:0] & carry_2[15:0]) | (sum_2[15:0] & wrap_row[15:0])
                         | (carry_2[15:0] & wrap_row[15:0]), 1'b0};

  mayro_adder #(.WIDTH(17)) error_adder (
    .a        (error_sum),
    .b        (error_carry),
    .carry_in (sgn),
    .sum      (error));

  assign error_coarse = 25'(error) << {nibble_shift, 2'b00};

endmodule
