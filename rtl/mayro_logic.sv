`timescale 1ps/1fs

// MAYRO loop logic, clocked by the reference. The TDC samples its word at
// rising edge k and we capture it on the falling edge after. Decode and error
// take the next whole cycle and are registered on falling edge k + 3/2, the PI
// filter takes the cycle after that up to falling edge k + 5/2, and band and
// fine are copied to the outputs on rising edge k + 3, so fine answers exactly
// three reference cycles after the edge it measured. The sequencer runs from
// reset unless preset mode holds it, and then the loop runs from the register
// codes alone.
module mayro_logic #(
  parameter int PRESET_MODE = 0,
  parameter int N_RESET = 16,
  parameter int BAND_RESET = 16,
  parameter int FINE_RESET = 512,
  parameter int SLOW_COUNT_RESET = 2000,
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
  output logic        filt_fast,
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
  logic        band_override;
  logic        gain_override;
  logic [4:0]  band_setting;
  logic [9:0]  fine_preset;
  logic [10:0] slow_count;
  logic [10:0] fast_gain;
  logic [3:0]  kp_mantissa;
  logic [3:0]  kp_shift;
  logic [3:0]  ki_mantissa;
  logic [3:0]  ki_shift;
  logic signed [15:0] setpoint;

  logic [10:0] slow_count_copy;
  logic [10:0] fast_gain_copy;
  logic signed [15:0] setpoint_copy;
  logic [3:0]  kp_mantissa_copy;
  logic [3:0]  kp_shift_copy;
  logic        preset_mode_copy;
  logic        band_override_copy;
  logic        gain_override_copy;
  logic [4:0]  band_setting_copy;

  logic [10:0] increment;
  logic        increment_valid;
  logic        good;
  logic        offset_learned;
  logic signed [16:0] error;
  logic signed [15:0] error_readback;
  logic [9:0]  fine_filtered;
  logic [9:0]  integral;
  logic        forced_read;
  logic        started;
  logic [7:0]  count;

  logic [2:0]  sequence_state;
  logic [4:0]  sequence_band;
  logic        loop_closed;
  logic        sequence_restart;
  logic [9:0]  sequence_preset;
  logic [7:0]  gain;
  logic [10:0] sequence_slow;
  logic [10:0] calibrated_slow;
  logic [10:0] sequence_fast;
  logic [15:0] sequence_setpoint;
  logic        narrow;
  logic        forced;

  logic [10:0] decode_slow;
  logic [10:0] decode_fast;
  logic signed [15:0] decode_setpoint;
  logic [3:0]  filter_kp_mantissa;
  logic [3:0]  filter_kp_shift;
  logic [3:0]  filter_ki_mantissa;
  logic [3:0]  filter_ki_shift;
  logic [3:0]  derived_ki_mantissa;
  logic [3:0]  derived_ki_shift;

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
      preset_mode_copy   <= PRESET_MODE != 0;
      band_override_copy <= 1'b0;
      gain_override_copy <= 1'b0;
      band_setting_copy  <= 5'(BAND_RESET);
    end else begin
      slow_count_copy  <= slow_count;
      fast_gain_copy   <= fast_gain;
      setpoint_copy    <= setpoint;
      kp_mantissa_copy <= kp_mantissa;
      kp_shift_copy    <= kp_shift;
      preset_mode_copy   <= preset_mode;
      band_override_copy <= band_override;
      gain_override_copy <= gain_override;
      band_setting_copy  <= band_setting;
    end

  mayro_frequency_counter frequency_counter (
    .clk_ref (clk_ref),
    .clk_div (clk_div),
    .rst_n   (reset_n),
    .count   (count)
  );

  mayro_sequencer sequencer (
    .clk             (clk_ref),
    .rst_n           (reset_n),
    .hold            (preset_mode_copy),
    .count           (count),
    .increment       (increment),
    .increment_valid (increment_valid),
    .good            (good),
    .forced_read     (forced_read),
    .error           (error),
    .integral        (integral),
    .fine            (fine_filtered),
    .band_override   (band_override_copy),
    .band_setting    (band_setting_copy),
    .gain_override   (gain_override_copy),
    .gain_setting    ({kp_shift_copy, kp_mantissa_copy}),
    .state           (sequence_state),
    .band            (sequence_band),
    .loop_closed     (loop_closed),
    .filter_restart  (sequence_restart),
    .filter_preset   (sequence_preset),
    .gain            (gain),
    .slow_count      (sequence_slow),
    .calibrated_slow (calibrated_slow),
    .fast_gain       (sequence_fast),
    .setpoint        (sequence_setpoint),
    .narrow          (narrow),
    .cal_fast        (cal_fast),
    .cal_slow        (cal_slow),
    .forced          (forced),
    .filt_fast       (filt_fast),
    .lock            (lock),
    .cal_fail        (cal_fail)
  );

  // Until the filter takes one gain code for both terms, ki comes from the
  // sequencer's code as kp x (5/8) x 2^-6, rounded to the KI register's form.
  assign derived_ki_mantissa = gain[7:4] >= 4'd6 ? 4'((5 * gain[3:0] + 4) >> 3) : 4'((5 * gain[3:0] + 8) >> 4);
  assign derived_ki_shift    = gain[7:4] >= 4'd6 ? gain[7:4] - 4'd6 : 4'd0;

  assign decode_slow        = preset_mode_copy ? slow_count_copy : sequence_slow;
  assign decode_fast        = preset_mode_copy ? fast_gain_copy : sequence_fast;
  assign decode_setpoint    = preset_mode_copy ? setpoint_copy : sequence_setpoint;
  // The filter's gains are registered, so its paths start at flops as they
  // do in preset mode; the sequencer's code reaches the filter a cycle later.
  always_ff @(negedge clk_ref or negedge reset_n)
    if (!reset_n) begin
      filter_kp_mantissa <= 4'(KP_MANTISSA_RESET);
      filter_kp_shift    <= 4'(KP_SHIFT_RESET);
      filter_ki_mantissa <= 4'(KI_MANTISSA_RESET);
      filter_ki_shift    <= 4'(KI_SHIFT_RESET);
    end else if (preset_mode) begin
      filter_kp_mantissa <= kp_mantissa;
      filter_kp_shift    <= kp_shift;
      filter_ki_mantissa <= ki_mantissa;
      filter_ki_shift    <= ki_shift;
    end else begin
      filter_kp_mantissa <= gain[3:0];
      filter_kp_shift    <= gain[7:4];
      filter_ki_mantissa <= derived_ki_mantissa;
      filter_ki_shift    <= derived_ki_shift;
    end

  mayro_tdc_decode decode (
    .clk             (clk_ref),
    .rst_n           (reset_n),
    .ph              (tdc_ph),
    .count_a         (tdc_cnta),
    .count_b         (tdc_cntb),
    .sgn             (tdc_sgn),
    .slow_count      (decode_slow),
    .fast_gain       (decode_fast),
    .setpoint        (decode_setpoint),
    .narrow          (narrow && !preset_mode_copy),
    .forced          (forced),
    .increment       (increment),
    .increment_valid (increment_valid),
    .good            (good),
    .forced_read     (forced_read),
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
    .enable      (loop_enable && (preset_mode_copy || loop_closed)),
    .restart     (preset_mode_copy ? load : sequence_restart),
    .good        (good),
    .preset      (preset_mode_copy ? fine_preset : sequence_preset),
    .error       (error),
    .kp_mantissa (filter_kp_mantissa),
    .kp_shift    (filter_kp_shift),
    .ki_mantissa (filter_ki_mantissa),
    .ki_shift    (filter_ki_shift),
    .fine        (fine_filtered),
    .integral    (integral)
  );

  // outputs
  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n) begin
      band <= 5'(BAND_RESET);
      fine <= 10'(FINE_RESET);
    end else begin
      band <= preset_mode ? band_setting : sequence_band;
      fine <= fine_filtered;
    end

  // The decode holds the error of the last good read. Bad reads are counted
  // from the first good one.
  assign error_readback = error > 17'sd32767  ? 16'sh7FFF
                        : error < -17'sd32768 ? 16'sh8000
                        : error[15:0];

  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n)
      started <= 1'b0;
    else if (good)
      started <= 1'b1;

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
    .band_override  (band_override),
    .gain_override  (gain_override),
    .n              (n),
    .band           (band_setting),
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
    .state          (sequence_state),
    .band_now       (band),
    .calibrated_slow(calibrated_slow),
    .calibrated_fast(sequence_fast),
    .gain           (gain),
    .offset_learned (offset_learned),
    .bad_read       (started && !good),
    .fine           (fine),
    .increment      (increment),
    .error          (error_readback)
  );

endmodule
