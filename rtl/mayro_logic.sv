`timescale 1ps/1fs

// MAYRO loop logic, clocked by the reference. Each TDC word is decoded into
// its error as it arrives after the rising edge and captured on the falling
// edge. The PI filter works from the captured error in the second half of the
// cycle, so band and fine change on the next rising edge. A bad read leaves
// fine where it is, and the read-back keeps the last good error.
module mayro_logic #(
  parameter int PRESET_MODE = 1,
  parameter int N_RESET = 16,
  parameter int BAND_RESET = 16,
  parameter int FINE_RESET = 512,
  parameter int SLOW_COUNT_RESET = 125,
  parameter int FAST_GAIN_RESET = 375,
  parameter int KP_MANTISSA_RESET = 12,
  parameter int KP_SHIFT_RESET = 9,
  parameter int KI_MANTISSA_RESET = 12,
  parameter int KI_SHIFT_RESET = 5,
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
  logic        restart;
  logic [9:0]  fine_preset;
  logic [10:0] slow_count;
  logic [10:0] fast_gain;
  logic [3:0]  kp_mantissa;
  logic [3:0]  kp_shift;
  logic [3:0]  ki_mantissa;
  logic [3:0]  ki_shift;
  logic signed [15:0] setpoint;

  logic [3:0]  state;
  logic [6:0]  count;
  logic        phase_valid;
  logic [10:0] increment;
  logic        increment_valid;
  logic        good;
  logic        offset_learned;
  logic        started;

  logic [24:0] error_coarse;
  logic signed [16:0] error_fresh;
  logic signed [16:0] error_next;
  logic signed [16:0] error;
  logic signed [15:0] error_readback;
  logic [10:0] increment_last;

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

  mayro_tdc_decode decode (
    .clk             (clk_ref),
    .rst_n           (reset_n),
    .ph              (tdc_ph),
    .count_a         (tdc_cnta),
    .count_b         (tdc_cntb),
    .sgn             (tdc_sgn),
    .slow_count      (slow_count),
    .fast_gain       (fast_gain),
    .setpoint        (setpoint),
    .state           (state),
    .count           (count),
    .phase_valid     (phase_valid),
    .increment       (increment),
    .increment_valid (increment_valid),
    .good            (good),
    .offset_learned  (offset_learned),
    .nibble_shift    (kp_shift[3:2]),
    .error_coarse    (error_coarse),
    .error           (error_fresh)
  );

  mayro_pi_filter #(
    .FINE_RESET (FINE_RESET)
  ) filter (
    .clk          (clk_ref),
    .rst_n        (reset_n),
    .enable       (preset_mode && loop_enable),
    .load         (load),
    .restart      (restart),
    .good         (good),
    .preset       (fine_preset),
    .error_coarse (error_coarse),
    .error        (error_fresh),
    .kp_mantissa  (kp_mantissa),
    .kp_shift     (kp_shift),
    .ki_mantissa  (ki_mantissa),
    .ki_shift     (ki_shift),
    .fine         (fine)
  );

  // A load takes effect on the rising edge, and the integrator, which steps on
  // the falling edge, follows on the edge after.
  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n)
      restart <= 1'b0;
    else
      restart <= load;

  // read-back, where a bad read keeps the last good error
  assign error_next = good ? error_fresh : error;

  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n) begin
      error   <= '0;
      started <= 1'b0;
    end else begin
      error <= load ? '0 : error_next;
      if (good)
        started <= 1'b1;
    end

  // The increment is recovered from the captured error through three adders,
  // so it is kept on the next falling edge, a whole cycle later.
  always_ff @(negedge clk_ref or negedge reset_n)
    if (!reset_n)
      increment_last <= '0;
    else if (increment_valid)
      increment_last <= increment;

  assign error_readback = error > 17'sd32767  ? 16'sh7FFF
                        : error < -17'sd32768 ? 16'sh8000
                        : error[15:0];

  mayro_registers #(
    .PRESET_MODE       (PRESET_MODE),
    .N_RESET           (N_RESET),
    .BAND_RESET        (BAND_RESET),
    .FINE_RESET        (FINE_RESET),
    .SLOW_COUNT_RESET  (SLOW_COUNT_RESET),
    .FAST_GAIN_RESET   (FAST_GAIN_RESET),
    .KP_MANTISSA_RESET (KP_MANTISSA_RESET),
    .KP_SHIFT_RESET    (KP_SHIFT_RESET),
    .KI_MANTISSA_RESET (KI_MANTISSA_RESET),
    .KI_SHIFT_RESET    (KI_SHIFT_RESET),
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
    .band           (band),
    .fine_preset    (fine_preset),
    .slow_count     (slow_count),
    .fast_gain      (fast_gain),
    .kp_mantissa    (kp_mantissa),
    .kp_shift       (kp_shift),
    .ki_mantissa    (ki_mantissa),
    .ki_shift       (ki_shift),
    .setpoint       (setpoint),
    .lock           (lock),
    .cal_fail       (cal_fail),
    .offset_learned (offset_learned),
    .bad_read       (started && !good),
    .fine           (fine),
    .increment      (increment_last),
    .error          (error_readback)
  );

endmodule
