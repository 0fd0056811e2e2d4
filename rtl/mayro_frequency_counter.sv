`timescale 1ps/1fs

// Divider edge count for the sequencer. An 8-bit Gray counter runs on the
// divider clock and two falling-edge flops of the reference bring it over; a
// Gray word changes one bit at a time, so a sample caught mid-change reads
// either the old or the new count.
module mayro_frequency_counter (
  input  logic       clk_ref,
  input  logic       clk_div,
  input  logic       rst_n,
  output logic [7:0] count
);

  logic [7:0] binary;
  logic [7:0] gray;
  logic [7:0] gray_first;
  logic [7:0] gray_second;

  // divider domain
  always_ff @(posedge clk_div or negedge rst_n)
    if (!rst_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary + 8'd1;
      gray   <= (binary + 8'd1) ^ ((binary + 8'd1) >> 1);
    end

  // synchroniser
  always_ff @(negedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      gray_first  <= '0;
      gray_second <= '0;
    end else begin
      gray_first  <= gray;
      gray_second <= gray_first;
    end

  function automatic logic [7:0] binary_of(input logic [7:0] code);
    logic [7:0] value;
    value[7] = code[7];
    for (int bit_index = 6; bit_index >= 0; bit_index--)
      value[bit_index] = value[bit_index + 1] ^ code[bit_index];
    return value;
  endfunction

  assign count = binary_of(gray_second);

endmodule
