`timescale 1ps/1fs

// Start-up sequencer: start, TDC calibration, band search, coarse gain, first
// lock, gain calibration, settle and track, with lock detection and the
// in-track refresh of B. Every register moves on the falling edge, a whole
// cycle after the decode's, and one shared adder serves every sum.
// The timer counts the cycles of each step and bounds every step before track.
module mayro_sequencer
  import mayro_pkg::*;
(
  input  logic               clk,
  input  logic               rst_n,
  input  logic               hold,

  input  logic [7:0]         count,
  input  logic [10:0]        increment,
  input  logic               increment_valid,
  input  logic               good,
  input  logic               forced_read,
  input  logic signed [16:0] error,
  input  logic [9:0]         integral,
  input  logic [9:0]         fine,

  input  logic               band_override,
  input  logic [4:0]         band_setting,
  input  logic               gain_override,
  input  logic [7:0]         gain_setting,

  output logic [2:0]         state,
  output logic [4:0]         band,
  output logic               loop_closed,
  output logic               filter_restart,
  output logic [9:0]         filter_preset,
  output logic [7:0]         gain,
  output logic [10:0]        slow_count,
  output logic [10:0]        calibrated_slow,
  output logic [10:0]        fast_gain,
  output logic [15:0]        setpoint,
  output logic               narrow,
  output logic               cal_fast,
  output logic               cal_slow,
  output logic               forced,
  output logic               filt_fast,
  output logic               lock,
  output logic               cal_fail
);

  localparam logic [2:0] START = 3'd0;
  localparam logic [2:0] CALIBRATE = 3'd1;
  localparam logic [2:0] SEARCH = 3'd2;
  localparam logic [2:0] COARSE = 3'd3;
  localparam logic [2:0] FIRST_LOCK = 3'd4;
  localparam logic [2:0] GAIN = 3'd5;
  localparam logic [2:0] SETTLE = 3'd6;
  localparam logic [2:0] TRACK = 3'd7;

  localparam int SLOW_BITS = 11 + REFRESH_FRACTION;
  localparam int COARSE_END = 2 * (SEARCH_WAIT + COARSE_COUNT);

  logic [10:0] timer;
  logic signed [20:0] sum;
  logic [1:0]  tries;
  logic [1:0]  refusals;
  logic [1:0]  steps;
  logic [1:0]  windows;
  logic [2:0]  search_bit;
  logic [7:0]  count_start;
  logic [7:0]  count_previous;
  logic        read_failed;
  logic [1:0]  coarse_index;
  logic [7:0]  reset_gain;
  logic [7:0]  gain_good;
  logic [9:0]  center;
  logic signed [15:0] window_previous;
  logic        measuring;
  logic        checking;
  logic [14:0] first_measure;
  logic        dividing;
  logic        normalising;
  logic [3:0]  divide_count;
  logic [15:0] remainder;
  logic [12:0] quotient;
  logic [3:0]  exponent;
  logic [2:0]  good_windows;
  logic [2:0]  rejected;
  logic [4:0]  at_end;
  logic [SLOW_BITS-1:0] slow_fine;
  logic [REFRESH_FRACTION-1:0] dither;

  // error of the last good read, saturated
  logic signed [15:0] error_now;
  assign error_now = error > 17'sd32767 ? 16'sh7FFF
                   : error < -17'sd32768 ? 16'sh8000
                   : error[15:0];

  // operations on the wide registers
  typedef enum logic [2:0] {SUM_KEEP, SUM_NEXT, SUM_ZERO, SUM_CHECK, SUM_ROUND, SUM_WINDOW} sum_op_t;
  typedef enum logic [2:0] {SLOW_KEEP, SLOW_RESET, SLOW_ZERO, SLOW_READ, SLOW_STEP} slow_op_t;
  sum_op_t     sum_op;
  slow_op_t    slow_op;
  logic        timer_clear;

  // shared adder
  logic [10:0] slow_whole;
  logic        negate;
  logic signed [20:0] operand;
  logic signed [20:0] sum_next;

  always_comb begin
    negate  = 1'b0;
    operand = 21'(error_now);
    case (state)
      CALIBRATE: begin
        operand = timer >= 11'(FAST_SUM_END) ? 21'(slow_whole)
                                              : 21'({increment, 4'd0});
        negate  = timer >= 11'(FAST_SUM_END);
      end
      COARSE:  operand = 21'(fast_gain);
      GAIN:    negate  = measuring && !(timer >= 11'(GAIN_ADD_START) && timer < 11'(GAIN_ADD_END));
      default: ;
    endcase
  end

  assign slow_whole = slow_fine[SLOW_BITS-1:REFRESH_FRACTION];
  assign sum_next = sum + (negate ? ~operand : operand) + 21'(negate);

  // fine code against its ends
  logic        fine_pinned;
  logic        fine_high;
  logic        fine_near_end;
  logic        fine_at_end;
  logic [9:0]  stepped_fine;
  logic [4:0]  stepped_band;
  logic        band_blocked;

  assign fine_pinned   = fine[9:7] == 3'd0 || fine[9:7] == 3'd7;
  assign fine_high     = fine_pinned ? fine[9] : integral[9];
  assign fine_near_end = integral[9:7] == 3'd0 || integral[9:7] == 3'd7 || fine_pinned;
  assign fine_at_end   = integral == 10'd0 || integral == 10'd1023;
  assign stepped_fine  = fine_high ? integral - 10'(BAND_STEP) : integral + 10'(BAND_STEP);
  assign stepped_band  = fine_high ? band + 5'd1 : band - 5'd1;
  assign band_blocked  = fine_high ? band == 5'd31 : band == 5'd0;

  // window sums
  logic        window_quiet;
  logic        window_loud;
  logic signed [15:0] window_change;
  logic        still;
  logic        detecting;
  logic        lost;

  // Magnitudes are taken as ones' complements, -x - 1 for negative x, to save
  // the increment.
  logic [20:0] magnitude;
  logic [15:0] change_magnitude;
  assign magnitude     = sum ^ {21{sum[20]}};
  assign window_quiet  = magnitude < 21'(QUIET_SUM);
  assign window_loud   = magnitude[20:4] > 17'(fast_gain);
  assign window_change = sum[15:0] - window_previous;
  assign change_magnitude = window_change ^ {16{window_change[15]}};
  assign still         = (change_magnitude >> (2'd3 - coarse_index)) < 16'(STILL_CHANGE);
  assign detecting     = state == TRACK;
  assign lost          = lock && ((timer[3:0] == 4'd0 && timer[10:4] != 7'd0 && window_loud)
                                  || at_end == 5'(AT_END_LIMIT) || rejected == 3'(REJECTED_LIMIT));

  // frequency counts
  logic [7:0]  count_delta;
  logic [7:0]  count_step;
  assign count_delta = count - count_start;
  assign count_step  = count_delta - count_previous;

  // refresh read against B, in 2^-10 states
  logic signed [SLOW_BITS+1:0] slow_step;
  logic signed [SLOW_BITS+1:0] slow_clipped;
  logic        slow_in_range;
  assign slow_step     = $signed({2'b00, increment[6:0], 10'd0}) - $signed({2'b00, slow_fine});
  // within -8 to +8 states less one step, then clipped to -1 to +1 state less one step
  assign slow_in_range = (slow_step[SLOW_BITS+1:13] == '0 || slow_step[SLOW_BITS+1:13] == '1)
                      && increment[10:7] == 4'd0;
  assign slow_clipped  = slow_step[SLOW_BITS+1:10] == '0 || slow_step[SLOW_BITS+1:10] == '1 ? slow_step
                       : slow_step[SLOW_BITS+1] ? -(SLOW_BITS+2)'(1 << 10) : (SLOW_BITS+2)'((1 << 10) - 1);

  // division step and rounding of the quotient to a gain code
  logic [16:0] trial;
  logic        numerator_bit;
  logic [4:0]  rounded;
  logic [7:0]  quotient_code;
  assign numerator_bit = KP_NUMERATOR[divide_count];
  assign trial         = {remainder, numerator_bit} - {2'b00, first_measure};
  assign rounded       = {1'b0, quotient[12:9]} + 5'(quotient[8]);
  assign quotient_code = rounded[4] ? {exponent + 4'd1, 4'd8} : {exponent, rounded[3:0]};

  // coarse gain table
  logic [7:0]  picked_gain;
  logic [1:0]  picked_index;
  always_comb begin
    picked_index = 2'(sum >= 21'(COARSE_LIMIT_1)) + 2'(sum >= 21'(COARSE_LIMIT_2)) + 2'(sum >= 21'(COARSE_LIMIT_3));
    case (picked_index)
      2'd0:    picked_gain = 8'(RESET_GAIN_0);
      2'd1:    picked_gain = 8'(RESET_GAIN_1);
      2'd2:    picked_gain = 8'(RESET_GAIN_2);
      default: picked_gain = 8'(RESET_GAIN_3);
    endcase
  end

  // The check measurement starts from minus the first, and must end within
  // 3/32 of it.
  logic [14:0] tolerance;
  assign tolerance   = (first_measure >> 4) + (first_measure >> 5);

  // next state
  logic [2:0]                  state_d;
  logic [10:0]                 timer_d;
  logic signed [20:0]          sum_d;
  logic [1:0]                  tries_d;
  logic [1:0]                  refusals_d;
  logic [1:0]                  steps_d;
  logic [1:0]                  windows_d;
  logic [2:0]                  search_bit_d;
  logic [7:0]                  count_start_d;
  logic [7:0]                  count_previous_d;
  logic                        read_failed_d;
  logic [1:0]                  coarse_index_d;
  logic [7:0]                  reset_gain_d;
  logic [7:0]                  gain_good_d;
  logic [7:0]                  gain_d;
  logic [9:0]                  center_d;
  logic signed [15:0]          window_previous_d;
  logic                        measuring_d;
  logic                        checking_d;
  logic [14:0]                 first_measure_d;
  logic                        dividing_d;
  logic                        normalising_d;
  logic [3:0]                  divide_count_d;
  logic [15:0]                 remainder_d;
  logic [12:0]                 quotient_d;
  logic [3:0]                  exponent_d;
  logic [2:0]                  good_windows_d;
  logic [2:0]                  rejected_d;
  logic [4:0]                  at_end_d;
  logic [SLOW_BITS-1:0]        slow_fine_d;
  logic [REFRESH_FRACTION-1:0] dither_d;
  logic [10:0]                 slow_count_d;
  logic [10:0]                 fast_gain_d;
  logic [4:0]                  band_d;
  logic                        loop_closed_d;
  logic                        filter_restart_d;
  logic [9:0]                  filter_preset_d;
  logic                        cal_fast_d;
  logic                        cal_slow_d;
  logic                        forced_d;
  logic                        filt_fast_d;
  logic                        lock_d;
  logic                        cal_fail_d;

  always_comb begin
    state_d = state;
    timer_d = timer;
    sum_d = sum;
    tries_d = tries;
    refusals_d = refusals;
    steps_d = steps;
    windows_d = windows;
    search_bit_d = search_bit;
    count_start_d = count_start;
    count_previous_d = count_previous;
    read_failed_d = read_failed;
    coarse_index_d = coarse_index;
    reset_gain_d = reset_gain;
    gain_good_d = gain_good;
    gain_d = gain;
    center_d = center;
    window_previous_d = window_previous;
    measuring_d = measuring;
    checking_d = checking;
    first_measure_d = first_measure;
    dividing_d = dividing;
    normalising_d = normalising;
    divide_count_d = divide_count;
    remainder_d = remainder;
    quotient_d = quotient;
    exponent_d = exponent;
    good_windows_d = good_windows;
    rejected_d = rejected;
    at_end_d = at_end;
    slow_fine_d = slow_fine;
    dither_d = dither;
    slow_count_d = slow_count;
    fast_gain_d = fast_gain;
    band_d = band;
    loop_closed_d = loop_closed;
    filter_restart_d = filter_restart;
    filter_preset_d = filter_preset;
    cal_fast_d = cal_fast;
    cal_slow_d = cal_slow;
    forced_d = forced;
    filt_fast_d = filt_fast;
    lock_d = lock;
    cal_fail_d = cal_fail;
    sum_op = SUM_KEEP;
    timer_clear = 1'b0;
    slow_op = SLOW_KEEP;
    if (hold) begin
      state_d = START;
      windows_d = '0;
      loop_closed_d = 1'b0;
      cal_fast_d = 1'b0;
      cal_slow_d = 1'b0;
      forced_d = 1'b0;
      filt_fast_d = 1'b0;
      lock_d = 1'b0;
      timer_clear = 1'b1;
    end else begin
      filter_restart_d = 1'b0;
      cal_fast_d = 1'b0;
      cal_slow_d = 1'b0;
      forced_d = cal_slow;

      // B with its fraction dithered into the decode's sixteenths
      {slow_count_d, dither_d} = {slow_fine[SLOW_BITS-1:REFRESH_FRACTION], dither}
                            + {11'd0, slow_fine[REFRESH_FRACTION-1:0]};

      // lock detector
      if (detecting) begin
        sum_op = SUM_WINDOW;
        if (timer[3:0] == 4'd0 && timer[10:4] != 7'd0) begin
          if (window_quiet && good_windows != 3'(LOCK_WINDOWS))
            good_windows_d = good_windows + 3'd1;
          else if (!window_quiet)
            good_windows_d = '0;
          if (window_quiet && good_windows == 3'(LOCK_WINDOWS - 1))
            lock_d = 1'b1;
        end
        if (!good && !forced_read)
          rejected_d = rejected == 3'(REJECTED_LIMIT) ? rejected : rejected + 3'd1;
        else
          rejected_d = '0;
      end else begin
        good_windows_d = '0;
        rejected_d = '0;
      end
      if (fine_at_end && loop_closed)
        at_end_d = at_end == 5'(AT_END_LIMIT) ? at_end : at_end + 5'd1;
      else
        at_end_d = '0;

      // refresh of B: one forced slow cycle a period
      if (lock && !lost) begin
        cal_slow_d = timer[7:0] == 8'(REFRESH_PERIOD - 1);
        if (forced_read && increment_valid && slow_in_range)
          slow_op = SLOW_STEP;
      end

      case (state)
        START: begin
          band_d = 5'(RESET_BAND);
          slow_op = SLOW_RESET;
          fast_gain_d = 11'(RESET_FAST_GAIN);
          loop_closed_d = 1'b0;
          filter_restart_d = 1'b1;
          filter_preset_d = 10'(RESET_FINE);
          filt_fast_d = 1'b1;
          tries_d = '0;
          steps_d = '0;
          sum_op = SUM_ZERO;
          read_failed_d = 1'b0;
          if (timer[4:0] == 5'd0) begin
            count_start_d = count;
            count_previous_d = count_delta;
            windows_d = windows == 2'd2 ? windows : windows + 2'd1;
          end
          if ((timer[4:0] == 5'd0 && windows == 2'd2 && (count_step == 8'd0 || count_step == 8'd1
                                                         || count_step == 8'hFF))
              || timer == 11'(START_LIMIT)) begin
            if (timer == 11'(START_LIMIT))
              cal_fail_d = 1'b1;
            filt_fast_d = 1'b0;
            windows_d = '0;
            timer_clear = 1'b1;
            state_d = CALIBRATE;
          end
        end

        CALIBRATE: begin
          filter_restart_d = 1'b1;
          // cal_slow is dropped while cal_fast is high, because pfd_window
          // gives neither line priority and both high leave the window near
          // half supply, which reads G_full about a tenth of its value.
          cal_fast_d = timer >= 11'(CAL_FAST_START) && timer < 11'(CAL_FAST_END);
          cal_slow_d = timer < 11'(CAL_SLOW_END) && !cal_fast_d;
          if (timer == 11'd0)
            slow_op = SLOW_ZERO;
          if (timer >= 11'(SLOW_SUM_START) && timer < 11'(SLOW_SUM_END)) begin
            slow_op = SLOW_READ;
            if (!increment_valid || increment[10:7] != 4'd0)
              read_failed_d = 1'b1;
          end
          if (timer == 11'(SLOW_SUM_END)) begin
            sum_op = SUM_ROUND;
            if (slow_fine < SLOW_BITS'(SLOW_COUNT_LEAST << REFRESH_FRACTION))
              read_failed_d = 1'b1;
          end
          if (timer >= 11'(FAST_SUM_START) && timer < 11'(FAST_SUM_END)) begin
            sum_op = SUM_NEXT;
            if (!increment_valid || increment[10])
              read_failed_d = 1'b1;
          end
          if (timer >= 11'(FAST_SUM_END) && timer < 11'(CAL_DECIDE))
            sum_op = SUM_NEXT;
          if (timer == 11'(CAL_DECIDE)) begin
            timer_clear = 1'b1;
            sum_op = SUM_ZERO;
            read_failed_d = 1'b0;
            if (read_failed || sum < 0 || sum[19] || sum[19:9] < 11'(FAST_GAIN_LEAST)) begin
              slow_op = SLOW_RESET;
              if (tries == 2'(CAL_TRIES) || !read_failed) begin
                cal_fail_d = 1'b1;
                tries_d = '0;
                state_d = SEARCH;
              end else
                tries_d = tries + 2'd1;
            end else begin
              fast_gain_d = sum[19:9];
              tries_d = '0;
              state_d = SEARCH;
            end
          end
        end

        SEARCH: begin
          loop_closed_d = 1'b0;
          filter_restart_d = 1'b1;
          filter_preset_d = 10'(RESET_FINE);
          if (timer == 11'd0 && search_bit == 3'd0) begin
            band_d = 5'(1 << (SEARCH_BITS - 1));
            search_bit_d = 3'(SEARCH_BITS);
            if (band_override) begin
              band_d = band_setting;
              search_bit_d = '0;
              state_d = COARSE;
            end
          end else if (timer == 11'(SEARCH_WAIT))
            count_start_d = count;
          else if (timer == 11'(SEARCH_WAIT + SEARCH_COUNT)) begin
            timer_clear = 1'b1;
            band_d = (count_delta > 8'(SEARCH_COUNT) ? band & ~(5'd1 << (search_bit - 3'd1)) : band)
                   | (search_bit == 3'd1 ? 5'd0 : 5'd1 << (search_bit - 3'd2));
            search_bit_d = search_bit - 3'd1;
            if (search_bit == 3'd1)
              state_d = COARSE;
          end
        end

        // Two counts at fine 128 and 896, then P = G_full x their difference
        // by repeated addition, which picks the reset gain code.
        COARSE: begin
          loop_closed_d = 1'b0;
          filter_restart_d = 1'b1;
          // fine goes back to the middle once the second count is taken
          filter_preset_d = timer < 11'(SEARCH_WAIT + COARSE_COUNT) ? 10'(COARSE_LOW_FINE)
                           : timer <= 11'(COARSE_END) ? 10'(COARSE_HIGH_FINE) : 10'(RESET_FINE);
          if (timer == 11'(SEARCH_WAIT) || timer == 11'(2 * SEARCH_WAIT + COARSE_COUNT))
            count_start_d = count;
          if (timer == 11'(SEARCH_WAIT + COARSE_COUNT))
            count_previous_d = count_delta;
          if (timer == 11'(COARSE_END)) begin
            count_previous_d = count_step;
            sum_op = SUM_ZERO;
          end
          if (timer > 11'(COARSE_END)) begin
            if (count_previous == 8'd0 || count_previous[7]) begin
              timer_clear = 1'b1;
              state_d = FIRST_LOCK;
              if (count_previous[7] || sum == 21'sd0) begin
                cal_fail_d = 1'b1;
                reset_gain_d = 8'(RESET_GAIN_1);
                gain_good_d = 8'(RESET_GAIN_1);
                coarse_index_d = 2'd1;
              end else begin
                reset_gain_d = picked_gain;
                gain_good_d = picked_gain;
                coarse_index_d = picked_index;
              end
            end else begin
              sum_op = SUM_NEXT;
              count_previous_d = count_previous - 8'd1;
            end
          end
        end

        FIRST_LOCK: begin
          gain_d = reset_gain;
          loop_closed_d = 1'b1;
          if (timer == 11'(FIRST_CYCLES) || at_end == 5'(AT_END_LIMIT)) begin
            timer_clear = 1'b1;
            at_end_d = '0;
            if (fine_near_end) begin
              loop_closed_d = 1'b0;
              if (steps == 2'(BAND_STEPS) || band_blocked) begin
                steps_d = '0;
                state_d = SEARCH;
              end else begin
                steps_d = steps + 2'd1;
                band_d = stepped_band;
                filter_restart_d = 1'b1;
                filter_preset_d = stepped_fine;
              end
            end else begin
              steps_d = '0;
              checking_d = 1'b0;
              measuring_d = 1'b0;
              tries_d = '0;
              refusals_d = '0;
              sum_op = SUM_ZERO;
              read_failed_d = 1'b0;
              state_d = GAIN;
              if (gain_override) begin
                gain_good_d = gain_setting;
                state_d = SETTLE;
              end
            end
          end
        end

        GAIN: begin
          if (!measuring) begin
            loop_closed_d = 1'b1;
            sum_op = SUM_WINDOW;
            if (timer[3:0] == 4'd0)
              window_previous_d = sum[15:0];
            if (timer[3:0] == 4'd0 && timer[10:5] != 6'd0 && !dividing && !normalising
                && window_quiet && still) begin
              // the integrator is the mean fine code once the error is still
              center_d = integral;
              measuring_d = 1'b1;
              sum_op = SUM_ZERO;
              if (checking)
                sum_op = SUM_CHECK;
              read_failed_d = 1'b0;
              timer_clear = 1'b1;
            end else if (timer == 11'(GAIN_WAIT_LIMIT)) begin
              timer_clear = 1'b1;
              tries_d = tries + 2'd1;
              if (tries == 2'(GAIN_TRIES)) begin
                cal_fail_d = 1'b1;
                state_d = SETTLE;
              end
            end
          end else begin
            if (timer == 11'd0 || timer == 11'(GAIN_STEP_CYCLES) || timer == 11'(2 * GAIN_STEP_CYCLES)) begin
              loop_closed_d = 1'b0;
              filter_restart_d = 1'b1;
              filter_preset_d = timer == 11'd0 ? center - 10'(GAIN_STEP)
                              : timer == 11'(GAIN_STEP_CYCLES) ? center + 10'(GAIN_STEP) : center;
            end
            if (timer >= 11'(GAIN_SUM_START) && timer < 11'(GAIN_SUM_END)) begin
              sum_op = SUM_NEXT;
              if (!good)
                read_failed_d = 1'b1;
            end
            if (timer == 11'(GAIN_SUM_END)) begin
              measuring_d = 1'b0;
              loop_closed_d = 1'b1;
              filter_restart_d = 1'b1;
              filter_preset_d = center;
              timer_clear = 1'b1;
              if (read_failed) begin
                tries_d = tries + 2'd1;
                if (tries == 2'(GAIN_TRIES)) begin
                  cal_fail_d = 1'b1;
                  state_d = SETTLE;
                end
              end else if (!checking && (sum[20] || sum == 21'sd0)) begin
                refusals_d = refusals + 2'd1;
                if (refusals == 2'(GAIN_REFUSALS)) begin
                  cal_fail_d = 1'b1;
                  state_d = SETTLE;
                end
              end else if (!checking) begin
                if (sum < 21'(PLANT_LEAST) || sum > 21'(PLANT_MOST)) begin
                  cal_fail_d = 1'b1;
                  state_d = SETTLE;
                end else begin
                  first_measure_d = sum[14:0];
                  dividing_d = 1'b1;
                  divide_count_d = 4'(DIVIDE_CYCLES - 1);
                  remainder_d = 16'(KP_NUMERATOR >> 13);
                  quotient_d = '0;
                end
              end else begin
                checking_d = 1'b0;
                if (magnitude <= 21'(tolerance)) begin
                  gain_good_d = gain;
                  cal_fail_d = 1'b0;
                  state_d = SETTLE;
                end else if (tries == 2'(GAIN_TRIES)) begin
                  cal_fail_d = 1'b1;
                  state_d = SETTLE;
                end else begin
                  tries_d = tries + 2'd1;
                  gain_d = reset_gain;
                end
              end
            end
          end

          // one quotient bit a cycle, then a left shift a cycle until the top bit is set
          if (dividing) begin
            remainder_d = trial[16] ? {remainder[14:0], numerator_bit} : trial[15:0];
            quotient_d = {quotient[11:0], !trial[16]};
            divide_count_d = divide_count - 4'd1;
            if (divide_count == 4'd0) begin
              dividing_d = 1'b0;
              normalising_d = 1'b1;
              exponent_d = 4'd9;
            end
          end
          if (normalising) begin
            if (quotient[12] || exponent == 4'd0) begin
              normalising_d = 1'b0;
              gain_d = quotient_code;
              checking_d = 1'b1;
            end else begin
              quotient_d = quotient << 1;
              exponent_d = exponent - 4'd1;
            end
          end
        end

        SETTLE: begin
          gain_d = gain_good;
          loop_closed_d = 1'b1;
          if (timer == 11'd0)
            lock_d = 1'b0;
          if (timer == 11'(SETTLE_CYCLES)) begin
            timer_clear = 1'b1;
            state_d = TRACK;
          end
        end

        // Four rejected reads in a row leave track before lock too, because a
        // loop that enters track more than 8 states off its lock point would
        // otherwise hold fine until the track limit.
        TRACK: begin
          if (lost || rejected == 3'(REJECTED_LIMIT) || (!lock && timer == 11'(TRACK_LIMIT))
              || at_end == 5'(AT_END_LIMIT)) begin
            lock_d = 1'b0;
            timer_clear = 1'b1;
            at_end_d = '0;
            state_d = FIRST_LOCK;
            if (fine_near_end && steps != 2'(BAND_STEPS) && !band_blocked) begin
              steps_d = steps + 2'd1;
              band_d = stepped_band;
              filter_restart_d = 1'b1;
              filter_preset_d = stepped_fine;
            end else if (fine_near_end) begin
              steps_d = '0;
              state_d = SEARCH;
            end
          end
        end

        default: state_d = START;
      endcase

      // Fine at an end for 16 cycles steps the band in the gain calibration
      // and the settle step too, as it does in first lock and track.
      if ((state == GAIN || state == SETTLE) && at_end == 5'(AT_END_LIMIT)) begin
        timer_clear   = 1'b1;
        at_end_d      = '0;
        loop_closed_d = 1'b0;
        measuring_d   = 1'b0;
        dividing_d    = 1'b0;
        normalising_d = 1'b0;
        state_d       = FIRST_LOCK;
        if (steps == 2'(BAND_STEPS) || band_blocked) begin
          steps_d = '0;
          state_d = SEARCH;
        end else begin
          steps_d          = steps + 2'd1;
          band_d           = stepped_band;
          filter_restart_d = 1'b1;
          filter_preset_d  = stepped_fine;
        end
      end

      // every deliberate step clears lock
      if (state != TRACK)
        lock_d = 1'b0;
    end

    timer_d = timer_clear ? 11'd0 : timer + 11'd1;

    case (sum_op)
      SUM_NEXT:   sum_d = sum_next;
      SUM_ZERO:   sum_d = '0;
      SUM_CHECK:  sum_d = ~21'(first_measure);
      SUM_ROUND:  sum_d = 21'sd256;
      SUM_WINDOW: sum_d = timer[3:0] == 4'd0 ? 21'(error_now) : sum_next;
      default:    sum_d = sum;
    endcase

    case (slow_op)
      SLOW_RESET: slow_fine_d = SLOW_BITS'(RESET_SLOW_COUNT) << REFRESH_FRACTION;
      SLOW_ZERO:  slow_fine_d = '0;
      SLOW_READ:  slow_fine_d = slow_fine + SLOW_BITS'({increment[6:0], 5'd0});
      SLOW_STEP:  slow_fine_d = slow_fine + SLOW_BITS'(slow_clipped >>> REFRESH_WEIGHT_SHIFT);
      default:    slow_fine_d = slow_fine;
    endcase
  end

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      state           <= START;
      timer           <= '0;
      sum             <= '0;
      tries           <= '0;
      refusals        <= '0;
      steps           <= '0;
      windows         <= '0;
      search_bit      <= '0;
      count_start     <= '0;
      count_previous  <= '0;
      read_failed     <= 1'b0;
      coarse_index    <= 2'd1;
      reset_gain      <= 8'(RESET_GAIN_1);
      gain_good       <= 8'(RESET_GAIN_1);
      gain            <= 8'(RESET_GAIN_1);
      center          <= '0;
      window_previous <= '0;
      measuring       <= 1'b0;
      checking        <= 1'b0;
      first_measure   <= '0;
      dividing        <= 1'b0;
      normalising     <= 1'b0;
      divide_count    <= '0;
      remainder       <= '0;
      quotient        <= '0;
      exponent        <= '0;
      good_windows    <= '0;
      rejected        <= '0;
      at_end          <= '0;
      slow_fine       <= SLOW_BITS'(RESET_SLOW_COUNT) << REFRESH_FRACTION;
      dither          <= '0;
      slow_count      <= 11'(RESET_SLOW_COUNT);
      fast_gain       <= 11'(RESET_FAST_GAIN);
      band            <= 5'(RESET_BAND);
      loop_closed     <= 1'b0;
      filter_restart  <= 1'b0;
      filter_preset   <= 10'(RESET_FINE);
      cal_fast        <= 1'b0;
      cal_slow        <= 1'b0;
      forced          <= 1'b0;
      filt_fast       <= 1'b0;
      lock            <= 1'b0;
      cal_fail        <= 1'b0;
    end else begin
      state <= state_d;
      timer <= timer_d;
      sum <= sum_d;
      tries <= tries_d;
      refusals <= refusals_d;
      steps <= steps_d;
      windows <= windows_d;
      search_bit <= search_bit_d;
      count_start <= count_start_d;
      count_previous <= count_previous_d;
      read_failed <= read_failed_d;
      coarse_index <= coarse_index_d;
      reset_gain <= reset_gain_d;
      gain_good <= gain_good_d;
      gain <= gain_d;
      center <= center_d;
      window_previous <= window_previous_d;
      measuring <= measuring_d;
      checking <= checking_d;
      first_measure <= first_measure_d;
      dividing <= dividing_d;
      normalising <= normalising_d;
      divide_count <= divide_count_d;
      remainder <= remainder_d;
      quotient <= quotient_d;
      exponent <= exponent_d;
      good_windows <= good_windows_d;
      rejected <= rejected_d;
      at_end <= at_end_d;
      slow_fine <= slow_fine_d;
      dither <= dither_d;
      slow_count <= slow_count_d;
      fast_gain <= fast_gain_d;
      band <= band_d;
      loop_closed <= loop_closed_d;
      filter_restart <= filter_restart_d;
      filter_preset <= filter_preset_d;
      cal_fast <= cal_fast_d;
      cal_slow <= cal_slow_d;
      forced <= forced_d;
      filt_fast <= filt_fast_d;
      lock <= lock_d;
      cal_fail <= cal_fail_d;
    end

  assign setpoint        = 16'((12'(fast_gain) + 12'(SETPOINT_ROUND)) >> SETPOINT_SHIFT);
  assign narrow          = state == TRACK;
  assign calibrated_slow = slow_fine[SLOW_BITS-1:REFRESH_FRACTION];

endmodule
