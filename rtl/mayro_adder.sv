`timescale 1ps/1fs

// Kogge-Stone adder, sum = a + b + carry_in modulo 2^WIDTH
module mayro_adder #(
  parameter int WIDTH = 8
) (
  input  logic [WIDTH-1:0] a,
  input  logic [WIDTH-1:0] b,
  input  logic             carry_in,
  output logic [WIDTH-1:0] sum
);

  localparam int LEVELS = $clog2(WIDTH) + 1;

  logic [WIDTH-1:0] generate_level  [LEVELS];
  logic [WIDTH-1:0] propagate_level [LEVELS];
  logic [WIDTH-1:0] half_sum;

  assign half_sum = a ^ b;

  assign generate_level[0]  = {a[WIDTH-1:1] & b[WIDTH-1:1], (a[0] & b[0]) | (half_sum[0] & carry_in)};
  assign propagate_level[0] = half_sum;

  for (genvar level = 1; level < LEVELS; level++) begin : gen_level
    localparam int DISTANCE = 1 << (level - 1);
    for (genvar i = 0; i < WIDTH; i++) begin : gen_bit
      if (i >= DISTANCE) begin : gen_merge
        assign generate_level[level][i]  = generate_level[level-1][i]
                                         | (propagate_level[level-1][i] & generate_level[level-1][i-DISTANCE]);
        assign propagate_level[level][i] = propagate_level[level-1][i] & propagate_level[level-1][i-DISTANCE];
      end else begin : gen_pass
        assign generate_level[level][i]  = generate_level[level-1][i];
        assign propagate_level[level][i] = propagate_level[level-1][i];
      end
    end
  end

  assign sum = half_sum ^ {generate_level[LEVELS-1][WIDTH-2:0], carry_in};

endmodule
