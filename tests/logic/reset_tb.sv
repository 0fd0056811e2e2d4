`timescale 1ps/1fs

// Reset test: every input X while rst_n is low, then low, then released
module reset_tb;

  localparam int PERIOD = 20000;

  logic        clk_ref = 1'b0;
  logic        clk_div;
  logic        rst_n;
  logic [6:0]  tdc_cnta, tdc_cntb, tdc_ph;
  logic        tdc_sgn;
  logic        psel, penable, pwrite;
  logic [3:0]  paddr;
  logic [15:0] pwdata;

  logic [4:0]  band;
  logic [9:0]  fine;
  logic [4:0]  n;
  logic        cal_fast, cal_slow, filt_fast, lock, cal_fail;
  logic [15:0] prdata;

  logic [40:0] outputs;
  logic [40:0] unknown = '0;
  int          count;

  mayro_logic dut (.*);

  assign outputs = {band, fine, n, cal_fast, cal_slow, filt_fast, lock, cal_fail, prdata};

  always #(PERIOD / 2) clk_ref = !clk_ref;

  initial begin
    rst_n = 1'b0;
    {clk_div, tdc_cnta, tdc_cntb, tdc_ph, tdc_sgn, psel, penable, pwrite, paddr, pwdata} = 'x;
    repeat (4) @(posedge clk_ref);

    #(PERIOD / 4);
    {clk_div, tdc_cnta, tdc_cntb, tdc_ph, tdc_sgn, psel, penable, pwrite, paddr, pwdata} = '0;
    repeat (2) @(posedge clk_ref);

    #(PERIOD / 4);
    rst_n = 1'b1;

    // every output bit over eight cycles after release
    repeat (16) begin
      @(clk_ref);
      #(PERIOD / 4);
      for (int i = 0; i < 41; i++)
        if ($isunknown(outputs[i]))
          unknown[i] = 1'b1;
    end

    count = 0;
    for (int i = 0; i < 41; i++)
      count += unknown[i];
    $display("output_bits = %0d", 41);
    $display("unknown_outputs = %0d", count);
    $finish;
  end

endmodule
