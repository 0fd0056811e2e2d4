// Constants of the loop logic, also read by the Python model

package mayro_pkg;

  // reset codes
  localparam int RESET_BAND = 16;
  localparam int RESET_FINE = 512;
  localparam int RESET_SLOW_COUNT = 312;
  localparam int RESET_FAST_GAIN = 330;

  // The reset gain code is picked by the coarse plant gain P = G_full x (count at
  // fine 896 - count at fine 128), which is 98304 g_p. Each code holds 45 degrees
  // of phase margin with the four-cycle delay over its part of g_p, 10% beyond
  // the limits included. Codes are {shift, mantissa}.
  localparam int COARSE_LIMIT_LOW = 3932;
  localparam int COARSE_LIMIT_HIGH = 9830;
  localparam int RESET_GAIN_WEAK = 8'h8C;
  localparam int RESET_GAIN_MIDDLE = 8'h7A;
  localparam int RESET_GAIN_STRONG = 8'h68;

  // set-point, (G_full + 2) >> 2 in sixteenths of an LSB, which is G_full / 64 LSB
  localparam int SETPOINT_ROUND = 2;
  localparam int SETPOINT_SHIFT = 2;

  // range limits, in sixteenths of a state
  localparam int WIDE_MARGIN = 32;
  localparam int NARROW_RANGE = 128;
  localparam int FAST_GAIN_LEAST = 128;
  localparam int SLOW_COUNT_LEAST = 32;
  localparam int PLANT_LEAST = 918;
  localparam int PLANT_MOST = 16384;

  // start
  localparam int START_WINDOW = 32;
  localparam int START_LIMIT = 1023;

  // TDC calibration timer
  localparam int CAL_SLOW_END = 71;
  localparam int CAL_FAST_START = 35;
  localparam int CAL_FAST_END = 67;
  localparam int SLOW_SUM_START = 4;
  localparam int SLOW_SUM_END = 36;
  localparam int FAST_SUM_START = 38;
  localparam int FAST_SUM_END = 71;
  localparam int CAL_DECIDE = 104;
  localparam int CAL_TRIES = 2;

  // band search and coarse gain
  localparam int SEARCH_WAIT = 8;
  localparam int SEARCH_COUNT = 64;
  localparam int SEARCH_BITS = 5;
  localparam int COARSE_COUNT = 128;
  localparam int COARSE_LOW_FINE = 128;
  localparam int COARSE_HIGH_FINE = 896;

  // first lock and band steps
  localparam int FIRST_CYCLES = 256;
  localparam int BAND_STEP = 224;
  localparam int BAND_STEPS = 2;

  // gain calibration
  localparam int GAIN_STEP = 32;
  localparam int GAIN_STEP_CYCLES = 16;
  localparam int GAIN_SUM_START = 6;
  localparam int GAIN_SUM_END = 38;
  localparam int GAIN_ADD_START = 14;
  localparam int GAIN_ADD_END = 30;
  localparam int GAIN_WAIT_LIMIT = 511;
  localparam int GAIN_TRIES = 2;
  localparam int GAIN_REFUSALS = 3;
  localparam int QUIET_SUM = 512;
  localparam int STILL_CHANGE = 64;
  localparam int KP_NUMERATOR = 7381975;
  localparam int DIVIDE_CYCLES = 13;

  // settle, track and lock detection
  localparam int SETTLE_CYCLES = 150;
  localparam int TRACK_LIMIT = 1500;
  localparam int LOCK_WINDOW = 16;
  localparam int LOCK_WINDOWS = 4;
  localparam int REJECTED_LIMIT = 4;
  localparam int AT_END_LIMIT = 16;

  // in-track refresh of B, kept with this many fraction bits below a sixteenth
  localparam int REFRESH_PERIOD = 256;
  localparam int REFRESH_FRACTION = 6;
  localparam int REFRESH_WEIGHT_SHIFT = 6;

endpackage
