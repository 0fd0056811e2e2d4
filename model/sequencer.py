"""The loop from reset: plant, decode, PI filter and the start-up sequencer, one reference cycle a step.

The logic follows the RTL modules mayro_sequencer, mayro_tdc_decode, mayro_pi_filter and
mayro_frequency_counter register by register, on the reference's falling edge, so the cycle
counts below are the RTL's. A change there must be made here too.
"""

import copy
import math
from dataclasses import dataclass, field

import numpy

from .parameters import T_REF, Gain, ParameterError
from .simulate import FRACTION, dither, filter_step

# Register reset values (mayro_logic parameters and the register block)
RESET_BAND = 16
RESET_FINE = 512
RESET_SLOW_COUNT = 2000
RESET_FAST_GAIN = 375
RESET_SETPOINT = RESET_FAST_GAIN // 4
RESET_KP = Gain(12, 6)

# mayro_sequencer step lengths
START_CYCLES = 50
SEARCH_WAIT = 8
SEARCH_COUNT = 64
SEARCH_BITS = 5
FIRST_CYCLES = 256
SETTLE_CYCLES = 150
TRACK_LIMIT = 1500
BLANK_CYCLES = 128
BAND_STEP = 224
BAND_STEPS = 2

# TDC calibration timer: cal_slow, cal_fast, the two sums and the decisions
CAL_SLOW_END = 71
CAL_FAST_START = 35
CAL_FAST_END = 67
SLOW_SUM = (4, 36)
FAST_SUM = (38, 71)
CAL_SWITCH = 36
CAL_DECIDE = 73
CAL_TRIES = 2
FAST_GAIN_LEAST = 128

# gain calibration timer and limits
GAIN_STEP = 32
GAIN_STEP_CYCLES = 16
GAIN_SUM = (6, 38)
GAIN_ADD = (14, 30)
GAIN_WAIT_LIMIT = 511
GAIN_TRIES = 2
QUIET_SUM = 512
STILL_CHANGE = 128
PLANT_LEAST = 1049
PLANT_MOST = 16384
KP_NUMERATOR = 7381975
DIVIDE_CYCLES = 23

# lock detector and track
LOCK_WINDOW = 16
LOCK_WINDOWS = 4
REJECTED_LIMIT = 4
AT_END_LIMIT = 16
REFRESH_PERIOD = 256
REFRESH_RANGE = 64
REFRESH_SHIFT = 2

# decode
RING_MODULUS = 14 * 128
NARROW_RANGE = 128

START, CALIBRATE, SEARCH, FIRST_LOCK, GAIN, SETTLE, TRACK = range(1, 8)
STATE_NAMES = {START: "start", CALIBRATE: "TDC calibration", SEARCH: "band search",
               FIRST_LOCK: "first lock", GAIN: "gain calibration", SETTLE: "settle", TRACK: "track"}


def signed(value, bits):
    value &= (1 << bits) - 1
    return value - (1 << bits) if value >> (bits - 1) else value


def gain_code(value):
    """mayro_sequencer's gain_code: a 13-bit quotient as (mantissa, shift), the mantissa rounded."""
    shift = 0
    for i in range(4, 13):
        if (value >> i) & 1:
            shift = i - 3
    half = ((value << 1) >> shift) & 0x1F
    rounded = ((half + 1) >> 1) & 0x1F
    if rounded & 0x10:
        return Gain(8, shift + 1)
    return Gain(rounded & 0xF, shift)


def calibrated_gain(plant_sum):
    """The gain code that the restoring division gives for S = 65536 g_p, kp g_p = 0.11."""
    return gain_code((KP_NUMERATOR // plant_sum) & 0x1FFF)


class Logic:
    """Registers of the logic on the falling edge. step() reads the old values and writes the new."""

    def __init__(self):
        # decode
        self.word = None
        self.word_forced = False
        self.previous_phase = None
        self.increment = 0
        self.increment_valid = False
        self.good = False
        self.forced_read = False
        self.reject = False
        self.error = 0
        self.cal_slow_previous = False

        # filter
        self.integrator = RESET_FINE << FRACTION
        self.residue = 0
        self.fine = RESET_FINE

        # frequency counter synchroniser
        self.count_first = 0
        self.count = 0

        # sequencer
        self.state = START
        self.error_held = 0
        self.timer = 0
        self.tries = 0
        self.steps = 0
        self.search_bit = 0
        self.count_start = 0
        self.sum = 0
        self.read_failed = False
        self.center = 0
        self.checking = False
        self.measuring = False
        self.fine_sum = 0
        self.window_previous = 0
        self.first_measure = 0
        self.kp_good = RESET_KP
        self.divide_count = 0
        self.dividing = False
        self.blank = BLANK_CYCLES
        self.window = 0
        self.window_full = False
        self.good_windows = 0
        self.rejected = 0
        self.at_end = 0
        self.refresh = 0
        self.band = RESET_BAND
        self.cal_fast = False
        self.cal_slow = False
        self.lock = False
        self.cal_fail = False
        self.slow_count = RESET_SLOW_COUNT
        self.fast_gain = RESET_FAST_GAIN
        self.setpoint = RESET_SETPOINT
        self.kp = RESET_KP
        self.loop_closed = False
        self.filter_restart = False
        self.filter_preset = 0

        # what the sequencer measured, for the report
        self.plant_sums = []
        self.tdc_calibration = None
        self.band_steps = 0
        self.lock_cycle = None

    # one falling edge

    def step(self, phase, sign, edges, cycle):
        old = copy.copy(self)
        self._decode(old)
        self._filter(old)
        self._sequence(old, cycle)
        self.word = (phase, sign)
        self.word_forced = old.cal_slow_previous
        self.cal_slow_previous = old.cal_slow
        self.count_first = edges & 0xFF
        self.count = old.count_first

    def _decode(self, old):
        """mayro_tdc_decode on an ideal ring: every word is a thermometer code read from the right bank."""
        if old.word is None:
            return
        phase, sign = old.word
        valid = old.previous_phase is not None
        self.previous_phase = phase
        increment = (phase - old.previous_phase) % RING_MODULUS if valid else 0
        if valid:
            self.increment = increment & 0x7FF
        self.increment_valid = valid
        difference = 16 * (increment & 0x7FF) - old.slow_count
        in_range = -32 <= difference <= 16 * old.fast_gain + 32
        scaled = 16 * (increment & 0x7FF)
        narrow = old.lock
        accepted = in_range and (not narrow or abs(scaled - old.slow_count - old.setpoint) <= NARROW_RANGE)
        self.good = valid and accepted and not old.reject and not old.word_forced
        self.forced_read = old.word_forced
        self.reject = valid and not accepted and not old.reject
        lag = -difference if sign else difference
        self.error = lag - old.setpoint

    def _filter(self, old):
        """mayro_pi_filter: a restart loads the preset, a good read steps both terms."""
        if old.filter_restart:
            self.integrator = old.filter_preset << FRACTION
            self.residue = 0
            self.fine = old.filter_preset
        elif old.loop_closed and old.good:
            self.integrator = filter_step(old.integrator, old.error, old.kp.mantissa, old.kp.shift)
            self.fine, self.residue = dither(old.integrator, old.residue, old.error, old.kp.mantissa, old.kp.shift)

    def _sequence(self, old, cycle):
        integral = old.integrator >> FRACTION
        error_now = old.error_held
        if old.good:
            error_now = max(-32768, min(32767, old.error))

        subtract = old.state == GAIN and old.measuring and not GAIN_ADD[0] <= old.timer < GAIN_ADD[1]
        if old.state == CALIBRATE:
            addend = 16 * old.increment
        else:
            addend = -error_now if subtract else error_now
        sum_next = signed(old.sum + addend, 21)

        fine_pinned = old.fine >> 7 in (0, 7)
        fine_high = bool(old.fine >> 9) if fine_pinned else bool(integral >> 9)
        fine_near_end = integral >> 7 in (0, 7) or fine_pinned
        fine_at_end = integral in (0, 1023)
        stepped_fine = (integral + (-BAND_STEP if fine_high else BAND_STEP)) & 0x3FF
        stepped_band = (old.band + (1 if fine_high else -1)) & 0x1F
        band_blocked = old.band == 31 if fine_high else old.band == 0

        window_magnitude = abs(old.sum)
        window_quiet = window_magnitude <= QUIET_SUM
        window_loud = window_magnitude > 16 * old.fast_gain
        window_change = signed(signed(old.sum, 16) - old.window_previous, 16)
        detecting = old.state == TRACK and old.blank == 0
        lost = old.lock and ((old.window == 0 and old.window_full and window_loud)
                             or old.at_end == AT_END_LIMIT or old.rejected == REJECTED_LIMIT)

        self.timer = (old.timer + 1) & 0x7FF
        self.error_held = error_now
        self.filter_restart = False
        self.cal_fast = False
        self.cal_slow = False
        if old.blank:
            self.blank = old.blank - 1

        # lock detector
        if detecting:
            self.window = (old.window + 1) & 0xF
            self.sum = error_now if old.window == 0 else sum_next
            if old.window == 15:
                self.window_full = True
            if old.window == 0 and old.window_full:
                if window_quiet and old.good_windows != LOCK_WINDOWS:
                    self.good_windows = old.good_windows + 1
                elif not window_quiet:
                    self.good_windows = 0
                if window_quiet and old.good_windows == LOCK_WINDOWS - 1:
                    self.lock = True
            if not old.good and not old.forced_read:
                self.rejected = min(old.rejected + 1, REJECTED_LIMIT)
            else:
                self.rejected = 0
        else:
            self.window = 0
            self.window_full = False
            self.good_windows = 0
            self.rejected = 0
        if fine_at_end and old.loop_closed:
            self.at_end = min(old.at_end + 1, AT_END_LIMIT)
        else:
            self.at_end = 0

        # slow-count refresh
        if old.lock and not lost:
            self.refresh = (old.refresh + 1) & 0xFF
            self.cal_slow = old.refresh == REFRESH_PERIOD - 1
            slow_step = 16 * old.increment - old.slow_count
            if old.forced_read and old.increment_valid and -REFRESH_RANGE < slow_step < REFRESH_RANGE:
                self.slow_count = (old.slow_count + (slow_step >> REFRESH_SHIFT)) & 0x7FF
        else:
            self.refresh = 0

        state = old.state
        if state == START:
            self.band = RESET_BAND
            self.slow_count = RESET_SLOW_COUNT
            self.fast_gain = RESET_FAST_GAIN
            self.setpoint = RESET_SETPOINT
            self.kp = RESET_KP
            self.loop_closed = False
            self.filter_restart = True
            self.filter_preset = RESET_FINE
            self.tries = 0
            self.steps = 0
            self.sum = 0
            self.read_failed = False
            if old.timer == START_CYCLES:
                self.timer = 0
                self.state = CALIBRATE

        elif state == CALIBRATE:
            self.filter_restart = True
            self.cal_slow = old.timer < CAL_SLOW_END
            self.cal_fast = CAL_FAST_START <= old.timer < CAL_FAST_END
            if SLOW_SUM[0] <= old.timer < SLOW_SUM[1] or FAST_SUM[0] <= old.timer < FAST_SUM[1]:
                self.sum = sum_next
                if not old.increment_valid or old.increment >> 10:
                    self.read_failed = True
            slow_total = (old.sum >> 5) & 0x7FF
            if old.timer == CAL_SWITCH:
                if old.sum < 1024 or old.sum > 65535:
                    self.read_failed = True
                self.slow_count = slow_total
                self.sum = signed(256 - 32 * slow_total - slow_total, 21)
            if old.timer == CAL_DECIDE:
                self.timer = 0
                self.sum = 0
                self.read_failed = False
                fast = (old.sum >> 9) & 0x7FF
                if old.read_failed or old.sum < 0 or (old.sum >> 19) & 1 or fast < FAST_GAIN_LEAST:
                    self.slow_count = RESET_SLOW_COUNT
                    if old.tries == CAL_TRIES or not old.read_failed:
                        self.cal_fail = True
                        self.tries = 0
                        self.state = SEARCH
                    else:
                        self.tries = old.tries + 1
                else:
                    self.fast_gain = fast
                    self.setpoint = (fast + 2) >> 2
                    self.tries = 0
                    self.state = SEARCH
                    self.tdc_calibration = (old.slow_count, fast)

        elif state == SEARCH:
            self.loop_closed = False
            self.filter_restart = True
            self.filter_preset = RESET_FINE
            if old.timer == 0 and old.search_bit == 0:
                self.band = 1 << (SEARCH_BITS - 1)
                self.search_bit = SEARCH_BITS
            elif old.timer == SEARCH_WAIT:
                self.count_start = old.count
            elif old.timer == SEARCH_WAIT + SEARCH_COUNT:
                self.timer = 0
                band = old.band
                if (old.count - old.count_start) & 0xFF > SEARCH_COUNT:
                    band &= ~(1 << (old.search_bit - 1))
                if old.search_bit == 1:
                    self.search_bit = 0
                    self.state = FIRST_LOCK
                else:
                    band |= 1 << (old.search_bit - 2)
                    self.search_bit = old.search_bit - 1
                self.band = band

        elif state == FIRST_LOCK:
            self.kp = RESET_KP
            self.loop_closed = True
            if old.timer == FIRST_CYCLES:
                self.timer = 0
                if fine_near_end:
                    self.loop_closed = False
                    if old.steps == BAND_STEPS or band_blocked:
                        self.steps = 0
                        self.state = SEARCH
                    else:
                        self.steps = old.steps + 1
                        self.band = stepped_band
                        self.filter_restart = True
                        self.filter_preset = stepped_fine
                        self.band_steps += 1
                else:
                    self.steps = 0
                    self.checking = False
                    self.measuring = False
                    self.tries = 0
                    self.sum = 0
                    self.read_failed = False
                    self.state = GAIN

        elif state == GAIN:
            self._gain(old, error_now, sum_next, window_quiet, window_change)

        elif state == SETTLE:
            self.kp = old.kp_good
            self.loop_closed = True
            if old.timer == 0:
                self.lock = False
                self.blank = BLANK_CYCLES
            if old.timer == SETTLE_CYCLES:
                self.timer = 0
                self.state = TRACK

        elif state == TRACK:
            if old.lock:
                self.timer = 0
                if self.lock_cycle is None:
                    self.lock_cycle = cycle
            if lost or (not old.lock and old.timer == TRACK_LIMIT) or old.at_end == AT_END_LIMIT:
                self.lock = False
                self.lock_cycle = None
                self.timer = 0
                self.state = FIRST_LOCK
                if fine_near_end and old.steps != BAND_STEPS and not band_blocked:
                    self.steps = old.steps + 1
                    self.band = stepped_band
                    self.filter_restart = True
                    self.filter_preset = stepped_fine
                    self.band_steps += 1
                elif fine_near_end:
                    self.steps = 0
                    self.state = SEARCH

        # every deliberate step clears lock and blanks the detector
        if state != TRACK:
            self.lock = False
            if state != SETTLE:
                self.blank = BLANK_CYCLES

    def _gain(self, old, error_now, sum_next, window_quiet, window_change):
        if not old.measuring:
            self.loop_closed = True
            start = old.timer & 0xF == 0
            self.fine_sum = old.fine if start else (old.fine_sum + old.fine) & 0x3FFF
            self.sum = error_now if start else sum_next
            if start:
                self.window_previous = signed(old.sum, 16)
            if (start and old.timer >> 5 and not old.dividing and window_quiet
                    and -STILL_CHANGE <= window_change <= STILL_CHANGE):
                self.center = (old.fine_sum >> 4) & 0x3FF
                self.measuring = True
                self.sum = 0
                self.read_failed = False
                self.timer = 0
            elif old.timer == GAIN_WAIT_LIMIT:
                self.timer = 0
                self.tries = (old.tries + 1) & 3
                if old.tries == GAIN_TRIES:
                    self.cal_fail = True
                    self.state = SETTLE
        else:
            offsets = {0: -GAIN_STEP, GAIN_STEP_CYCLES: GAIN_STEP, 2 * GAIN_STEP_CYCLES: 0}
            if old.timer in offsets:
                self.loop_closed = False
                self.filter_restart = True
                self.filter_preset = (old.center + offsets[old.timer]) & 0x3FF
            if GAIN_SUM[0] <= old.timer < GAIN_SUM[1]:
                self.sum = sum_next
                if not old.good:
                    self.read_failed = True

        if old.measuring and old.timer == GAIN_SUM[1]:
            self.measuring = False
            self.loop_closed = True
            self.filter_restart = True
            self.filter_preset = old.center
            self.timer = 0
            self.plant_sums.append(old.sum)
            if not old.checking:
                if old.read_failed:
                    self.tries = (old.tries + 1) & 3
                    if old.tries == GAIN_TRIES:
                        self.cal_fail = True
                        self.state = SETTLE
                elif not PLANT_LEAST <= old.sum <= PLANT_MOST:
                    self.cal_fail = True
                    self.state = SETTLE
                else:
                    self.first_measure = old.sum & 0x7FFF
                    self.checking = True
            else:
                self.checking = False
                first = old.first_measure
                tolerance = (first >> 4) + (first >> 5) + (first >> 8) + (first >> 9)
                if not old.read_failed and abs(old.sum - first) <= tolerance:
                    self.cal_fail = False
                    self.dividing = True
                    self.divide_count = 0
                elif old.tries == GAIN_TRIES:
                    self.cal_fail = True
                    self.state = SETTLE
                else:
                    self.tries = (old.tries + 1) & 3

        # one gain code, one quotient bit a cycle
        if old.dividing:
            self.divide_count = old.divide_count + 1
            if old.divide_count == DIVIDE_CYCLES - 1:
                self.divide_count = 0
                self.dividing = False
                self.kp_good = calibrated_gain(old.first_measure)
                self.timer = 0
                self.state = SETTLE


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
        return self.logic.kp_good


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
