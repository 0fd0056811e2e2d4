`timescale 1ps/1fs

// Kogge-Stone adder, sum = a + b + carry_in modulo 2^WIDTH. It is written out
// as prefix logic so that synthesis cannot map it to a ripple of full adders,
// which would not fit the half-cycle paths at the slow corner.
module mayro_adder #(
  parameter int WIDTH = 8
) (
  input  logic [WIDTH-1:0] a,
  input  logic [WIDTH-1:0] b,
  input  logic             carry_in,
  output logic [WIDTH-1:0] sum
);

  function automatic logic [WIDTH-1:0] carries(
    input logic [WIDTH-1:0] x,
    input logic [WIDTH-1:0] y,
    input logic             c
  );
    logic [WIDTH-1:0] g, p, g_next, p_next;
    g = x & y;
    p = x ^ y;
    g[0] = g[0] | (p[0] & c);
    for (int distance = 1; distance < WIDTH; distance = distance * 2) begin
      g_next = g;
      p_next = p;
      for (int i = distance; i < WIDTH; i++) begin
        g_next[i] = g[i] | (p[i] & g[i - distance]);
        p_next[i] = p[i] & p[i - distance];
      end
      g = g_next;
      p = p_next;
    end
    return g;
  endfunction

  logic [WIDTH-1:0] carry_out;

  assign carry_out = carries(a, b, carry_in);
  assign sum       = a ^ b ^ {carry_out[WIDTH-2:0], carry_in};

endmodule
