`timescale 1ps/1fs

// Next fine code, I(k-1) + kp e(k) rounded and clamped to 0..1023, from the
// error already shifted by whole nibbles. It is a block of its own so that
// synthesis times it from the falling-edge registers alone.
module mayro_fine_sum (
  input  logic [24:0]        coarse,
  input  logic signed [16:0] error,
  input  logic [3:0]         mantissa,
  input  logic [3:0]         shift,
  input  logic [20:0]        rounded,
  input  logic               load,
  input  logic [9:0]         preset,
  input  logic               update,
  input  logic [9:0]         fine,
  output logic [9:0]         fine_next
);

  localparam int FRACTION = 10;
  localparam int WIDTH = 26;
  localparam int WINDOW = 21;

  typedef logic [WIDTH-1:0] word_t;

  function automatic word_t csa_sum(input word_t x, input word_t y, input word_t z);
    return x ^ y ^ z;
  endfunction

  function automatic word_t csa_carry(input word_t x, input word_t y, input word_t z);
    return ((x & y) | (x & z) | (y & z)) << 1;
  endfunction

  logic [WINDOW+6:0] shifted;
  logic [WINDOW-1:0] shifted_error;
  logic [16:0]       outside;
  logic              over;
  logic [6:0]        bits;
  logic [2:0]        one, two, minus;
  word_t             row [3];
  word_t             level_sum, level_carry;
  word_t             total;
  logic [9:0]        clamped;

  // e 2^(shift - 4) in units of 2^-10 codes, the rest of the shift
  assign shifted       = (WINDOW + 7)'(coarse) << shift[1:0];
  assign shifted_error = shifted[WINDOW+3:4];

  // The shifted error is kept to a signed 21-bit window (1024 codes). Past it,
  // the kp term alone takes the sum beyond either end of the fine range, so
  // the result is set by the sign of e.
  assign outside = 17'h1FFFF << (WINDOW + 3 - int'(shift));
  assign over    = |mantissa && |((error ^ {17{error[16]}}) & outside);

  // One row for each radix-4 Booth digit of the mantissa. A negative digit
  // complements its whole row, and the one that this owes goes in a free carry
  // bit below.
  assign bits = {2'b00, mantissa, 1'b0};

  for (genvar i = 0; i < 3; i++) begin : gen_digit
    assign one[i]   = bits[2*i+1] ^ bits[2*i];
    assign two[i]   = bits[2*i+2:2*i] == 3'b100 || bits[2*i+2:2*i] == 3'b011;
    assign minus[i] = bits[2*i+2];
  end

  for (genvar i = 0; i < 3; i++) begin : gen_row
    word_t magnitude;
    assign magnitude = one[i] ? word_t'(signed'(shifted_error)) << (2 * i)
                     : two[i] ? word_t'(signed'(shifted_error)) << (2 * i + 1) : '0;
    assign row[i] = minus[i] ? ~magnitude : magnitude;
  end

  // I(k-1) + 1/2 + kp e(k), with the integrator added last because it is ready first
  assign level_sum   = csa_sum(row[0], row[1], row[2]);
  assign level_carry = csa_carry(row[0], row[1], row[2]) | word_t'(minus[1]);

  mayro_adder #(.WIDTH(WIDTH)) adder (
    .a        (csa_sum(level_sum, level_carry, word_t'(rounded))),
    .b        (csa_carry(level_sum, level_carry, word_t'(rounded))),
    .carry_in (minus[0]),
    .sum      (total));

  assign clamped = over                        ? (error[16] ? 10'd0 : 10'd1023)
                 : total[WIDTH-1]              ? 10'd0
                 : |total[WIDTH-2:FRACTION+10] ? 10'd1023
                 : total[FRACTION+9:FRACTION];

  assign fine_next = load ? preset : update ? clamped : fine;

endmodule
