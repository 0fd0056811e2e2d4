`timescale 1ps/1fs

// Reset test: outputs known from a reset with no clock edge, through a release
// with inputs unknown, and after a reset applied while the clock is stopped
module reset_tb;

  localparam int PERIOD = 20000;
  localparam int BITS = 41;

  logic        clk_ref = 1'b0;
  logic        clock_on = 1'b0;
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

  logic [BITS-1:0] outputs;
  logic [BITS-1:0] unknown = '0;
  int          count;

  mayro_logic dut (.*);

  assign outputs = {band, fine, n, cal_fast, cal_slow, filt_fast, lock, cal_fail, prdata};

  always #(PERIOD / 2) clk_ref = clock_on ? !clk_ref : clk_ref;

  task automatic check(input string phase);
    int found = 0;
    for (int i = 0; i < BITS; i++)
      if ($isunknown(outputs[i])) begin
        unknown[i] = 1'b1;
        found++;
      end
    if (found != 0)
      $display("%0d output bits unknown %s at %0t ps", found, phase, $time);
  endtask

  initial begin
    // reset from time zero with no clock edge
    rst_n = 1'b0;
    {clk_div, tdc_cnta, tdc_cntb, tdc_ph, tdc_sgn, psel, penable, pwrite, paddr, pwdata} = 'x;
    repeat (3) begin
      #(PERIOD);
      check("in a reset with no clock edge");
    end

    clock_on = 1'b1;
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
      check("after release");
    end

    // The clock stops high with the inputs unknown, and only the reset can clear
    // what they leave.
    @(posedge clk_ref);
    clock_on = 1'b0;
    #(PERIOD / 4);
    {clk_div, tdc_cnta, tdc_cntb, tdc_ph, tdc_sgn, psel, penable, pwrite, paddr, pwdata} = 'x;
    #(PERIOD / 2);
    rst_n = 1'b0;
    repeat (3) begin
      #(PERIOD);
      check("in a reset applied with the clock stopped");
    end

    count = 0;
    for (int i = 0; i < BITS; i++)
      count += unknown[i];
    $display("output_bits = %0d", BITS);
    $display("unknown_outputs = %0d", count);
    $finish;
  end

endmodule
