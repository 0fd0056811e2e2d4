`timescale 1ps/1fs

// MAYRO loop logic, clocked by the reference. The TDC samples its word at
// rising edge k and we capture it on the falling edge after. Decode and error
// take the next whole cycle and are registered on falling edge k + 3/2, the PI
// filter takes the cycle after that up to falling edge k + 5/2, and band and
// fine are copied to the outputs on rising edge k + 3, so fine answers exactly
// three reference cycles after the edge it measured.
module mayro_logic #(
  parameter int PRESET_MODE = 1,
  parameter int N_RESET = 16,
  parameter int BAND_RESET = 16,
  parameter int FINE_RESET = 512,
  parameter int SLOW_COUNT_RESET = 2000,
  parameter int FAST_GAIN_RESET = 375,
  parameter int KP_MANTISSA_RESET = 12,
  parameter int KP_SHIFT_RESET = 9,
  parameter int SETPOINT_RESET = FAST_GAIN_RESET / 4
) (
  input  logic        clk_ref,
  input  logic        clk_div,
  input  logic        rst_n,

  input  logic [6:0]  tdc_cnta,
  input  logic [6:0]  tdc_cntb,
  input  logic [6:0]  tdc_ph,
  input  logic        tdc_sgn,

  output logic [4:0]  band,
  output logic [9:0]  fine,
  output logic [4:0]  n,
  output logic        cal_fast,
  output logic        cal_slow,
  output logic        lock,
  output logic        cal_fail,

  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [3:0]  paddr,
  input  logic [15:0] pwdata,
  output logic [15:0] prdata
);

  logic        reset_n;

  logic        preset_mode;
  logic        loop_enable;
  logic        load;
  logic [4:0]  band_setting;
  logic [9:0]  fine_preset;
  logic [10:0] slow_count;
  logic [10:0] fast_gain;
  logic [3:0]  kp_mantissa;
  logic [3:0]  kp_shift;
  logic signed [15:0] setpoint;

  logic [10:0] slow_count_copy;
  logic [10:0] fast_gain_copy;
  logic signed [15:0] setpoint_copy;
  logic [3:0]  kp_mantissa_copy;
  logic [3:0]  kp_shift_copy;

  logic [10:0] increment;
  logic        increment_valid;
  logic        good;
  logic        offset_learned;
  logic signed [16:0] error;
  logic signed [15:0] error_readback;
  logic [9:0]  fine_filtered;
  logic        started;

  // outputs for later work
  assign cal_fast = 1'b0;
  assign cal_slow = 1'b0;
  assign lock     = 1'b0;
  assign cal_fail = 1'b0;

  mayro_reset_sync reset_sync (
    .clk        (clk_ref),
    .rst_n      (rst_n),
    .rst_sync_n (reset_n)
  );

  // The registers change on the rising edge, and these copies bring them onto
  // the falling edge, so that every path through the datapath is a whole cycle.
  always_ff @(negedge clk_ref or negedge reset_n)
    if (!reset_n) begin
      slow_count_copy  <= '0;
      fast_gain_copy   <= '0;
      setpoint_copy    <= '0;
      kp_mantissa_copy <= '0;
      kp_shift_copy    <= '0;
    end else begin
      slow_count_copy  <= slow_count;
      fast_gain_copy   <= fast_gain;
      setpoint_copy    <= setpoint;
      kp_mantissa_copy <= kp_mantissa;
      kp_shift_copy    <= kp_shift;
    end

  mayro_tdc_decode decode (
    .clk             (clk_ref),
    .rst_n           (reset_n),
    .ph              (tdc_ph),
    .count_a         (tdc_cnta),
    .count_b         (tdc_cntb),
    .sgn             (tdc_sgn),
    .slow_count      (slow_count_copy),
    .fast_gain       (fast_gain_copy),
    .setpoint        (setpoint_copy),
    .increment       (increment),
    .increment_valid (increment_valid),
    .good            (good),
    .offset_learned  (offset_learned),
    .error           (error)
  );

  // A load reaches the filter on the falling edge after it, so fine takes the
  // preset on the next rising edge and the integrator restarts from it.
  mayro_pi_filter #(
    .FINE_RESET (FINE_RESET)
  ) filter (
    .clk         (clk_ref),
    .rst_n       (reset_n),
    .enable      (preset_mode && loop_enable),
    .restart     (load),
    .good        (good),
    .preset      (fine_preset),
    .error       (error),
    .mantissa    (kp_mantissa_copy),
    .shift       (kp_shift_copy),
    .fine        (fine_filtered)
  );

  // outputs
  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n) begin
      band <= 5'(BAND_RESET);
      fine <= 10'(FINE_RESET);
    end else begin
      band <= band_setting;
      fine <= fine_filtered;
    end

  // Read-back holds the error of the last good read, and bad reads are
  // counted from the first good one.
  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n) begin
      started        <= 1'b0;
      error_readback <= '0;
    end else if (good) begin
      started        <= 1'b1;
      error_readback <= error > 17'sd32767  ? 16'sh7FFF
                      : error < -17'sd32768 ? 16'sh8000
                      : error[15:0];
    end

  mayro_registers #(
    .PRESET_MODE       (PRESET_MODE),
    .N_RESET           (N_RESET),
    .BAND_RESET        (BAND_RESET),
    .FINE_RESET        (FINE_RESET),
    .SLOW_COUNT_RESET  (SLOW_COUNT_RESET),
    .FAST_GAIN_RESET   (FAST_GAIN_RESET),
    .KP_MANTISSA_RESET (KP_MANTISSA_RESET),
    .KP_SHIFT_RESET    (KP_SHIFT_RESET),
    .SETPOINT_RESET    (SETPOINT_RESET)
  ) registers (
    .clk            (clk_ref),
    .rst_n          (reset_n),
    .psel           (psel),
    .penable        (penable),
    .pwrite         (pwrite),
    .paddr          (paddr),
    .pwdata         (pwdata),
    .prdata         (prdata),
    .preset_mode    (preset_mode),
    .loop_enable    (loop_enable),
    .load           (load),
    .n              (n),
    .band           (band_setting),
    .fine_preset    (fine_preset),
    .slow_count     (slow_count),
    .fast_gain      (fast_gain),
    .kp_mantissa    (kp_mantissa),
    .kp_shift       (kp_shift),
    .setpoint       (setpoint),
    .lock           (lock),
    .cal_fail       (cal_fail),
    .offset_learned (offset_learned),
    .bad_read       (started && !good),
    .fine           (fine),
    .increment      (increment),
    .error          (error_readback)
  );

endmodule
