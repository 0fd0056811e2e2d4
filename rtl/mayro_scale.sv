`timescale 1ps/1fs

// value x mantissa x 2^shift in carry-save form (sum + carry), OUT_WIDTH bits
module mayro_scale #(
  parameter int IN_WIDTH = 18,
  parameter int OUT_WIDTH = 40
) (
  input  logic signed [IN_WIDTH-1:0] value,
  input  logic [3:0]                 mantissa,
  input  logic [3:0]                 shift,
  output logic [OUT_WIDTH-1:0]       sum,
  output logic [OUT_WIDTH-1:0]       carry
);

  logic [OUT_WIDTH-1:0] extended;
  logic [OUT_WIDTH-1:0] partial [4];
  logic [OUT_WIDTH-1:0] sum_1, carry_1, sum_2, carry_2;

  assign extended = OUT_WIDTH'(value);

  // partial products
  for (genvar j = 0; j < 4; j++) begin : gen_partial
    assign partial[j] = mantissa[j] ? extended << j : '0;
  end

  // two carry-save levels
  assign sum_1   = partial[0] ^ partial[1] ^ partial[2];
  assign carry_1 = ((partial[0] & partial[1]) | (partial[0] & partial[2]) | (partial[1] & partial[2])) << 1;
  assign sum_2   = sum_1 ^ carry_1 ^ partial[3];
  assign carry_2 = ((sum_1 & carry_1) | (sum_1 & partial[3]) | (carry_1 & partial[3])) << 1;

  assign sum   = sum_2 << shift;
  assign carry = carry_2 << shift;

endmodule
