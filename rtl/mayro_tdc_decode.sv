`timescale 1ps/1fs

// Decode of the TDC word into the phase increment D and the error against the
// set-point. The word is captured on the falling edge after its sample, and
// the decode, the range check and the error settle in the whole cycle that
// follows, into the registers on the next falling edge. A read is good when
// its word is a thermometer code with a valid predecessor, D lies within
// B - 2 to B + G_full + 2 (in track, within B + set-point plus or minus 8),
// the read before it did not fail that range, and its cycle was not a forced
// slow one.
module mayro_tdc_decode
  import mayro_pkg::*;
(
  input  logic               clk,
  input  logic               rst_n,
  input  logic [6:0]         ph,
  input  logic [6:0]         count_a,
  input  logic [6:0]         count_b,
  input  logic               sgn,
  input  logic [10:0]        slow_count,
  input  logic [10:0]        fast_gain,
  input  logic signed [15:0] setpoint,
  input  logic               narrow,
  input  logic               forced,
  output logic [10:0]        increment,
  output logic               increment_valid,
  output logic               good,
  output logic               forced_read,
  output logic               offset_learned,
  output logic signed [16:0] error
);

  // Phases sampled at state S' (S = S' + 1): p0 to p(S-1) high up to S = 7,
  // then p(S-7) to p6 high, and none at S = 14.
  function automatic logic [6:0] phase_word(input int state);
    if (state + 1 <= 7)
      return 7'((1 << (state + 1)) - 1);
    return 7'h7F & ~7'((1 << (state - 6)) - 1);
  endfunction

  logic [6:0]  word_ph;
  logic [6:0]  word_count_a;
  logic [6:0]  word_count_b;
  logic        word_sgn;
  logic        word_forced;

  logic        thermometer;
  logic [3:0]  state;
  logic        early;
  logic        bank_a;
  logic        learn;
  logic [6:0]  count;
  logic        valid;

  logic [3:0]  state_previous;
  logic [6:0]  count_previous;
  logic        phase_valid;
  logic [6:0]  offset;
  logic        reject;

  logic [6:0]  count_step;
  logic signed [4:0] state_step;
  logic        wrap;
  logic [7:0]  turns;
  logic [11:0] increment_now;
  logic        increment_valid_now;
  logic signed [15:0] difference;
  logic        wide;
  logic        in_range;
  logic signed [16:0] narrow_low;
  logic signed [16:0] narrow_high;
  logic signed [15:0] lag;

  // capture
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      word_ph      <= '0;
      word_count_a <= '0;
      word_count_b <= '0;
      word_sgn     <= 1'b0;
      word_forced  <= 1'b0;
    end else begin
      word_ph      <= ph;
      word_count_a <= count_a;
      word_count_b <= count_b;
      word_sgn     <= sgn;
      word_forced  <= forced;
    end

  // ring state S' since bank A's edge
  always_comb begin
    thermometer = 1'b0;
    state       = '0;
    for (int s = 0; s < 14; s++)
      if (word_ph == phase_word(s)) begin
        thermometer = 1'b1;
        state       = 4'(s);
      end
  end

  // bank and offset
  assign early  = state <= 4'd6;
  assign bank_a = state >= 4'd4 && state <= 4'd10;
  assign learn  = thermometer && ((state >= 4'd2 && state <= 4'd5) || (state >= 4'd9 && state <= 4'd12));

  // Where the offset is learned, bank B less that fresh offset is bank A, so
  // bank A is read there too.
  assign count = bank_a || learn ? word_count_a : word_count_b - offset + 7'(early);
  assign valid = thermometer && (bank_a || learn || offset_learned);

  // D = (P - P_previous) mod 1792 with P = 14 C + S'. The difference can only
  // fall below zero with the same count and a lower state, which is a whole
  // turn of the counter (128 counts).
  assign count_step = count - count_previous;
  assign state_step = 5'(state) - 5'(state_previous);
  assign wrap       = count_step == 7'd0 && state < state_previous;
  assign turns      = {wrap, count_step};

  assign increment_now       = {turns, 4'd0} - {3'd0, turns, 1'b0} + 12'(state_step);
  assign increment_valid_now = valid && phase_valid;

  // range check and error, e = 16 sgn (D - B) - set-point
  // B is held in sixteenths of a state, because a whole-state B would move the lock point by
  // up to half an LSB.
  assign difference = $signed({1'b0, increment_now[10:0], 4'd0}) - $signed({5'd0, slow_count});
  assign wide       = difference >= -16'sd32 && 17'(difference) <= $signed({2'b00, fast_gain, 4'd0}) + 17'sd32;
  // The narrow bounds come from registers alone, so they are ready long before D.
  assign narrow_low  = 17'(setpoint) - 17'(NARROW_RANGE);
  assign narrow_high = 17'(setpoint) + 17'(NARROW_RANGE);
  assign in_range   = wide && (!narrow || (17'(difference) >= narrow_low && 17'(difference) <= narrow_high));
  assign lag        = word_sgn ? -difference : difference;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      state_previous  <= '0;
      count_previous  <= '0;
      phase_valid     <= 1'b0;
      offset          <= '0;
      offset_learned  <= 1'b0;
      increment       <= '0;
      increment_valid <= 1'b0;
      good            <= 1'b0;
      forced_read     <= 1'b0;
      reject          <= 1'b0;
      error           <= '0;
    end else begin
      state_previous  <= state;
      count_previous  <= count;
      phase_valid     <= valid;
      if (learn) begin
        offset         <= word_count_b - word_count_a + 7'(early);
        offset_learned <= 1'b1;
      end
      if (increment_valid_now)
        increment <= increment_now[10:0];
      increment_valid <= increment_valid_now;
      good            <= increment_valid_now && in_range && !reject && !word_forced;
      forced_read     <= word_forced;

      // The read after one out of range shares its bad phase, so it is
      // rejected too, but it does not reject the read after itself.
      reject <= increment_valid_now && !in_range && !reject;

      // the error of the last good read is held through bad ones
      if (increment_valid_now && in_range && !reject && !word_forced)
        error <= 17'(lag) - 17'(setpoint);
    end

endmodule
