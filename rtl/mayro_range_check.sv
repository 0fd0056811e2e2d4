`timescale 1ps/1fs

// Range check of the captured error against the bounds for either sign, kept
// apart in synthesis so that it is timed from the captured error alone. Both
// pairs are compared at once, and the sign only picks the result.
module mayro_range_check (
  input  logic signed [16:0] error,
  input  logic               negative,
  input  logic signed [18:0] positive_low,
  input  logic signed [18:0] positive_high,
  input  logic signed [18:0] negative_low,
  input  logic signed [18:0] negative_high,
  output logic               in_range
);

  logic [18:0] positive_low_margin, positive_high_margin;
  logic [18:0] negative_low_margin, negative_high_margin;

  mayro_adder #(.WIDTH(19)) positive_low_compare (
    .a (19'(error)), .b (~positive_low), .carry_in (1'b1), .sum (positive_low_margin));
  mayro_adder #(.WIDTH(19)) positive_high_compare (
    .a (positive_high), .b (~19'(error)), .carry_in (1'b1), .sum (positive_high_margin));
  mayro_adder #(.WIDTH(19)) negative_low_compare (
    .a (19'(error)), .b (~negative_low), .carry_in (1'b1), .sum (negative_low_margin));
  mayro_adder #(.WIDTH(19)) negative_high_compare (
    .a (negative_high), .b (~19'(error)), .carry_in (1'b1), .sum (negative_high_margin));

  assign in_range = negative ? !negative_low_margin[18] && !negative_high_margin[18]
                             : !positive_low_margin[18] && !positive_high_margin[18];

endmodule
