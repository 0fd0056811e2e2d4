`timescale 1ps/1fs

// Decodes each TDC word into the ring phase and the error against the
// set-point, and captures both on the falling edge. Everything that depends
// only on the last sample or on the registers is folded ahead into one
// constant for each bank choice, so the word itself only passes through the
// error datapath. The range check B - 2 <= D <= B + G_full + 2 works on the
// captured error in the second half, and a read that fails it, or follows one
// that did, is not good.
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
  input  logic [1:0]         nibble_shift,
  output logic [3:0]         state,
  output logic [6:0]         count,
  output logic               phase_valid,
  output logic [10:0]        increment,
  output logic               increment_valid,
  output logic               good,
  output logic               offset_learned,
  output logic [24:0]        error_coarse,
  output logic signed [16:0] error
);

  typedef logic [13:0] step_t;
  typedef logic [16:0] error_t;
  typedef logic signed [18:0] bound_t;

  // 1 - B - 14 P - S for a last count P, so that 16 M + ~(2 M) + S + this
  // is 14 (M - P) + S - S(k-1) - B
  function automatic step_t bank_constant(input logic [6:0] previous_count,
                                          input logic [3:0] previous_state,
                                          input step_t slow_term);
    return slow_term - (step_t'(previous_count) << 4) + (step_t'(previous_count) << 1)
           - step_t'(previous_state);
  endfunction

  logic [6:0]  thermometer_word;
  logic        thermometer;
  logic [6:0]  edge_onehot;
  logic [2:0]  edge_position;
  logic [3:0]  state_now;
  logic        early;
  logic        bank_a;
  logic        learn;
  logic [6:0]  learnt;
  logic [6:0]  offset;
  logic [6:0]  count_now;
  logic        phase_valid_now;
  logic        increment_valid_now;
  logic        negative;
  logic        reject;
  step_t       slow_term;
  error_t      negated_setpoint;
  error_t      error_now;

  logic [6:0]  previous_b;
  logic [6:0]  previous_b_early;
  step_t       constant_a;
  step_t       constant_a_late;
  step_t       constant_b_early;
  step_t       constant_b_late;

  logic [13:0] difference;
  bound_t      scaled_gain;
  bound_t      positive_low, positive_high, negative_low, negative_high;
  logic        in_range;

  // Ring state S' since bank A's edge. The word, complemented when p0 is low,
  // is a run of ones from bit 0, and the edge of that run gives S' = edge when
  // p0 is high and S' = edge + 7 when it is low.
  assign thermometer_word = ph[0] ? ph : ~ph;
  assign thermometer      = !(|(thermometer_word[6:1] & ~thermometer_word[5:0]));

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
  assign state_now     = ph[0] ? 4'(edge_position) : 4'(edge_position) + 4'd7;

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

  // Last count as each bank sees it, and the constant for each bank and half
  // of the ring, all from the last capture. Bank B before its edge (S' = 0 to
  // 2) always has p0 high, and after it (S' = 11 to 13) p0 low.
  assign previous_b       = count + offset;
  assign previous_b_early = previous_b - 7'd1;
  assign constant_a       = bank_constant(count, state, slow_term);
  assign constant_a_late  = constant_a + step_t'(7);
  assign constant_b_early = bank_constant(previous_b_early, state, slow_term);
  assign constant_b_late  = bank_constant(previous_b, state, slow_term) + step_t'(7);

  mayro_error error_datapath (
    .ph               (ph),
    .count_a          (count_a),
    .count_b          (count_b),
    .sgn              (sgn),
    .count            (count),
    .previous_b       (previous_b),
    .previous_b_early (previous_b_early),
    .state            (state),
    .constant_a       (constant_a),
    .constant_a_late  (constant_a_late),
    .constant_b_early (constant_b_early),
    .constant_b_late  (constant_b_late),
    .negated_setpoint (negated_setpoint),
    .nibble_shift     (nibble_shift),
    .error            (error_now),
    .error_coarse     (error_coarse));

  // The terms from the registers are copied on the falling edge, so that they
  // reach the capture below through whole-cycle paths.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      slow_term        <= '0;
      negated_setpoint <= '0;
    end else begin
      slow_term        <= step_t'(1) - step_t'(slow_count);
      negated_setpoint <= -error_t'(setpoint);
    end

  // capture
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      state           <= 4'd0;
      count           <= 7'd0;
      phase_valid     <= 1'b0;
      increment_valid <= 1'b0;
      negative        <= 1'b0;
      offset          <= 7'd0;
      offset_learned  <= 1'b0;
      error           <= '0;
    end else begin
      state           <= state_now;
      count           <= count_now;
      phase_valid     <= phase_valid_now;
      increment_valid <= increment_valid_now;
      negative        <= sgn;
      if (learn) begin
        offset         <= learnt;
        offset_learned <= 1'b1;
      end
      error           <= error_now;
    end

  // D for the read-back, recovered from the captured error as
  // D = sgn ((e + set-point) / 16) + B, from the falling-edge copies
  assign difference = 14'((18'(error) - 18'(negated_setpoint)) >>> 4) ^ {14{negative}};
  assign increment  = 11'(difference - slow_term + 14'(1) + 14'(negative));

  // Range check on the captured error. With D - B from -2 to G_full + 2,
  // 16 (D - B) runs from -32 to 16 G_full + 32, and the sign and the
  // set-point move those ends.
  assign scaled_gain   = bound_t'(fast_gain) << 4;
  assign positive_low  = -bound_t'(32) - bound_t'(setpoint);
  assign positive_high = scaled_gain + bound_t'(32) - bound_t'(setpoint);
  assign negative_low  = -scaled_gain - bound_t'(32) - bound_t'(setpoint);
  assign negative_high = bound_t'(32) - bound_t'(setpoint);

  mayro_range_check range_check (
    .error         (error),
    .negative      (negative),
    .positive_low  (positive_low),
    .positive_high (positive_high),
    .negative_low  (negative_low),
    .negative_high (negative_high),
    .in_range      (in_range));

  assign good = increment_valid && in_range && !reject;

  // the read after a bad increment is also bad, because they share a phase
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      reject <= 1'b0;
    else
      reject <= increment_valid && !in_range && !reject;

endmodule
