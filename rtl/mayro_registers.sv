`timescale 1ps/1fs

// Register block on a simple APB-style bus clocked by clk_ref. Writes land on
// the access phase. Read data is registered in the setup phase, so prdata
// comes from a flop and has no path from the bus inputs. While the sequencer
// runs (preset mode off), BAND, SLOW, FAST and KP read back the codes it is
// using, and STATUS carries its state.
module mayro_registers #(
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
  parameter int SETPOINT_RESET = 93
) (
  input  logic               clk,
  input  logic               rst_n,

  input  logic               psel,
  input  logic               penable,
  input  logic               pwrite,
  input  logic [3:0]         paddr,
  input  logic [15:0]        pwdata,
  output logic [15:0]        prdata,

  output logic               preset_mode,
  output logic               loop_enable,
  output logic               load,
  output logic               band_override,
  output logic               gain_override,
  output logic [4:0]         n,
  output logic [4:0]         band,
  output logic [9:0]         fine_preset,
  output logic [10:0]        slow_count,
  output logic [10:0]        fast_gain,
  output logic [3:0]         kp_mantissa,
  output logic [3:0]         kp_shift,
  output logic [3:0]         ki_mantissa,
  output logic [3:0]         ki_shift,
  output logic signed [15:0] setpoint,

  input  logic               lock,
  input  logic               cal_fail,
  input  logic [2:0]         state,
  input  logic [4:0]         band_now,
  input  logic [10:0]        calibrated_slow,
  input  logic [10:0]        calibrated_fast,
  input  logic [7:0]         gain,
  input  logic               offset_learned,
  input  logic               bad_read,
  input  logic [9:0]         fine,
  input  logic [10:0]        increment,
  input  logic signed [15:0] error
);

  localparam logic [3:0] CONTROL    = 4'h0;
  localparam logic [3:0] DIVIDER    = 4'h1;
  localparam logic [3:0] BAND       = 4'h2;
  localparam logic [3:0] FINE_SET   = 4'h3;
  localparam logic [3:0] SLOW       = 4'h4;
  localparam logic [3:0] FAST       = 4'h5;
  localparam logic [3:0] KP         = 4'h6;
  localparam logic [3:0] KI         = 4'h7;
  localparam logic [3:0] SETPOINT   = 4'h8;
  localparam logic [3:0] STATUS     = 4'h9;
  localparam logic [3:0] FINE_NOW   = 4'hA;
  localparam logic [3:0] INCREMENT  = 4'hB;
  localparam logic [3:0] ERROR      = 4'hC;

  logic       write;
  logic [7:0] bad_count;
  logic [15:0] read_value;

  assign write = psel && penable && pwrite;

  // writable registers
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      preset_mode <= PRESET_MODE != 0;
      loop_enable <= 1'b1;
      load        <= 1'b0;
      band_override <= 1'b0;
      gain_override <= 1'b0;
      n           <= 5'(N_RESET);
      band        <= 5'(BAND_RESET);
      fine_preset <= 10'(FINE_RESET);
      slow_count  <= 11'(SLOW_COUNT_RESET);
      fast_gain   <= 11'(FAST_GAIN_RESET);
      kp_mantissa <= 4'(KP_MANTISSA_RESET);
      kp_shift    <= 4'(KP_SHIFT_RESET);
      ki_mantissa <= 4'(KI_MANTISSA_RESET);
      ki_shift    <= 4'(KI_SHIFT_RESET);
      setpoint    <= 16'(SETPOINT_RESET);
    end else begin
      load <= write && paddr == CONTROL && pwdata[2];
      if (write)
        case (paddr)
          CONTROL: begin
            preset_mode   <= pwdata[0];
            loop_enable   <= pwdata[1];
            band_override <= pwdata[3];
            gain_override <= pwdata[4];
          end
          DIVIDER:  n           <= pwdata[4:0];
          BAND:     band        <= pwdata[4:0];
          FINE_SET: fine_preset <= pwdata[9:0];
          SLOW:     slow_count  <= pwdata[10:0];
          FAST:     fast_gain   <= pwdata[10:0];
          KP:       {kp_shift, kp_mantissa} <= pwdata[7:0];
          KI:       {ki_shift, ki_mantissa} <= pwdata[7:0];
          SETPOINT: setpoint    <= pwdata;
          default: ;
        endcase
    end

  // bad-read count, saturating, cleared by any write to STATUS
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      bad_count <= 8'd0;
    else if (write && paddr == STATUS)
      bad_count <= 8'd0;
    else if (bad_read && bad_count != 8'hFF)
      bad_count <= bad_count + 8'd1;

  // read data
  always_comb
    case (paddr)
      CONTROL:   read_value = {11'd0, gain_override, band_override, 1'b0, loop_enable, preset_mode};
      DIVIDER:   read_value = {11'd0, n};
      BAND:      read_value = {11'd0, preset_mode ? band : band_now};
      FINE_SET:  read_value = {6'd0, fine_preset};
      SLOW:      read_value = {5'd0, preset_mode ? slow_count : calibrated_slow};
      FAST:      read_value = {5'd0, preset_mode ? fast_gain : calibrated_fast};
      KP:        read_value = {8'd0, preset_mode ? {kp_shift, kp_mantissa} : gain};
      KI:        read_value = {8'd0, ki_shift, ki_mantissa};
      SETPOINT:  read_value = setpoint;
      STATUS:    read_value = {bad_count, 2'd0, state, offset_learned, cal_fail, lock};
      FINE_NOW:  read_value = {6'd0, fine};
      INCREMENT: read_value = {5'd0, increment};
      ERROR:     read_value = error;
      default:   read_value = 16'd0;
    endcase

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      prdata <= 16'd0;
    else if (psel && !penable)
      prdata <= read_value;

endmodule
