"""Decodes the TDC bench's sampled words and prints its figures."""
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), '..'))
from measure.tdc_decode import PHASE_MODULUS, STATES, Decoder, ring_state  # noqa: E402
from measure.tdc_linearity import ring_linearity, static_phase_error  # noqa: E402
from measure.waveform import WaveformError, edges, read_wrdata  # noqa: E402
from benches.shared import T_REF, BenchError  # noqa: E402

SEGMENTS = ['lead_in', 'slow', 'setpoint', 'fast']
SAMPLES = dict(lead_in=4, slow=3, setpoint=18, fast=2)
COLUMNS = (['ref', 'segment', 'sgn', 'div', 'div_lead', 'sgn_lead'] + [f'ph{i}' for i in range(7)]
           + [f'cnta{i}' for i in range(7)] + [f'cntb{i}' for i in range(7)] + [f'b{i}' for i in range(7)])

# The first window after the slow calibration reads 0.2 to 0.4 states more than the ones after it,
# which agree within 0.05 states.
SETTLE = 1

# a decoded increment may differ from the ring's own phase by a state at each end
TOLERANCE = 2


def load(path, columns):
    try:
        time, values = read_wrdata(path, vectors=len(columns), min_rows=1000)
    except WaveformError as error:
        raise BenchError(str(error)) from None
    return time, dict(zip(columns, values))


def ring_edges(time, waves, half, start, stop):
    """Rising and falling edge trains of p0..p6 between two instants.

    b(i) is x(i) regenerated, and p(i) is x(i) for even i and its complement for odd i.
    """
    span = (time > start) & (time < stop)
    rising, falling = [], []
    for i in range(7):
        up, down = ('rising', 'falling') if i % 2 == 0 else ('falling', 'rising')
        rising.append(edges(time[span], waves[f'b{i}'][span], half, up))
        falling.append(edges(time[span], waves[f'b{i}'][span], half, down))
    return rising, falling


def transitions(rising, falling):
    """Ring transition times in order from the first p0 rise; transition m starts state m + 1."""
    times = np.concatenate([np.asarray(train, dtype=float) for train in list(rising) + list(falling)])
    labels = np.concatenate([np.full(len(train), k) for k, train in enumerate(list(rising) + list(falling))])
    order = np.argsort(times, kind='stable')
    times, labels = times[order], labels[order]
    start = int(np.argmax(labels == 0))
    if labels[start] != 0:
        raise BenchError('no p0 rise among the ring edges')
    times, labels = times[start:], labels[start:]
    if np.any(labels != np.arange(len(labels)) % STATES):
        position = int(np.flatnonzero(labels != np.arange(len(labels)) % STATES)[0])
        raise BenchError(f'ring transitions out of order at {times[position]:.6e} s')
    return times


def ring_phase(rising, falling, instants):
    """The ring's phase in states at each instant, counted on from the first p0 rise.

    The integer part is the decoder's state, so P and this phase agree modulo 14, and the
    fraction is the part of the time to the next transition already elapsed. Instants before
    the first p0 rise have no phase.
    """
    times = transitions(rising, falling)
    instants = np.asarray(instants, dtype=float)
    if instants.max() >= times[-1]:
        raise BenchError('a sample instant lies after the last ring edge')
    index = np.clip(np.searchsorted(times, instants) - 1, 0, None)
    fraction = (instants - times[index]) / (times[index + 1] - times[index])
    return np.where(instants > times[0], index + 1 + fraction, np.nan)


def slow_phase(rising, falling, period, instants, starts):
    """The ring's phase in states at each instant, in proportion to time at the slow period.

    Each ring transition between an instant's start and the instant gives the phase at its own
    time, carried on at the slow period, and their mean is taken. The states of one period differ
    in width, so a phase in proportion to time is what the mean of many increments converges to,
    and the mean over several transitions keeps any one state's width from biasing it. The ring
    must run slow from each start to its instant.
    """
    times = transitions(rising, falling)
    phases = []
    for start, instant in zip(starts, instants):
        span = np.flatnonzero((times > start) & (times < instant))
        if len(span) < 3:
            raise BenchError(f'{len(span)} ring transitions between {start:.4e} and {instant:.4e} s')
        phases.append(np.mean(span + 1 + (instant - times[span]) * STATES / period))
    return np.array(phases)


def wrapped(difference):
    return (difference + PHASE_MODULUS / 2) % PHASE_MODULUS - PHASE_MODULUS / 2


class Reads:
    """The words captured at each sample, decoded in order as the logic does."""

    def __init__(self, time, waves, half):
        self.time, self.waves, self.half = time, waves, half
        self.samples = edges(time, waves['ref'], half, 'rising')
        falls = edges(time, waves['ref'], half, 'falling')
        if not len(self.samples) or not len(falls) or falls[-1] < self.samples[-1]:
            raise BenchError('the last sample was not captured: the run is truncated')
        # the logic captures the word at the next falling reference edge
        self.captures = falls[np.searchsorted(falls, self.samples)]

    def bit(self, name, at):
        return int(np.interp(at, self.time, self.waves[name]) > self.half)

    def word(self, at):
        phases = sum(self.bit(f'ph{i}', at) << i for i in range(7))
        count_a = sum(self.bit(f'cnta{i}', at) << i for i in range(7))
        count_b = sum(self.bit(f'cntb{i}', at) << i for i in range(7))
        return phases, count_a, count_b

    def decode(self, phase):
        """Increments, states and bad reads against the ring's phase at each sample.

        A read is bad when its word is not a thermometer code, when it can't be decoded once
        the bank offset is known, or when its increment is off the ring's own by more than
        TOLERANCE states.
        """
        decoder = Decoder()
        self.increments, self.states, self.phases, self.offsets, self.bad = [], [], [], [], set()
        self.learned_at = None
        for k, at in enumerate(self.captures):
            phases, count_a, count_b = self.word(at)
            try:
                self.states.append(ring_state(phases))
                increment = decoder.step(phases, count_a, count_b)
            except ValueError:
                decoder.phase = None
                self.states.append(None)
                self.increments.append(None)
                self.phases.append(None)
                self.offsets.append(None)
                self.bad.add(k)
                continue
            self.increments.append(increment)
            self.phases.append(decoder.phase)
            self.offsets.append(decoder.offset if decoder.offset_valid else None)
            if self.learned_at is None:
                if decoder.offset_valid:
                    self.learned_at = k
                continue
            if np.isnan(phase[k - 1]):
                raise BenchError(f'the ring has no phase at sample {k - 1}')
            if increment is None or abs(wrapped(increment - (phase[k] - phase[k - 1]))) > TOLERANCE:
                self.bad.add(k)
        if self.learned_at is None:
            raise BenchError('no sample allowed the bank offset to be learned')


def analyse(time, waves):
    half = np.median(waves['ref'][waves['ref'] > 0.5 * waves['ref'].max()]) / 2
    reads = Reads(time, waves, half)
    total = sum(SAMPLES.values())
    if len(reads.samples) != total:
        raise BenchError(f'{len(reads.samples)} sample edges of {total}: the run is truncated')
    segment = np.rint(np.interp(reads.samples, time, waves['segment'])).astype(int)
    picks = {name: np.flatnonzero(segment == number) for number, name in enumerate(SEGMENTS)}
    for name, count in SAMPLES.items():
        if len(picks[name]) != count:
            raise BenchError(f'segment {name} has {len(picks[name])} samples, not {count}')

    rising, falling = ring_edges(time, waves, half, reads.samples[0] - T_REF, time[-1])
    phase = ring_phase(rising, falling, reads.samples)
    reads.decode(phase)
    if reads.learned_at >= picks['slow'][0] - 1:
        raise BenchError('the bank offset was not learned in the lead-in')

    # ring periods in each mode, from the p0 rises between two reads
    def period(first, last):
        p0 = rising[0][(rising[0] > reads.samples[first]) & (rising[0] < reads.samples[last])]
        if len(p0) < 2:
            raise BenchError(f'no whole ring period between samples {first} and {last}')
        return (p0[-1] - p0[0]) / (len(p0) - 1)

    # Slow calibration over its cycles, and the fast one between its two reads. Both come 10 ns
    # apart, so their increments are scaled to T_ref. cal_slow holds the ring slow from the start,
    # so its period is taken from the first read on.
    slow, setpoint, fast = picks['slow'], picks['setpoint'], picks['fast']
    slow_period, fast_period = period(0, slow[-1]), period(fast[0], fast[1])
    slow_exact = STATES * T_REF / slow_period
    gain_exact = STATES * T_REF / fast_period - slow_exact

    def decoded(first, last):
        values = reads.increments[first + 1:last + 1]
        if any(value is None for value in values) or any(k in reads.bad for k in range(first, last + 1)):
            raise BenchError(f'a bad read between samples {first} and {last}')
        return float(np.mean(values))

    slow_interval = (reads.samples[slow[-1]] - reads.samples[slow[0] - 1]) / len(slow)
    slow_count = decoded(slow[0] - 1, slow[-1]) * T_REF / slow_interval
    interval = reads.samples[fast[1]] - reads.samples[fast[0]]
    gain = decoded(fast[0], fast[1]) * T_REF / interval - slow_count
    if not gain > 0 or not gain_exact > 0:
        raise BenchError(f'G_full = {gain} is not positive')

    # Set-point over the windows after the first SETTLE; the increment that ends at a read holds
    # the window opened at the read before. Each read's phase comes from the ring's slow edges
    # from 1.5 ns after the window before it has closed.
    steady = setpoint[SETTLE + 1:]
    decoded(steady[0] - 1, steady[-1])
    ends = reads.samples[steady[0] - 1:steady[-1] + 1]
    starts = reads.samples[steady[0] - 2:steady[-1]] + 1.5e-9
    increments = np.diff(slow_phase(rising, falling, slow_period, ends, starts))
    cycles = np.diff(ends)

    # the window at the PFD's inputs, in the cycles that the set-point span holds
    windows = steady - 1
    div_rises = edges(time, waves['div'], half, 'rising')
    true_windows = []
    for k in windows:
        following = div_rises[(div_rises > reads.samples[k]) & (div_rises < reads.samples[k] + T_REF / 4)]
        if len(following) != 1:
            raise BenchError(f'set-point cycle {k} has {len(following)} divider edges')
        true_windows.append(following[0] - reads.samples[k])
    try:
        error = static_phase_error(true_windows, increments, cycles, slow_exact, gain_exact, T_REF)
    except WaveformError as failure:
        raise BenchError(f'static phase error: {failure}') from None
    start_states = len(set(np.floor(phase[windows]).astype(int) % STATES))

    # state widths in each mode, between the two fast reads and over the slow calibration
    try:
        linearity = ring_linearity(*ring_edges(time, waves, half, *reads.samples[fast]))
        slow_widths = ring_linearity(*ring_edges(time, waves, half, reads.samples[0], reads.samples[slow[-1]])).widths
    except WaveformError as error:
        raise BenchError(f'ring edges: {error}') from None

    # the sign copy's lead over the reference at its PFD at the last read
    lead = reads.samples[fast[-1]]
    lead_rises = edges(time, waves['div_lead'], half, 'rising')
    before = lead_rises[(lead_rises > lead - T_REF / 4) & (lead_rises < lead)]
    if len(before) != 1:
        raise BenchError(f'the lead cycle has {len(before)} divider edges before its reference edge')
    lead_ps = (lead - before[0]) * 1e12

    return {
        'static_phase_error_ps': error.mean * 1e12, 'static_phase_error_spread_ps': error.spread * 1e12,
        'setpoint_windows': len(windows), 'setpoint_start_states': start_states,
        'setpoint_window_ps': float(np.mean(true_windows)) * 1e12,
        'b_counts': slow_count, 'g_full_counts': gain, 'lsb_ps': T_REF / gain * 1e12,
        'dnl_lsb': linearity.dnl, 'fast_state_ps': fast_period / STATES * 1e12,
        'slow_state_ps': slow_period / STATES * 1e12,
        'slow_state_widest_ps': slow_widths.max() * 1e12, 'slow_state_narrowest_ps': slow_widths.min() * 1e12,
        'bad_reads': len(reads.bad), 'lead_ps': lead_ps,
        'lead_sign': reads.bit('sgn_lead', reads.captures[fast[-1]]),
    }


def show(figures):
    for name, value in figures.items():
        print(f'{name} = {value:.4g}' if isinstance(value, float) else f'{name} = {value}')


def run_seconds(path):
    """The run time that the deck's rusage line printed; on a core of its own it is the CPU time."""
    try:
        text = open(path).read()
    except OSError as error:
        raise BenchError(f'{path}: {error.strerror}') from None
    match = re.findall(r'^Total elapsed time \(seconds\) = +([0-9.]+)', text, re.M)
    if not match:
        raise BenchError(f'{path} holds no run time')
    return float(match[-1])


def main():
    folder = os.environ.get('SIGNOFF_DIR', '.')
    try:
        time, waves = load(os.path.join(folder, 'tdc_words.txt'), COLUMNS)
        figures = analyse(time, waves)
        figures['run_s'] = run_seconds(os.path.join(folder, 'run.log'))
    except BenchError as error:
        print(f'tdc_post: {error}', file=sys.stderr)
        sys.exit(1)
    show(figures)


if __name__ == '__main__':
    main()
