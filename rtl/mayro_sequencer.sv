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
  logic signed [15:0] error_held;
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
  logic [13:0] fine_sum;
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
  logic [7:0]  blank;
  logic [3:0]  window;
  logic        window_full;
  logic [2:0]  good_windows;
  logic [2:0]  rejected;
  logic [4:0]  at_end;
  logic [7:0]  refresh;
  logic [SLOW_BITS-1:0] slow_fine;
  logic [REFRESH_FRACTION-1:0] dither;

  // held error
  logic signed [15:0] error_now;
  assign error_now = !good ? error_held
                   : error > 17'sd32767 ? 16'sh7FFF
                   : error < -17'sd32768 ? 16'sh8000
                   : error[15:0];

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
  logic [8:0]  still_limit;
  logic        still;
  logic        detecting;
  logic        lost;

  assign window_quiet  = sum >= -21'sd512 && sum <= 21'sd512;
  assign window_loud   = sum > $signed({6'd0, fast_gain, 4'd0}) || sum < -$signed({6'd0, fast_gain, 4'd0});
  assign window_change = sum[15:0] - window_previous;
  assign still_limit   = 9'(STILL_CHANGE) << coarse_index;
  assign still         = window_change >= -$signed({7'd0, still_limit})
                      && window_change <= $signed({7'd0, still_limit});
  assign detecting     = state == TRACK && blank == 8'd0;
  assign lost          = lock && ((window == 4'd0 && window_full && window_loud)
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
  assign slow_in_range = slow_step > -$signed((SLOW_BITS+2)'(8 << 10))
                      && slow_step < $signed((SLOW_BITS+2)'(8 << 10))
                      && increment[10:7] == 4'd0;
  assign slow_clipped  = slow_step > $signed((SLOW_BITS+2)'(1 << 10)) ? (SLOW_BITS+2)'(1 << 10)
                       : slow_step < -$signed((SLOW_BITS+2)'(1 << 10)) ? -(SLOW_BITS+2)'(1 << 10)
                       : slow_step;

  // division step and rounding of the quotient to a gain code
  logic [16:0] trial;
  logic        numerator_bit;
  logic [4:0]  rounded;
  logic [7:0]  quotient_code;
  assign numerator_bit = KP_NUMERATOR[12 - divide_count];
  assign trial         = {remainder, numerator_bit} - {2'b00, first_measure};
  assign rounded       = {1'b0, quotient[12:9]} + 5'(quotient[8]);
  assign quotient_code = rounded[4] ? {exponent + 4'd1, 4'd8} : {exponent, rounded[3:0]};

  // coarse gain table
  logic [7:0]  picked_gain;
  logic [1:0]  picked_index;
  always_comb
    if (sum < 21'(COARSE_LIMIT_LOW)) begin
      picked_gain  = 8'(RESET_GAIN_WEAK);
      picked_index = 2'd2;
    end else if (sum < 21'(COARSE_LIMIT_HIGH)) begin
      picked_gain  = 8'(RESET_GAIN_MIDDLE);
      picked_index = 2'd1;
    end else begin
      picked_gain  = 8'(RESET_GAIN_STRONG);
      picked_index = 2'd0;
    end

  // check within 10% of the first measurement
  logic [14:0] tolerance;
  logic signed [20:0] check_error;
  assign tolerance   = (first_measure >> 4) + (first_measure >> 5) + (first_measure >> 8) + (first_measure >> 9);
  assign check_error = sum - $signed({6'd0, first_measure});

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      state           <= START;
      timer           <= '0;
      error_held      <= '0;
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
      reset_gain      <= 8'(RESET_GAIN_MIDDLE);
      gain_good       <= 8'(RESET_GAIN_MIDDLE);
      gain            <= 8'(RESET_GAIN_MIDDLE);
      center          <= '0;
      fine_sum        <= '0;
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
      blank           <= 8'(BLANK_CYCLES);
      window          <= '0;
      window_full     <= 1'b0;
      good_windows    <= '0;
      rejected        <= '0;
      at_end          <= '0;
      refresh         <= '0;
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
    end else if (hold) begin
      state       <= START;
      timer       <= '0;
      windows     <= '0;
      loop_closed <= 1'b0;
      cal_fast    <= 1'b0;
      cal_slow    <= 1'b0;
      forced      <= 1'b0;
      filt_fast   <= 1'b0;
      lock        <= 1'b0;
    end else begin
      timer          <= timer + 11'd1;
      error_held     <= error_now;
      filter_restart <= 1'b0;
      cal_fast       <= 1'b0;
      cal_slow       <= 1'b0;
      forced         <= cal_slow;
      if (blank != 8'd0)
        blank <= blank - 8'd1;

      // B with its fraction dithered into the decode's sixteenths
      {slow_count, dither} <= {slow_fine[SLOW_BITS-1:REFRESH_FRACTION], dither}
                            + {11'd0, slow_fine[REFRESH_FRACTION-1:0]};

      // lock detector
      if (detecting) begin
        window <= window + 4'd1;
        sum    <= window == 4'd0 ? 21'(error_now) : sum_next;
        if (window == 4'd15)
          window_full <= 1'b1;
        if (window == 4'd0 && window_full) begin
          if (window_quiet && good_windows != 3'(LOCK_WINDOWS))
            good_windows <= good_windows + 3'd1;
          else if (!window_quiet)
            good_windows <= '0;
          if (window_quiet && good_windows == 3'(LOCK_WINDOWS - 1))
            lock <= 1'b1;
        end
        if (!good && !forced_read)
          rejected <= rejected == 3'(REJECTED_LIMIT) ? rejected : rejected + 3'd1;
        else
          rejected <= '0;
      end else begin
        window       <= '0;
        window_full  <= 1'b0;
        good_windows <= '0;
        rejected     <= '0;
      end
      if (fine_at_end && loop_closed)
        at_end <= at_end == 5'(AT_END_LIMIT) ? at_end : at_end + 5'd1;
      else
        at_end <= '0;

      // refresh of B: one forced slow cycle a period
      if (lock && !lost) begin
        refresh  <= refresh + 8'd1;
        cal_slow <= refresh == 8'(REFRESH_PERIOD - 1);
        if (forced_read && increment_valid && slow_in_range)
          slow_fine <= slow_fine + SLOW_BITS'(slow_clipped >>> REFRESH_WEIGHT_SHIFT);
      end else
        refresh <= '0;

      case (state)
        START: begin
          band          <= 5'(RESET_BAND);
          slow_fine     <= SLOW_BITS'(RESET_SLOW_COUNT) << REFRESH_FRACTION;
          fast_gain     <= 11'(RESET_FAST_GAIN);
          loop_closed   <= 1'b0;
          filter_restart <= 1'b1;
          filter_preset <= 10'(RESET_FINE);
          filt_fast     <= 1'b1;
          tries         <= '0;
          steps         <= '0;
          sum           <= '0;
          read_failed   <= 1'b0;
          if (timer[4:0] == 5'd0) begin
            count_start    <= count;
            count_previous <= count_delta;
            windows        <= windows == 2'd2 ? windows : windows + 2'd1;
          end
          if ((timer[4:0] == 5'd0 && windows == 2'd2 && (count_step == 8'd0 || count_step == 8'd1
                                                         || count_step == 8'hFF))
              || timer == 11'(START_LIMIT)) begin
            if (timer == 11'(START_LIMIT))
              cal_fail <= 1'b1;
            filt_fast <= 1'b0;
            windows   <= '0;
            timer     <= '0;
            state     <= CALIBRATE;
          end
        end

        CALIBRATE: begin
          filter_restart <= 1'b1;
          cal_slow       <= timer < 11'(CAL_SLOW_END);
          cal_fast       <= timer >= 11'(CAL_FAST_START) && timer < 11'(CAL_FAST_END);
          if (timer == 11'd0)
            slow_fine <= '0;
          if (timer >= 11'(SLOW_SUM_START) && timer < 11'(SLOW_SUM_END)) begin
            slow_fine <= slow_fine + SLOW_BITS'({increment[6:0], 5'd0});
            if (!increment_valid || increment[10:7] != 4'd0)
              read_failed <= 1'b1;
          end
          if (timer == 11'(SLOW_SUM_END)) begin
            sum <= 21'sd256;
            if (slow_fine < SLOW_BITS'(SLOW_COUNT_LEAST << REFRESH_FRACTION))
              read_failed <= 1'b1;
          end
          if (timer >= 11'(FAST_SUM_START) && timer < 11'(FAST_SUM_END)) begin
            sum <= sum_next;
            if (!increment_valid || increment[10])
              read_failed <= 1'b1;
          end
          if (timer >= 11'(FAST_SUM_END) && timer < 11'(CAL_DECIDE))
            sum <= sum_next;
          if (timer == 11'(CAL_DECIDE)) begin
            timer       <= '0;
            sum         <= '0;
            read_failed <= 1'b0;
            if (read_failed || sum < 0 || sum[19] || sum[19:9] < 11'(FAST_GAIN_LEAST)) begin
              slow_fine <= SLOW_BITS'(RESET_SLOW_COUNT) << REFRESH_FRACTION;
              if (tries == 2'(CAL_TRIES) || !read_failed) begin
                cal_fail <= 1'b1;
                tries    <= '0;
                state    <= SEARCH;
              end else
                tries <= tries + 2'd1;
            end else begin
              fast_gain <= sum[19:9];
              tries     <= '0;
              state     <= SEARCH;
            end
          end
        end

        SEARCH: begin
          loop_closed    <= 1'b0;
          filter_restart <= 1'b1;
          filter_preset  <= 10'(RESET_FINE);
          if (timer == 11'd0 && search_bit == 3'd0) begin
            band       <= 5'(1 << (SEARCH_BITS - 1));
            search_bit <= 3'(SEARCH_BITS);
            if (band_override) begin
              band       <= band_setting;
              search_bit <= '0;
              state      <= COARSE;
            end
          end else if (timer == 11'(SEARCH_WAIT))
            count_start <= count;
          else if (timer == 11'(SEARCH_WAIT + SEARCH_COUNT)) begin
            timer <= '0;
            band  <= (count_delta > 8'(SEARCH_COUNT) ? band & ~(5'd1 << (search_bit - 3'd1)) : band)
                   | (search_bit == 3'd1 ? 5'd0 : 5'd1 << (search_bit - 3'd2));
            search_bit <= search_bit - 3'd1;
            if (search_bit == 3'd1)
              state <= COARSE;
          end
        end

        // Two counts at fine 128 and 896, then P = G_full x their difference
        // by repeated addition, which picks the reset gain code.
        COARSE: begin
          loop_closed    <= 1'b0;
          filter_restart <= 1'b1;
          filter_preset  <= timer < 11'(SEARCH_WAIT + COARSE_COUNT) ? 10'(COARSE_LOW_FINE)
                                                                   : 10'(COARSE_HIGH_FINE);
          if (timer == 11'(SEARCH_WAIT) || timer == 11'(2 * SEARCH_WAIT + COARSE_COUNT))
            count_start <= count;
          if (timer == 11'(SEARCH_WAIT + COARSE_COUNT))
            count_previous <= count_delta;
          if (timer == 11'(COARSE_END)) begin
            count_previous <= count_step;
            sum            <= '0;
          end
          if (timer > 11'(COARSE_END)) begin
            if (count_previous == 8'd0 || count_previous[7]) begin
              timer <= '0;
              state <= FIRST_LOCK;
              if (count_previous[7] || sum == 21'sd0) begin
                cal_fail     <= 1'b1;
                reset_gain   <= 8'(RESET_GAIN_MIDDLE);
                gain_good    <= 8'(RESET_GAIN_MIDDLE);
                coarse_index <= 2'd1;
              end else begin
                reset_gain   <= picked_gain;
                gain_good    <= picked_gain;
                coarse_index <= picked_index;
              end
            end else begin
              sum            <= sum_next;
              count_previous <= count_previous - 8'd1;
            end
          end
        end

        FIRST_LOCK: begin
          gain        <= reset_gain;
          loop_closed <= 1'b1;
          if (timer == 11'(FIRST_CYCLES) || at_end == 5'(AT_END_LIMIT)) begin
            timer <= '0;
            if (fine_near_end) begin
              loop_closed <= 1'b0;
              if (steps == 2'(BAND_STEPS) || band_blocked) begin
                steps <= '0;
                state <= SEARCH;
              end else begin
                steps          <= steps + 2'd1;
                band           <= stepped_band;
                filter_restart <= 1'b1;
                filter_preset  <= stepped_fine;
              end
            end else begin
              steps       <= '0;
              checking    <= 1'b0;
              measuring   <= 1'b0;
              tries       <= '0;
              refusals    <= '0;
              sum         <= '0;
              read_failed <= 1'b0;
              state       <= GAIN;
              if (gain_override) begin
                gain_good <= gain_setting;
                state     <= SETTLE;
              end
            end
          end
        end

        GAIN: begin
          if (!measuring) begin
            loop_closed <= 1'b1;
            fine_sum    <= timer[3:0] == 4'd0 ? 14'(fine) : fine_sum + 14'(fine);
            sum         <= timer[3:0] == 4'd0 ? 21'(error_now) : sum_next;
            if (timer[3:0] == 4'd0)
              window_previous <= sum[15:0];
            if (timer[3:0] == 4'd0 && timer[10:5] != 6'd0 && !dividing && !normalising
                && window_quiet && still) begin
              center      <= fine_sum[13:4];
              measuring   <= 1'b1;
              sum         <= '0;
              read_failed <= 1'b0;
              timer       <= '0;
            end else if (timer == 11'(GAIN_WAIT_LIMIT)) begin
              timer <= '0;
              tries <= tries + 2'd1;
              if (tries == 2'(GAIN_TRIES)) begin
                cal_fail <= 1'b1;
                state    <= SETTLE;
              end
            end
          end else begin
            if (timer == 11'd0 || timer == 11'(GAIN_STEP_CYCLES) || timer == 11'(2 * GAIN_STEP_CYCLES)) begin
              loop_closed    <= 1'b0;
              filter_restart <= 1'b1;
              filter_preset  <= timer == 11'd0 ? center - 10'(GAIN_STEP)
                              : timer == 11'(GAIN_STEP_CYCLES) ? center + 10'(GAIN_STEP) : center;
            end
            if (timer >= 11'(GAIN_SUM_START) && timer < 11'(GAIN_SUM_END)) begin
              sum <= sum_next;
              if (!good)
                read_failed <= 1'b1;
            end
            if (timer == 11'(GAIN_SUM_END)) begin
              measuring      <= 1'b0;
              loop_closed    <= 1'b1;
              filter_restart <= 1'b1;
              filter_preset  <= center;
              timer          <= '0;
              if (read_failed) begin
                tries <= tries + 2'd1;
                if (tries == 2'(GAIN_TRIES)) begin
                  cal_fail <= 1'b1;
                  state    <= SETTLE;
                end
              end else if (sum <= 21'sd0) begin
                refusals <= refusals + 2'd1;
                if (refusals == 2'(GAIN_REFUSALS)) begin
                  cal_fail <= 1'b1;
                  state    <= SETTLE;
                end
              end else if (!checking) begin
                if (sum < 21'(PLANT_LEAST) || sum > 21'(PLANT_MOST)) begin
                  cal_fail <= 1'b1;
                  state    <= SETTLE;
                end else begin
                  first_measure <= sum[14:0];
                  dividing      <= 1'b1;
                  divide_count  <= '0;
                  remainder     <= 16'(KP_NUMERATOR >> 13);
                  quotient      <= '0;
                end
              end else begin
                checking <= 1'b0;
                if (check_error >= -$signed({6'd0, tolerance}) && check_error <= $signed({6'd0, tolerance})) begin
                  gain_good <= gain;
                  cal_fail  <= 1'b0;
                  state     <= SETTLE;
                end else if (tries == 2'(GAIN_TRIES)) begin
                  cal_fail <= 1'b1;
                  state    <= SETTLE;
                end else begin
                  tries <= tries + 2'd1;
                  gain  <= reset_gain;
                end
              end
            end
          end

          // one quotient bit a cycle, then a left shift a cycle until the top bit is set
          if (dividing) begin
            remainder    <= trial[16] ? {remainder[14:0], numerator_bit} : trial[15:0];
            quotient     <= {quotient[11:0], !trial[16]};
            divide_count <= divide_count + 4'd1;
            if (divide_count == 4'(DIVIDE_CYCLES - 1)) begin
              dividing    <= 1'b0;
              normalising <= 1'b1;
              exponent    <= 4'd9;
            end
          end
          if (normalising) begin
            if (quotient[12] || exponent == 4'd0) begin
              normalising <= 1'b0;
              gain        <= quotient_code;
              checking    <= 1'b1;
            end else begin
              quotient <= quotient << 1;
              exponent <= exponent - 4'd1;
            end
          end
        end

        SETTLE: begin
          gain        <= gain_good;
          loop_closed <= 1'b1;
          if (timer == 11'd0) begin
            lock  <= 1'b0;
            blank <= 8'(BLANK_CYCLES);
          end
          if (timer == 11'(SETTLE_CYCLES)) begin
            timer <= '0;
            state <= TRACK;
          end
        end

        TRACK: begin
          if (lock)
            timer <= '0;
          if (lost || (!lock && timer == 11'(TRACK_LIMIT)) || at_end == 5'(AT_END_LIMIT)) begin
            lock  <= 1'b0;
            timer <= '0;
            state <= FIRST_LOCK;
            if (fine_near_end && steps != 2'(BAND_STEPS) && !band_blocked) begin
              steps          <= steps + 2'd1;
              band           <= stepped_band;
              filter_restart <= 1'b1;
              filter_preset  <= stepped_fine;
            end else if (fine_near_end) begin
              steps <= '0;
              state <= SEARCH;
            end
          end
        end

        default: state <= START;
      endcase

      // every deliberate step clears lock and blanks the detector
      if (state != TRACK) begin
        lock <= 1'b0;
        if (state != SETTLE)
          blank <= 8'(BLANK_CYCLES);
      end
    end

  assign setpoint        = 16'((12'(fast_gain) + 12'(SETPOINT_ROUND)) >> SETPOINT_SHIFT);
  assign narrow          = state == TRACK;
  assign calibrated_slow = slow_fine[SLOW_BITS-1:REFRESH_FRACTION];

endmodule
