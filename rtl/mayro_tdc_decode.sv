`timescale 1ps/1fs

// Decodes each TDC word into the ring phase P = 14 C + S' and the increment
// D = P(k) - P(k-1) mod 1792, and captures the result on the falling edge of
// clk_ref. The count comes from bank A when S' is 3 to 9 and from bank B
// otherwise, with bank B's offset learned at S' = 3 and 10. The range check on
// D, and the rejection of the increment after a bad one, act after capture.
// The word inputs reach the falling-edge flops through this logic, so they
// need an input delay against the rising edge in the timing constraints.
module mayro_tdc_decode (
  input  logic               clk,
  input  logic               rst_n,
  input  logic [6:0]         ph,
  input  logic [6:0]         count_a,
  input  logic [6:0]         count_b,
  input  logic               sgn,
  input  logic [10:0]        slow_count,
  input  logic [10:0]        fast_gain,
  output logic [3:0]         state,
  output logic [6:0]         count,
  output logic               phase_valid,
  output logic [10:0]        increment,
  output logic               increment_valid,
  output logic signed [12:0] excess,
  output logic               negative,
  output logic               good,
  output logic               offset_learned
);

  function automatic logic [6:0] carry_of(input logic [6:0] x, input logic [6:0] y, input logic [6:0] z);
    return ((x & y) | (x & z) | (y & z)) << 1;
  endfunction

  logic [3:0]  state_now;
  logic        state_valid_now;
  logic        early_now;
  logic [6:0]  early_word;
  logic        bank_a_now;
  logic        learn_now;
  logic [6:0]  offset_now;
  logic [6:0]  count_now;
  logic        phase_valid_now;

  logic [6:0]  offset;
  logic [6:0]  count_previous;
  logic [3:0]  state_previous;
  logic        previous_valid;
  logic        reject_next;
  logic        learn;
  logic [6:0]  offset_learnt;
  logic [6:0]  offset_next;
  logic [6:0]  count_bank_b;
  logic [6:0]  with_offset_next;
  logic [6:0]  with_offset_less_next;
  logic [12:0] slow_negated_next;

  logic [6:0]  previous_with_offset;
  logic [6:0]  previous_with_offset_less;
  logic [6:0]  minuend;
  logic [6:0]  subtrahend;
  logic [6:0]  count_step;
  logic        count_same;
  logic [4:0]  state_step;
  logic [7:0]  count_step_wrapped;
  logic [11:0] increment_sum, increment_carry, increment_now;
  logic [12:0] excess_sum_1, excess_carry_1, excess_sum_2, excess_carry_2, excess_now;
  logic [12:0] slow_negated;
  logic [12:0] step_high, step_low, state_extended;

  logic [13:0] high_limit;
  logic [13:0] headroom;
  logic        in_range;

  // ring state since bank A's edge
  always_comb begin
    state_valid_now = 1'b1;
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
        state_now       = 4'd0;
        state_valid_now = 1'b0;
      end
    endcase
  end

  // Bank A serves S' = 3 to 10. At S' = 10 bank B less the offset learned from
  // this very sample equals bank A. Both flags come straight from the phase
  // bits to shorten the path, and they only matter for a thermometer word.
  assign early_now       = ph[0];
  assign bank_a_now      = ph[0] ? ph[3] : ph[4];
  assign learn_now       = state_valid_now && (state_now == 4'd3 || state_now == 4'd10);

  // bank B less bank A, and bank B less the offset, each plus one before bank B's edge
  assign early_word = {6'd0, early_now};

  mayro_adder #(.WIDTH(7)) offset_adder (
    .a        (count_b ^ ~count_a ^ early_word),
    .b        (carry_of(count_b, ~count_a, early_word)),
    .carry_in (1'b1),
    .sum      (offset_now));

  mayro_adder #(.WIDTH(7)) bank_b_adder (
    .a        (count_b ^ ~offset ^ early_word),
    .b        (carry_of(count_b, ~offset, early_word)),
    .carry_in (1'b1),
    .sum      (count_bank_b));

  assign count_now       = bank_a_now ? count_a : count_bank_b;
  assign phase_valid_now = state_valid_now && (bank_a_now || offset_learned);

  // count step against the last sample, with its offset folded in ahead
  assign minuend    = bank_a_now ? count_a : count_b;
  assign subtrahend = bank_a_now ? count_previous
                    : early_now  ? previous_with_offset_less
                    : previous_with_offset;
  assign count_same = minuend == subtrahend;

  mayro_adder #(.WIDTH(7)) count_adder (
    .a        (minuend),
    .b        (~subtrahend),
    .carry_in (1'b1),
    .sum      (count_step)
  );

  // A zero count step with the state going back is a whole turn of the
  // counter, because D is taken modulo 1792 = 14 x 128.
  mayro_adder #(.WIDTH(5)) state_adder (
    .a        ({1'b0, state_now}),
    .b        (~{1'b0, state_previous}),
    .carry_in (1'b1),
    .sum      (state_step));

  assign count_step_wrapped = {count_same && state_step[4], count_step};

  // D = 16 dc - 2 dc + dS, and D - B alongside it
  assign step_high      = {1'b0, count_step_wrapped, 4'd0};
  assign step_low       = ~{4'd0, count_step_wrapped, 1'b0};
  assign state_extended = {{8{state_step[4]}}, state_step};

  assign increment_sum   = step_high[11:0] ^ step_low[11:0] ^ state_extended[11:0];
  assign increment_carry = ((step_high[11:0] & step_low[11:0]) | (step_high[11:0] & state_extended[11:0])
                           | (step_low[11:0] & state_extended[11:0])) << 1;

  mayro_adder #(.WIDTH(12)) increment_adder (
    .a        (increment_sum),
    .b        (increment_carry),
    .carry_in (1'b1),
    .sum      (increment_now)
  );

  assign excess_sum_1   = step_high ^ step_low ^ state_extended;
  assign excess_carry_1 = ((step_high & step_low) | (step_high & state_extended) | (step_low & state_extended)) << 1;
  assign excess_sum_2   = excess_sum_1 ^ excess_carry_1 ^ slow_negated;
  assign excess_carry_2 = ((excess_sum_1 & excess_carry_1) | (excess_sum_1 & slow_negated)
                          | (excess_carry_1 & slow_negated)) << 1;

  mayro_adder #(.WIDTH(13)) excess_adder (
    .a        (excess_sum_2),
    .b        (excess_carry_2),
    .carry_in (1'b1),
    .sum      (excess_now)
  );

  // capture
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      state           <= 4'd0;
      count           <= 7'd0;
      phase_valid     <= 1'b0;
      increment       <= 11'd0;
      increment_valid <= 1'b0;
      excess          <= 13'sd0;
      negative        <= 1'b0;
      learn           <= 1'b0;
      offset_learnt   <= 7'd0;
    end else begin
      state           <= state_now;
      count           <= count_now;
      phase_valid     <= phase_valid_now;
      increment       <= increment_now[10:0];
      increment_valid <= phase_valid_now && previous_valid;
      excess          <= excess_now;
      negative        <= sgn;
      learn           <= learn_now;
      offset_learnt   <= offset_now;
    end

  // range check, B - 2 <= D <= B + G_full + 2
  mayro_adder #(.WIDTH(14)) limit_adder (
    .a        ({3'd0, fast_gain}),
    .b        (14'd2),
    .carry_in (1'b0),
    .sum      (high_limit));

  mayro_adder #(.WIDTH(14)) headroom_adder (
    .a        (high_limit),
    .b        (~{excess[12], excess}),
    .carry_in (1'b1),
    .sum      (headroom)
  );

  assign in_range = (!excess[12] || &excess[12:1]) && !headroom[13];
  assign good     = increment_valid && in_range && !reject_next;

  // state for the next sample, with the count plus offset formed ahead
  assign offset_next = learn ? offset_learnt : offset;

  mayro_adder #(.WIDTH(7)) previous_adder (
    .a        (count),
    .b        (offset_next),
    .carry_in (1'b0),
    .sum      (with_offset_next));

  mayro_adder #(.WIDTH(7)) previous_less_adder (
    .a        (count ^ offset_next ^ 7'h7F),
    .b        (carry_of(count, offset_next, 7'h7F)),
    .carry_in (1'b0),
    .sum      (with_offset_less_next));

  // -B is registered to keep it off the path into the falling-edge capture
  mayro_adder #(.WIDTH(13)) slow_adder (
    .a        (~{2'd0, slow_count}),
    .b        (13'd0),
    .carry_in (1'b1),
    .sum      (slow_negated_next));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      offset                    <= 7'd0;
      offset_learned            <= 1'b0;
      count_previous            <= 7'd0;
      previous_with_offset      <= 7'd0;
      previous_with_offset_less <= 7'h7F;
      state_previous            <= 4'd0;
      previous_valid            <= 1'b0;
      reject_next               <= 1'b0;
      slow_negated              <= 13'd0;
    end else begin
      if (learn) begin
        offset         <= offset_learnt;
        offset_learned <= 1'b1;
      end
      count_previous            <= count;
      previous_with_offset      <= with_offset_next;
      previous_with_offset_less <= with_offset_less_next;
      state_previous            <= state;
      previous_valid            <= phase_valid;
      reject_next               <= increment_valid && !in_range && !reject_next;
      slow_negated              <= slow_negated_next;
    end

endmodule
