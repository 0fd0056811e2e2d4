"""The loop from reset: plant, decode, PI filter and the start-up sequencer, one reference cycle a step.

Logic follows mayro_sequencer, mayro_tdc_decode, mayro_pi_filter and mayro_frequency_counter
register by register on the reference's falling edge, and takes every constant from mayro_pkg,
so the cycle counts here are the RTL's. The lockstep case of the logic bench compares the two.
"""

import copy
import math
from dataclasses import dataclass, field

import numpy

from . import constants as C
from .parameters import T_REF, Gain, ParameterError
from .simulate import FRACTION, dither, filter_step

RESET_BAND = C.RESET_BAND
RESET_FINE = C.RESET_FINE
REFRESH_PERIOD = C.REFRESH_PERIOD
SLOW_BITS = 11 + C.REFRESH_FRACTION
COARSE_END = 2 * (C.SEARCH_WAIT + C.COARSE_COUNT)
RING_MODULUS = 14 * 128

START, CALIBRATE, SEARCH, COARSE, FIRST_LOCK, GAIN, SETTLE, TRACK = range(8)
STATE_NAMES = {START: "start", CALIBRATE: "TDC calibration", SEARCH: "band search", COARSE: "coarse gain",
               FIRST_LOCK: "first lock", GAIN: "gain calibration", SETTLE: "settle", TRACK: "track"}


def signed(value, bits):
    value &= (1 << bits) - 1
    return value - (1 << bits) if value >> (bits - 1) else value


def code_gain(code):
    """A gain code {shift, mantissa} as a Gain."""
    return Gain(code & 0xF, code >> 4)


def quotient_code(quotient):
    """The sequencer's rounding of a 13-bit quotient to {shift, mantissa}, by left shifts from shift 9."""
    exponent = 9
    while not quotient >> 12 & 1 and exponent:
        quotient = (quotient << 1) & 0x1FFF
        exponent -= 1
    rounded = (quotient >> 9) + (quotient >> 8 & 1)
    if rounded & 0x10:
        return ((exponent + 1) << 4) | 8
    return (exponent << 4) | rounded


def calibrated_gain(plant_sum):
    """The gain code that the restoring division gives for S = 65536 g_p."""
    return quotient_code((C.KP_NUMERATOR // plant_sum) & 0x1FFF)


def coarse_pick(product):
    """Reset gain code and table index for P = 98304 g_p."""
    index = sum(product >= limit for limit in (C.COARSE_LIMIT_1, C.COARSE_LIMIT_2, C.COARSE_LIMIT_3))
    return RESET_GAINS[index], index


RESET_GAINS = (C.RESET_GAIN_0, C.RESET_GAIN_1, C.RESET_GAIN_2, C.RESET_GAIN_3)


def ones(value):
    """Ones' complement magnitude, -x - 1 for negative x, as the RTL takes it."""
    return ~value if value < 0 else value


def setpoint_of(fast):
    return (fast + C.SETPOINT_ROUND) >> C.SETPOINT_SHIFT


RESET_SETPOINT = setpoint_of(C.RESET_FAST_GAIN)


class Logic:
    """Registers of the logic on the falling edge. step() reads the old values and writes the new."""

    def __init__(self):
        # decode
        self.word = None
        self.word_forced = False
        self.state_previous = 0
        self.phase_previous = 0
        self.phase_valid = False
        self.offset_learned = False
        self.increment = 0
        self.increment_valid = False
        self.good = False
        self.forced_read = False
        self.reject = False
        self.error = 0

        # filter
        self.integrator = RESET_FINE << FRACTION
        self.residue = 0
        self.fine = RESET_FINE
        self.filter_gain = C.RESET_GAIN_1

        # frequency counter synchroniser
        self.count_first = 0
        self.count = 0

        # sequencer
        self.state = START
        self.timer = 0
        self.sum = 0
        self.tries = 0
        self.refusals = 0
        self.steps = 0
        self.windows = 0
        self.search_bit = 0
        self.count_start = 0
        self.count_previous = 0
        self.read_failed = False
        self.coarse_index = 1
        self.reset_gain = C.RESET_GAIN_1
        self.gain_good = C.RESET_GAIN_1
        self.gain = C.RESET_GAIN_1
        self.center = 0
        self.window_previous = 0
        self.measuring = False
        self.checking = False
        self.first_measure = 0
        self.dividing = False
        self.normalising = False
        self.divide_count = 0
        self.remainder = 0
        self.quotient = 0
        self.exponent = 0
        self.good_windows = 0
        self.rejected = 0
        self.at_end = 0
        self.slow_fine = C.RESET_SLOW_COUNT << C.REFRESH_FRACTION
        self.dither = 0
        self.slow_count = C.RESET_SLOW_COUNT
        self.fast_gain = C.RESET_FAST_GAIN
        self.band = RESET_BAND
        self.loop_closed = False
        self.filter_restart = False
        self.filter_preset = RESET_FINE
        self.cal_fast = False
        self.cal_slow = False
        self.forced = False
        self.filt_fast = False
        self.lock = False
        self.cal_fail = False

        # register inputs
        self.band_override = False
        self.band_setting = 0
        self.gain_override = False
        self.gain_setting = 0

        # what the sequencer measured, for the report
        self.plant_sums = []
        self.coarse_product = None
        self.tdc_calibration = None
        self.band_steps = 0
        self.lock_cycle = None

    @property
    def setpoint(self):
        return setpoint_of(self.fast_gain)

    @property
    def calibrated_slow(self):
        return self.slow_fine >> C.REFRESH_FRACTION

    # one falling edge

    def step(self, phase, sign, edges, cycle):
        old = copy.copy(self)
        self._decode(old)
        self._filter(old)
        self.filter_gain = old.gain
        self._sequence(old, cycle)
        self.word = (phase, sign)
        self.word_forced = old.forced
        self.count_first = edges & 0xFF
        self.count = old.count_first

    def _decode(self, old):
        """mayro_tdc_decode on words read right: the ring state S' = P mod 14 picks the bank."""
        if old.word is None:
            return
        phase, sign = old.word
        state = phase % 14
        bank_a = 4 <= state <= 10
        learn = 2 <= state <= 5 or 9 <= state <= 12
        valid = bank_a or learn or old.offset_learned
        if learn:
            self.offset_learned = True
        self.state_previous = state
        self.phase_previous = phase
        self.phase_valid = valid
        increment = (phase - old.phase_previous) % RING_MODULUS
        increment_valid = valid and old.phase_valid
        if increment_valid:
            self.increment = increment & 0x7FF
        self.increment_valid = increment_valid
        setpoint = old.setpoint
        difference = 16 * (increment & 0x7FF) - old.slow_count
        wide = -C.WIDE_MARGIN <= difference <= 16 * old.fast_gain + C.WIDE_MARGIN
        narrow = old.state == TRACK
        in_range = wide and (not narrow or abs(difference - setpoint) <= C.NARROW_RANGE)
        self.good = increment_valid and in_range and not old.reject and not old.word_forced
        self.forced_read = old.word_forced
        self.reject = increment_valid and not in_range and not old.reject
        lag = -difference if sign else difference
        if self.good:
            self.error = lag - setpoint

    def _filter(self, old):
        """mayro_pi_filter: a restart loads the preset, a good read steps both terms."""
        if old.filter_restart:
            self.integrator = old.filter_preset << FRACTION
            self.residue = 0
            self.fine = old.filter_preset
        elif old.loop_closed and old.good:
            gain = code_gain(old.filter_gain)
            self.integrator = filter_step(old.integrator, old.error, gain.mantissa, gain.shift)
            self.fine, self.residue = dither(old.integrator, old.residue, old.error, gain.mantissa, gain.shift)

    def _sequence(self, old, cycle):
        integral = old.integrator >> FRACTION
        error_now = max(-32768, min(32767, old.error))
        slow_whole = old.slow_fine >> C.REFRESH_FRACTION

        # shared adder
        negate = False
        operand = error_now
        if old.state == CALIBRATE:
            negate = old.timer >= C.FAST_SUM_END
            operand = slow_whole if negate else 16 * old.increment
        elif old.state == COARSE:
            operand = old.fast_gain
        elif old.state == GAIN:
            negate = old.measuring and not C.GAIN_ADD_START <= old.timer < C.GAIN_ADD_END
        sum_next = signed(old.sum + (-operand if negate else operand), 21)

        # fine code against its ends
        fine_pinned = old.fine >> 7 in (0, 7)
        fine_high = bool(old.fine >> 9) if fine_pinned else bool(integral >> 9)
        fine_near_end = integral >> 7 in (0, 7) or fine_pinned
        fine_at_end = integral in (0, 1023)
        stepped_fine = (integral + (-C.BAND_STEP if fine_high else C.BAND_STEP)) & 0x3FF
        stepped_band = (old.band + (1 if fine_high else -1)) & 0x1F
        band_blocked = old.band == 31 if fine_high else old.band == 0

        # window sums
        magnitude = ones(old.sum)
        window_quiet = magnitude < C.QUIET_SUM
        window_loud = magnitude >> 4 > old.fast_gain
        window_change = signed(old.sum - old.window_previous, 16)
        still = ones(window_change) >> (3 - old.coarse_index) < C.STILL_CHANGE
        detecting = old.state == TRACK
        window_start = old.timer & 0xF == 0
        lost = old.lock and ((window_start and old.timer >> 4 and window_loud)
                             or old.at_end == C.AT_END_LIMIT or old.rejected == C.REJECTED_LIMIT)

        # frequency counts
        count_delta = (old.count - old.count_start) & 0xFF
        count_step = (count_delta - old.count_previous) & 0xFF

        # refresh read against B, in 2^-10 states
        slow_step = ((old.increment & 0x7F) << 10) - old.slow_fine
        slow_in_range = -(8 << 10) <= slow_step < (8 << 10) and not old.increment >> 7
        slow_clipped = max(-(1 << 10), min((1 << 10) - 1, slow_step))

        # division step
        numerator_bit = C.KP_NUMERATOR >> old.divide_count & 1
        trial = ((old.remainder << 1) | numerator_bit) - old.first_measure
        picked_gain, picked_index = coarse_pick(old.sum)
        tolerance = (old.first_measure >> 4) + (old.first_measure >> 5)

        self.timer = (old.timer + 1) & 0x7FF
        self.filter_restart = False
        self.cal_fast = False
        self.cal_slow = False
        self.forced = old.cal_slow

        # B with its fraction dithered into the decode's sixteenths
        fraction_mask = (1 << C.REFRESH_FRACTION) - 1
        total = old.dither + (old.slow_fine & fraction_mask)
        self.dither = total & fraction_mask
        self.slow_count = (slow_whole + (total >> C.REFRESH_FRACTION)) & 0x7FF

        # lock detector
        if detecting:
            self.sum = error_now if window_start else sum_next
            if window_start and old.timer >> 4:
                if window_quiet and old.good_windows != C.LOCK_WINDOWS:
                    self.good_windows = old.good_windows + 1
                elif not window_quiet:
                    self.good_windows = 0
                if window_quiet and old.good_windows == C.LOCK_WINDOWS - 1:
                    self.lock = True
            if not old.good and not old.forced_read:
                self.rejected = min(old.rejected + 1, C.REJECTED_LIMIT)
            else:
                self.rejected = 0
        else:
            self.good_windows = 0
            self.rejected = 0
        if fine_at_end and old.loop_closed:
            self.at_end = min(old.at_end + 1, C.AT_END_LIMIT)
        else:
            self.at_end = 0

        # refresh of B: one forced slow cycle a period
        if old.lock and not lost:
            self.cal_slow = old.timer & 0xFF == C.REFRESH_PERIOD - 1
            if old.forced_read and old.increment_valid and slow_in_range:
                self.slow_fine = (old.slow_fine + (slow_clipped >> C.REFRESH_WEIGHT_SHIFT)) & ((1 << SLOW_BITS) - 1)

        state = old.state
        if state == START:
            self.band = RESET_BAND
            self.slow_fine = C.RESET_SLOW_COUNT << C.REFRESH_FRACTION
            self.fast_gain = C.RESET_FAST_GAIN
            self.loop_closed = False
            self.filter_restart = True
            self.filter_preset = RESET_FINE
            self.filt_fast = True
            self.tries = 0
            self.steps = 0
            self.sum = 0
            self.read_failed = False
            boundary = old.timer & 0x1F == 0
            if boundary:
                self.count_start = old.count
                self.count_previous = count_delta
                self.windows = min(old.windows + 1, 2)
            agreed = boundary and old.windows == 2 and count_step in (0, 1, 0xFF)
            if agreed or old.timer == C.START_LIMIT:
                if old.timer == C.START_LIMIT:
                    self.cal_fail = True
                self.filt_fast = False
                self.windows = 0
                self.timer = 0
                self.state = CALIBRATE

        elif state == CALIBRATE:
            self.filter_restart = True
            self.cal_fast = C.CAL_FAST_START <= old.timer < C.CAL_FAST_END
            self.cal_slow = old.timer < C.CAL_SLOW_END and not self.cal_fast
            if old.timer == 0:
                self.slow_fine = 0
            if C.SLOW_SUM_START <= old.timer < C.SLOW_SUM_END:
                self.slow_fine = (old.slow_fine + ((old.increment & 0x7F) << 5)) & ((1 << SLOW_BITS) - 1)
                if not old.increment_valid or old.increment >> 7:
                    self.read_failed = True
            if old.timer == C.SLOW_SUM_END:
                self.sum = 256
                if old.slow_fine < C.SLOW_COUNT_LEAST << C.REFRESH_FRACTION:
                    self.read_failed = True
            if C.FAST_SUM_START <= old.timer < C.FAST_SUM_END:
                self.sum = sum_next
                if not old.increment_valid or old.increment >> 10:
                    self.read_failed = True
            if C.FAST_SUM_END <= old.timer < C.CAL_DECIDE:
                self.sum = sum_next
            if old.timer == C.CAL_DECIDE:
                self.timer = 0
                self.sum = 0
                self.read_failed = False
                fast = (old.sum >> 9) & 0x7FF
                if old.read_failed or old.sum < 0 or (old.sum >> 19) & 1 or fast < C.FAST_GAIN_LEAST:
                    self.slow_fine = C.RESET_SLOW_COUNT << C.REFRESH_FRACTION
                    if old.tries == C.CAL_TRIES or not old.read_failed:
                        self.cal_fail = True
                        self.tries = 0
                        self.state = SEARCH
                    else:
                        self.tries = old.tries + 1
                else:
                    self.fast_gain = fast
                    self.tries = 0
                    self.state = SEARCH
                    self.tdc_calibration = (old.slow_fine >> C.REFRESH_FRACTION, fast)

        elif state == SEARCH:
            self.loop_closed = False
            self.filter_restart = True
            self.filter_preset = RESET_FINE
            if old.timer == 0 and old.search_bit == 0:
                self.band = 1 << (C.SEARCH_BITS - 1)
                self.search_bit = C.SEARCH_BITS
                if old.band_override:
                    self.band = old.band_setting
                    self.search_bit = 0
                    self.state = COARSE
            elif old.timer == C.SEARCH_WAIT:
                self.count_start = old.count
            elif old.timer == C.SEARCH_WAIT + C.SEARCH_COUNT:
                self.timer = 0
                band = old.band
                if count_delta > C.SEARCH_COUNT:
                    band &= ~(1 << (old.search_bit - 1)) & 0x1F
                if old.search_bit != 1:
                    band |= 1 << (old.search_bit - 2)
                self.band = band
                self.search_bit = old.search_bit - 1
                if old.search_bit == 1:
                    self.state = COARSE

        elif state == COARSE:
            self.loop_closed = False
            self.filter_restart = True
            if old.timer < C.SEARCH_WAIT + C.COARSE_COUNT:
                self.filter_preset = C.COARSE_LOW_FINE
            elif old.timer <= COARSE_END:
                self.filter_preset = C.COARSE_HIGH_FINE
            else:
                self.filter_preset = RESET_FINE
            if old.timer in (C.SEARCH_WAIT, 2 * C.SEARCH_WAIT + C.COARSE_COUNT):
                self.count_start = old.count
            if old.timer == C.SEARCH_WAIT + C.COARSE_COUNT:
                self.count_previous = count_delta
            if old.timer == COARSE_END:
                self.count_previous = count_step
                self.sum = 0
            if old.timer > COARSE_END:
                if old.count_previous == 0 or old.count_previous >> 7:
                    self.timer = 0
                    self.state = FIRST_LOCK
                    self.coarse_product = old.sum
                    if old.count_previous >> 7 or old.sum == 0:
                        self.cal_fail = True
                        self.reset_gain = self.gain_good = C.RESET_GAIN_1
                        self.coarse_index = 1
                    else:
                        self.reset_gain = self.gain_good = picked_gain
                        self.coarse_index = picked_index
                else:
                    self.sum = sum_next
                    self.count_previous = old.count_previous - 1

        elif state == FIRST_LOCK:
            self.gain = old.reset_gain
            self.loop_closed = True
            if old.timer == C.FIRST_CYCLES or old.at_end == C.AT_END_LIMIT:
                self.timer = 0
                self.at_end = 0
                if fine_near_end:
                    self.loop_closed = False
                    self._band_step(old, stepped_band, stepped_fine, band_blocked)
                else:
                    self.steps = 0
                    self.checking = False
                    self.measuring = False
                    self.tries = 0
                    self.refusals = 0
                    self.sum = 0
                    self.read_failed = False
                    self.state = GAIN
                    if old.gain_override:
                        self.gain_good = old.gain_setting
                        self.state = SETTLE

        elif state == GAIN:
            self._gain(old, error_now, sum_next, window_quiet, still, trial, numerator_bit, tolerance, magnitude)

        elif state == SETTLE:
            self.gain = old.gain_good
            self.loop_closed = True
            if old.timer == 0:
                self.lock = False
            if old.timer == C.SETTLE_CYCLES:
                self.timer = 0
                self.state = TRACK

        elif state == TRACK:
            if old.lock:
                if self.lock_cycle is None:
                    self.lock_cycle = cycle
            if (lost or old.rejected == C.REJECTED_LIMIT or (not old.lock and old.timer == C.TRACK_LIMIT)
                    or old.at_end == C.AT_END_LIMIT):
                self.lock = False
                self.lock_cycle = None
                self.timer = 0
                self.at_end = 0
                self.state = FIRST_LOCK
                if fine_near_end:
                    self._band_step(old, stepped_band, stepped_fine, band_blocked)

        # fine at an end for 16 cycles steps the band in the gain calibration and settle too
        if state in (GAIN, SETTLE) and old.at_end == C.AT_END_LIMIT:
            self.timer = 0
            self.at_end = 0
            self.loop_closed = False
            self.measuring = False
            self.dividing = False
            self.normalising = False
            self.state = FIRST_LOCK
            self._band_step(old, stepped_band, stepped_fine, band_blocked)

        if state != TRACK:
            self.lock = False

    def _band_step(self, old, band, fine, blocked):
        """One band step toward the middle with fine preset, or a new search after the last allowed step."""
        if old.steps == C.BAND_STEPS or blocked:
            self.steps = 0
            self.state = SEARCH
        else:
            self.steps = old.steps + 1
            self.band = band
            self.filter_restart = True
            self.filter_preset = fine
            self.band_steps += 1

    def _gain(self, old, error_now, sum_next, window_quiet, still, trial, numerator_bit, tolerance, magnitude):
        if not old.measuring:
            self.loop_closed = True
            start = old.timer & 0xF == 0
            self.sum = error_now if start else sum_next
            if start:
                self.window_previous = signed(old.sum, 16)
            if (start and old.timer >> 5 and not old.dividing and not old.normalising
                    and window_quiet and still):
                self.center = old.integrator >> FRACTION
                self.measuring = True
                self.sum = ~old.first_measure if old.checking else 0
                self.read_failed = False
                self.timer = 0
            elif old.timer == C.GAIN_WAIT_LIMIT:
                self.timer = 0
                self.tries = (old.tries + 1) & 3
                if old.tries == C.GAIN_TRIES:
                    self.cal_fail = True
                    self.state = SETTLE
        else:
            offsets = {0: -C.GAIN_STEP, C.GAIN_STEP_CYCLES: C.GAIN_STEP, 2 * C.GAIN_STEP_CYCLES: 0}
            if old.timer in offsets:
                self.loop_closed = False
                self.filter_restart = True
                self.filter_preset = (old.center + offsets[old.timer]) & 0x3FF
            if C.GAIN_SUM_START <= old.timer < C.GAIN_SUM_END:
                self.sum = sum_next
                if not old.good:
                    self.read_failed = True
            if old.timer == C.GAIN_SUM_END:
                self.measuring = False
                self.loop_closed = True
                self.filter_restart = True
                self.filter_preset = old.center
                self.timer = 0
                self.plant_sums.append(old.sum + old.first_measure + 1 if old.checking else old.sum)
                if old.read_failed:
                    self.tries = (old.tries + 1) & 3
                    if old.tries == C.GAIN_TRIES:
                        self.cal_fail = True
                        self.state = SETTLE
                elif not old.checking and old.sum <= 0:
                    self.refusals = (old.refusals + 1) & 3
                    if old.refusals == C.GAIN_REFUSALS:
                        self.cal_fail = True
                        self.state = SETTLE
                elif not old.checking:
                    if not C.PLANT_LEAST <= old.sum <= C.PLANT_MOST:
                        self.cal_fail = True
                        self.state = SETTLE
                    else:
                        self.first_measure = old.sum & 0x7FFF
                        self.dividing = True
                        self.divide_count = C.DIVIDE_CYCLES - 1
                        self.remainder = C.KP_NUMERATOR >> 13
                        self.quotient = 0
                else:
                    self.checking = False
                    if magnitude <= tolerance:
                        self.gain_good = old.gain
                        self.cal_fail = False
                        self.state = SETTLE
                    elif old.tries == C.GAIN_TRIES:
                        self.cal_fail = True
                        self.state = SETTLE
                    else:
                        self.tries = (old.tries + 1) & 3
                        self.gain = old.reset_gain

        # one quotient bit a cycle, then a left shift a cycle until the top bit is set
        if old.dividing:
            negative = trial < 0
            self.remainder = (((old.remainder << 1) | numerator_bit) if negative else trial) & 0xFFFF
            self.quotient = ((old.quotient << 1) | (not negative)) & 0x1FFF
            self.divide_count = (old.divide_count - 1) & 0xF
            if old.divide_count == 0:
                self.dividing = False
                self.normalising = True
                self.exponent = 9
        if old.normalising:
            if old.quotient >> 12 & 1 or old.exponent == 0:
                self.normalising = False
                rounded = (old.quotient >> 9) + (old.quotient >> 8 & 1)
                self.gain = ((old.exponent + 1) << 4) | 8 if rounded & 0x10 else (old.exponent << 4) | rounded
                self.checking = True
            else:
                self.quotient = (old.quotient << 1) & 0x1FFF
                self.exponent = old.exponent - 1


class Plant:
    """DCO, divider, tri-state PFD and switched ring through one reference period.

    cal_slow holds the ring slow and cal_fast holds it fast, whatever the window.
    """

    def __init__(self, oscillator, converter, divider_phase, ring_start):
        self.oscillator = oscillator
        self.slow_rate = converter.slow_count / T_REF
        self.fast_rate = converter.fast_gain / T_REF
        self.position = ring_start
        self.time = 0.0
        self.up = False
        self.down = False
        self.cal_fast = False
        self.cal_slow = False
        self.remaining = divider_phase * oscillator.divide
        self.edges = 0
        self.divider_edges = []

    def _advance(self, time):
        window = self.up != self.down
        fast = self.cal_fast or (window and not self.cal_slow)
        rate = self.slow_rate + (self.fast_rate if fast else 0.0)
        self.position += rate * (time - self.time)
        self.time = time

    def reference(self, time):
        self._advance(time)
        sign = self.down
        sample = math.floor(self.position)
        if self.down:
            self.down = False
        else:
            self.up = True
        return sample, sign

    def divider(self, time):
        self._advance(time)
        if self.up:
            self.up = False
        else:
            self.down = True
        self.edges += 1
        self.divider_edges.append(time)

    def calibration(self, time, fast, slow):
        self._advance(time)
        self.cal_fast, self.cal_slow = fast, slow

    def period(self, start, band, fine, logic_edge):
        """Divider edges through the period from start, with logic_edge() called at its falling edge."""
        frequency = self.oscillator.frequency(band, fine)
        end = start + T_REF
        middle = start + T_REF / 2
        now = start
        fell = False
        while True:
            edge = now + self.remaining / frequency
            if edge >= end:
                break
            if not fell and edge >= middle:
                logic_edge(middle)
                fell = True
            self.divider(edge)
            now = edge
            self.remaining = float(self.oscillator.divide)
        if not fell:
            logic_edge(middle)
        self.remaining -= (end - now) * frequency


@dataclass
class StartupTrace:
    reference: list = field(default_factory=list)
    errors: list = field(default_factory=list)
    states: list = field(default_factory=list)
    bands: list = field(default_factory=list)
    fines: list = field(default_factory=list)
    locks: list = field(default_factory=list)

    def entered(self, state):
        """First cycle in a state, or None."""
        for k, value in enumerate(self.states):
            if value == state:
                return k
        return None


class Startup:
    """The whole loop from reset. The oscillator must answer frequency(band, fine) in Hz for any band."""

    def __init__(self, oscillator, converter, divider_phase=0.5, ring_start=0.37):
        if not 0 <= divider_phase < 1:
            raise ParameterError(f"divider phase {divider_phase} must lie within 0 to 1")
        self.plant = Plant(oscillator, converter, divider_phase, ring_start)
        self.logic = Logic()
        self.trace = StartupTrace()
        self.k = 0

    def step(self):
        k, logic, plant = self.k, self.logic, self.plant
        start = k * T_REF
        band, fine = logic.band, logic.fine
        phase, sign = plant.reference(start)

        def falling(time):
            plant._advance(time)
            logic.step(phase % RING_MODULUS, sign, plant.edges, k)
            plant.calibration(time, logic.cal_fast, logic.cal_slow)

        plant.period(start, band, fine, falling)
        self.trace.reference.append(start)
        self.trace.states.append(logic.state)
        self.trace.bands.append(band)
        self.trace.fines.append(fine)
        self.trace.locks.append(logic.lock)
        self.k += 1

    def run(self, cycles):
        for _ in range(cycles):
            self.step()
        self.trace.errors = nearest_errors(self.trace.reference, self.plant.divider_edges)
        return self.trace

    @property
    def gain(self):
        """The gain code that track uses, as a Gain."""
        return code_gain(self.logic.gain_good)


def nearest_errors(reference, divider):
    """Divider minus reference edge for every reference edge, from the nearest divider edge."""
    reference = numpy.asarray(reference)
    divider = numpy.asarray(divider)
    if len(divider) == 0:
        raise ParameterError("the divider gave no edge")
    after = numpy.clip(numpy.searchsorted(divider, reference), 0, len(divider) - 1)
    before = numpy.clip(after - 1, 0, len(divider) - 1)
    nearest = numpy.where(numpy.abs(divider[before] - reference) <= numpy.abs(divider[after] - reference),
                          before, after)
    return (divider[nearest] - reference).tolist()
