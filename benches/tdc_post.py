"""Decodes the TDC bench's sampled words and prints its figures."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), '..'))
from measure.tdc_decode import Decoder, STATES  # noqa: E402

T_REF = 20e-9
SET_POINT_PS = 312.5
SEGMENTS = {0: 'lead_in', 1: 'slow', 2: 'fast', 3: 'setpoint', 4: 'walk_slow', 5: 'walk_fast'}
COLUMNS = (['sample', 'segment', 'win', 'sgn'] + [f'ph{i}' for i in range(7)]
           + [f'cnta{i}' for i in range(7)] + [f'cntb{i}' for i in range(7)]
           + [f'b{i}' for i in range(7)] + ['idd', 'vdd'])


def fail(message):
    print(f'tdc_post: {message}', file=sys.stderr)
    sys.exit(1)


def crossings(time, wave, level, rising):
    above = wave > level
    index = np.where(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def load():
    path = os.path.join(os.environ.get('SIGNOFF_DIR', '.'), 'tdc_words.txt')
    if not os.path.exists(path):
        fail(f'no data file {path}')
    try:
        data = np.loadtxt(path)
    except ValueError as error:
        fail(f'unreadable data file {path}: {error}')
    if data.ndim != 2 or data.shape[1] != 2 * len(COLUMNS) or len(data) < 100:
        fail(f'data file {path} is truncated or has the wrong columns')
    waves = {name: data[:, 2 * k + 1] for k, name in enumerate(COLUMNS)}
    return data[:, 0], waves


def state_widths(time, waves, start, stop, half):
    """Mean width of each of the 14 ring states between start and stop, from the buffered phases."""
    events = []
    for i in range(7):
        for rising in (True, False):
            for edge in crossings(time, waves[f'b{i}'], half, rising):
                if start < edge < stop:
                    events.append((edge, i, rising))
    events.sort()
    edges = np.array([event[0] for event in events])
    labels = [(event[1], event[2]) for event in events]
    whole = STATES * ((len(edges) - 1) // STATES)
    if whole < STATES:
        fail('too few ring edges to measure the state widths')
    widths = {}
    for k in range(whole):
        widths.setdefault(labels[k], []).append(edges[k + 1] - edges[k])
    return np.array([np.mean(value) for value in widths.values()])


def main():
    time, waves = load()
    half = np.median(waves['vdd']) / 2

    # sample instants and the logic's capture at the falling edge
    rises = crossings(time, waves['sample'], half, True)
    falls = crossings(time, waves['sample'], half, False)
    captures = [falls[np.searchsorted(falls, rise)] if np.searchsorted(falls, rise) < len(falls) else None
                for rise in rises]
    if not rises.size or captures[-1] is None:
        fail('the last sample was never captured, the run is truncated')
    segment = np.rint(np.interp(rises, time, waves['segment'])).astype(int)
    if not set(SEGMENTS) <= set(segment):
        fail(f'segments {sorted(set(segment))} found, the run is truncated')

    def bit(name, at):
        return int(np.interp(at, time, waves[name]) > half)

    def word(at):
        phases = sum(bit(f'ph{i}', at) << i for i in range(7))
        count_a = sum(bit(f'cnta{i}', at) << i for i in range(7))
        count_b = sum(bit(f'cntb{i}', at) << i for i in range(7))
        return phases, count_a, count_b

    # The bank offset is a constant of the counters, so it is learned from the first sample
    # that allows it and the whole record is then decoded with it, as the logic would after
    # its first such sample.
    decoder = Decoder()
    for at in captures:
        try:
            decoder.phase_of(*word(at))
        except ValueError:
            continue
        if decoder.offset_valid:
            break
    if not decoder.offset_valid:
        fail('no sample allowed the bank offset to be learned')

    increments, bad_none = [], 0
    for at, number in zip(captures, segment):
        try:
            increment = decoder.step(*word(at))
        except ValueError:
            decoder.phase = None
            increment = None
        if increment is None and number > 0:
            bad_none += 1
        increments.append(increment)
    sign_errors = sum(bit('sgn', at) for at in captures)

    def segment_mean(number):
        picked = [increments[k] for k in np.where(segment == number)[0][1:]]
        if not picked or any(value is None for value in picked):
            fail(f'segment {SEGMENTS[number]} has unread increments')
        return float(np.mean(picked))

    slow_count = segment_mean(1)
    gain = segment_mean(2) - slow_count
    lsb_ps = T_REF / gain * 1e12
    error_ps = SET_POINT_PS - (segment_mean(3) - slow_count) / gain * T_REF * 1e12

    # state widths from the phase edges
    fast_samples = rises[segment == 2]
    fast = state_widths(time, waves, fast_samples[1], fast_samples[-1], half)
    slow_samples = rises[segment == 1]
    slow = state_widths(time, waves, slow_samples[1], slow_samples[-1], half)
    dnl = float(np.max(np.abs(fast / fast.mean() - 1)))

    # walk: each increment against the one expected from the window time and the two rates
    slow_rate = slow_count / T_REF
    fast_rate = (slow_count + gain) / T_REF
    bad_walk, walk_states = 0, {4: set(), 5: set()}
    for k in np.where(segment >= 4)[0]:
        start, stop = rises[k - 1], rises[k]
        grid = np.linspace(start, stop, 4001)
        high = np.mean(np.interp(grid, time, waves['win']) > half) * (stop - start)
        expected = slow_rate * (stop - start - high) + fast_rate * high
        phases = word(captures[k])[0]
        popcount = bin(phases).count('1')
        walk_states[segment[k]].add(popcount if phases & 1 else (STATES - popcount) % STATES)
        if increments[k] is None or abs(increments[k] - expected) > 2:
            bad_walk += 1

    # mean supply power through the set-point cycles
    setpoint = rises[segment == 3]
    span = (time >= setpoint[1]) & (time <= setpoint[-1])
    power = np.trapezoid(-waves['idd'][span] * waves['vdd'][span], time[span]) / (setpoint[-1] - setpoint[1])

    print(f'b_counts = {slow_count:.3f}')
    print(f'g_full_counts = {gain:.3f}')
    print(f'lsb_ps = {lsb_ps:.2f}')
    print(f'static_phase_error_ps = {error_ps:.2f}')
    print(f'dnl_lsb = {dnl:.4f}')
    print(f'bad_reads = {bad_walk + bad_none}')
    print(f'fast_stage_ps = {fast.mean() * 1e12:.2f}')
    print(f'slow_stage_ps = {slow.mean() * 1e12:.2f}')
    print(f'slow_fast_ratio = {slow.mean() / fast.mean():.3f}')
    print(f'power_mw = {power * 1e3:.3f}')
    print(f'walk_states_slow = {len(walk_states[4])}')
    print(f'walk_states_fast = {len(walk_states[5])}')
    print(f'sign_errors = {sign_errors}')


main()
