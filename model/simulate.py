"""Time-domain loop, one reference cycle a step, with the RTL's decode and filter in integers."""

import math
from collections import deque
from dataclasses import dataclass, field

import numpy

from .parameters import T_REF, ParameterError

# integrator fraction bits, and the proportional sum's, whose fraction is the dither's residue
FRACTION = 19
RESIDUE = 14
INTEGRATOR_MAX = (1 << (FRACTION + 10)) - 1
PROPORTIONAL_MAX = (1 << (RESIDUE + 10)) - 1
ERROR_LIMIT = 1 << 12
# e 2^shift that the product holds
REACH = 1 << 20
# sample k moves fine at edge k + 3
LOGIC_DELAY = 3
SETTLE_WINDOW = 16
SETTLE_BAND = 20e-12
HOLD_CYCLES = 32
LOCK_BAND = 50e-12


def gain_term(error, mantissa, shift):
    """mayro_pi_filter's shared product: the error saturated to 12 bits and a sign, shifted and taken
    in steps of 16, times the mantissa. Returns (kp e in 2^-10 codes, reach), where reach is -1 or +1
    when e 2^shift is past what the product holds (only from shift 9 up), else 0."""
    saturated = min(max(error, -ERROR_LIMIT), ERROR_LIMIT - 1)
    term = mantissa * ((saturated << shift) >> 4)
    if mantissa and not -REACH <= saturated << shift < REACH:
        return term, -1 if error < 0 else 1
    return term, 0


def filter_step(integrator, error, mantissa, shift):
    """The integrator in 2^-19 codes after one good read: ki e is five times kp e at 2^-19 codes, the
    sum is clamped to the fine range, and the integrator holds where the product is out of reach."""
    term, reach = gain_term(error, mantissa, shift)
    if reach:
        return integrator
    return min(max(integrator + 5 * term, 0), INTEGRATOR_MAX)


def dither(integrator, residue, error, mantissa, shift):
    """mayro_pi_filter's error-feedback dither: the integrator to 2^-14 codes, the last residue and kp e
    make the proportional sum, whose fraction is the next residue, clamped or not, and whose clamped
    whole codes are the fine code. Out of reach, fine goes to the end that the error's sign gives.
    Returns (fine, residue)."""
    # out of reach the RTL's sum keeps only the product's low bits, which are exact, so the
    # residue is still the fraction of this total
    term, reach = gain_term(error, mantissa, shift)
    total = (integrator >> (FRACTION - RESIDUE)) + residue + (term << 4)
    fine = (0 if reach < 0 else 1023) if reach else min(max(total, 0), PROPORTIONAL_MAX) >> RESIDUE
    return fine, total & ((1 << RESIDUE) - 1)


class PhaseDetector:
    """Tri-state PFD and switched ring: the ring runs G_full faster while one input leads."""

    def __init__(self, slow_count, fast_gain, ring_start):
        self.slow_rate = slow_count / T_REF
        self.fast_rate = fast_gain / T_REF
        self.ring_start = ring_start
        self.up = False
        self.down = False
        self.opened = 0.0
        self.window_time = 0.0

    def position(self, time):
        """Ring phase in states."""
        fast = self.window_time + (time - self.opened if self.up != self.down else 0.0)
        return self.ring_start + self.slow_rate * time + self.fast_rate * fast

    def reference(self, time):
        self.up, self.down = self._edge(time, self.up, self.down)

    def divider(self, time):
        self.down, self.up = self._edge(time, self.down, self.up)

    def _edge(self, time, own, other):
        """New (own, other) states: an edge closes the other input's window or opens its own."""
        if other:
            self.window_time += time - self.opened
            return False, False
        if not own:
            self.opened = time
        return True, False


@dataclass
class Trace:
    reference: list = field(default_factory=list)
    divider: list = field(default_factory=list)
    band: list = field(default_factory=list)
    fine: list = field(default_factory=list)
    increment: list = field(default_factory=list)
    error: list = field(default_factory=list)
    good: list = field(default_factory=list)

    def phase_errors(self):
        """Divider minus nearest reference edge, one a reference edge from the first divider edge."""
        references = numpy.array(self.reference)
        pairs = []
        for edge in self.divider:
            k = int(round(edge / T_REF))
            if 0 <= k < len(references):
                pairs.append((references[k], edge - references[k]))
        return pairs


class Loop:
    """The loop from a set of codes and a starting phase.

    The filter can be held (open loop), and band and fine can be loaded at any
    reference edge, as the sequencer does through the registers.
    """

    # The ring's starting phase only shifts the quantisation pattern. After reset the RTL's first
    # good read comes once the decode has learned the bank offset, at edge 2 or later, so earlier
    # samples do not reach the filter.
    def __init__(self, corner, phase_error, ring_start=0.37, first_read=2, noise_seed=None):
        self.corner = corner
        self.oscillator = corner.oscillator
        self.converter = corner.converter
        if not abs(phase_error) < T_REF / 2:
            raise ParameterError(f"starting phase error {phase_error} s is not within half a reference period")
        self.detector = PhaseDetector(self.converter.slow_count, self.converter.fast_gain, ring_start)
        self.band = corner.band
        self.fine = corner.fine
        self.integrator = corner.fine << FRACTION
        self.residue = 0
        self.filtered = corner.fine
        self.pending = deque([corner.fine] * LOGIC_DELAY)
        self.band_next = corner.band
        self.closed = True
        self.first_read = first_read
        self.previous_phase = None
        self.reject = False
        self.k = 0
        self.trace = Trace()
        self.rng = numpy.random.default_rng(noise_seed) if noise_seed is not None else None
        self.frequency_jitter = self._frequency_jitter() if self.rng is not None else 0.0

        # DCO cycles left before the first divider edge, which may come before reference edge 0
        frequency = self.oscillator.frequency(self.band, self.fine)
        if phase_error < 0:
            self.detector.divider(phase_error)
            self.trace.divider.append(phase_error)
            phase_error += self.oscillator.divide / frequency
        self.remaining = phase_error * frequency

    def _frequency_jitter(self):
        """Relative frequency noise a cycle for the DCO's white FM (thermal) noise."""
        noise = self.corner.noise
        f0 = self.oscillator.divide / T_REF
        thermal = 10 ** (noise.dco_dbc_hz / 10) / (1 + noise.flicker_corner_hz / noise.offset_hz)
        level = thermal * noise.offset_hz ** 2 / f0 ** 2
        # a thermal floor L(f) = level f0^2 / f^2 is a random walk of level T in time each cycle
        return math.sqrt(level * T_REF) / T_REF

    # sequencer hooks

    def open(self):
        self.closed = False

    def close(self):
        self.closed = True

    def load(self, fine=None, band=None):
        """A register load: the codes take effect at the next reference edge, the integrator restarts."""
        if fine is not None:
            if not 0 <= fine <= 1023:
                raise ParameterError(f"fine {fine} is outside 0 to 1023")
            self.integrator = fine << FRACTION
            self.residue = 0
            self.filtered = fine
            self.pending = deque([fine] * LOGIC_DELAY)
        if band is not None:
            self.oscillator.coefficients(band)
            self.band_next = band

    # one cycle

    def step(self):
        k = self.k
        time = k * T_REF

        # rising edge k: outputs, then the TDC sample
        self.fine = self.pending.popleft()
        self.band = self.band_next
        position = self.detector.position(time)
        sign = self.detector.down
        self.detector.reference(time)
        self.trace.reference.append(time)
        self.trace.band.append(self.band)
        self.trace.fine.append(self.fine)
        self._decode(k, self._increment(position), sign)
        self.pending.append(self.filtered)

        # DCO and divider through the cycle
        frequency = self.oscillator.frequency(self.band, self.fine)
        if self.rng is not None:
            frequency *= 1 + self.frequency_jitter * self.rng.standard_normal()
        now, end = time, time + T_REF
        while now + self.remaining / frequency < end:
            now += self.remaining / frequency
            self.remaining = float(self.oscillator.divide)
            self.detector.divider(now)
            self.trace.divider.append(now)
        self.remaining -= (end - now) * frequency
        self.k += 1

    def _increment(self, position):
        """D, the whole ring states since the last sample, or None for the first sample."""
        phase = math.floor(position)
        increment = None if self.previous_phase is None else phase - self.previous_phase
        self.previous_phase = phase
        return increment

    def _decode(self, k, increment, sign):
        converter = self.converter
        valid = increment is not None and k >= self.first_read
        increment = increment or 0

        difference = 16 * increment - converter.slow_code
        in_range = -32 <= difference <= 16 * converter.fast_code + 32
        good = valid and in_range and not self.reject
        self.reject = valid and not in_range and not self.reject
        error = (-difference if sign else difference) - converter.setpoint_code

        self.trace.increment.append(increment)
        self.trace.error.append(error / 16)
        self.trace.good.append(good)
        if good and self.closed:
            gain = self.corner.kp
            self.filtered, self.residue = dither(self.integrator, self.residue, error, gain.mantissa, gain.shift)
            self.integrator = filter_step(self.integrator, error, gain.mantissa, gain.shift)

    def run(self, cycles):
        for _ in range(cycles):
            self.step()
        return self.trace


@dataclass(frozen=True)
class Settling:
    initial: float
    final: float
    settle: float | None
    held: bool
    near: bool
    means: list

    @property
    def settled(self):
        return self.held and self.near


def settling(trace, setpoint=T_REF / 64):
    """The loop bench's judge: the 16-cycle mean error settles within 20 ps of its final value,
    holds there for the last 32 cycles, and ends within 50 ps of the set-point."""
    pairs = trace.phase_errors()
    if len(pairs) < 3 * SETTLE_WINDOW:
        raise ParameterError(f"only {len(pairs)} cycles of phase error")
    values = numpy.array([error for _, error in pairs])
    means = numpy.convolve(values, numpy.ones(SETTLE_WINDOW) / SETTLE_WINDOW, "valid")
    final = means[-1]
    outside = numpy.nonzero(numpy.abs(means - final) > SETTLE_BAND)[0]
    first = 0 if len(outside) == 0 else outside[-1] + 1
    settle = None
    if first < len(means):
        settle = pairs[first + SETTLE_WINDOW - 1][0] - pairs[0][0]
    duration = pairs[-1][0] - pairs[0][0]
    held = settle is not None and settle <= duration - HOLD_CYCLES * T_REF
    return Settling(float(values[0] - setpoint), float(final - setpoint), settle, held,
                    bool(abs(final - setpoint) <= LOCK_BAND), means.tolist())


def step_response(corner, step=1e-9, cycles=200, **options):
    """The settling run: the first divider edge 1 ns after the set-point."""
    loop = Loop(corner, T_REF / 64 + step, **options)
    trace = loop.run(cycles)
    return trace, settling(trace)
