"""Decodes the TDC bench's sampled words and prints its figures."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), '..'))
from measure.tdc_decode import Decoder, STATES, ring_state  # noqa: E402
from measure.tdc_linearity import ring_linearity  # noqa: E402
from measure.waveform import WaveformError  # noqa: E402

T_REF = 20e-9
SET_POINT_PS = 312.5
SEGMENTS = ['walk_slow', 'slow', 'fast', 'setpoint', 'lead', 'walk_fast']
SAMPLES = dict(walk_slow=12, slow=6, fast=6, setpoint=8, lead=4, walk_fast=12)
COLUMNS = (['ref', 'segment', 'win', 'sgn', 'div'] + [f'ph{i}' for i in range(7)]
           + [f'cnta{i}' for i in range(7)] + [f'cntb{i}' for i in range(7)]
           + [f'a{i}' for i in range(7)] + ['idd', 'vdd'])


def fail(message):
    print(f'tdc_post: {message}', file=sys.stderr)
    sys.exit(1)


def crossings(time, wave, level, rising):
    above = wave > level
    index = np.where(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def load(path):
    if not os.path.exists(path):
        fail(f'no data file {path}')
    try:
        data = np.loadtxt(path)
    except ValueError as error:
        fail(f'unreadable data file {path}: {error}')
    if data.ndim != 2 or data.shape[1] != 2 * len(COLUMNS) or len(data) < 1000:
        fail(f'data file {path} is truncated or has the wrong columns')
    waves = {name: data[:, 2 * k + 1] for k, name in enumerate(COLUMNS)}
    return data[:, 0], waves


def analyse(time, waves, expected=SAMPLES):
    half = np.median(waves['vdd']) / 2

    # sample instants, and the logic's capture at the next falling edge
    rises = crossings(time, waves['ref'], half, True)
    falls = crossings(time, waves['ref'], half, False)
    total = sum(expected.values())
    if len(rises) != total or not len(falls) or falls[-1] < rises[-1]:
        fail(f'{len(rises)} sample edges of {total}, or the last was not captured: the run is truncated')
    captures = falls[np.searchsorted(falls, rises)]
    segment = np.rint(np.interp(rises, time, waves['segment'])).astype(int)
    for number, name in enumerate(SEGMENTS):
        if np.count_nonzero(segment == number) != expected[name]:
            fail(f'segment {name} has {np.count_nonzero(segment == number)} samples, not {expected[name]}')

    def bit(name, at):
        return int(np.interp(at, time, waves[name]) > half)

    def word(at):
        phases = sum(bit(f'ph{i}', at) << i for i in range(7))
        count_a = sum(bit(f'cnta{i}', at) << i for i in range(7))
        count_b = sum(bit(f'cntb{i}', at) << i for i in range(7))
        return phases, count_a, count_b

    # decode in order, as the logic does; reads before the bank offset is first learned are lead-in
    decoder = Decoder()
    increments, states, learned_at, bad = [], [], None, []
    for k, at in enumerate(captures):
        phases, count_a, count_b = word(at)
        try:
            states.append(ring_state(phases))
            increment = decoder.step(phases, count_a, count_b)
        except ValueError:
            decoder.phase = None
            states.append(None)
            increment = None
            bad.append(k)
        if learned_at is None and decoder.offset_valid:
            learned_at = k
        elif learned_at is not None and increment is None and k not in bad:
            bad.append(k)
        increments.append(increment)
    if learned_at is None:
        fail('no sample allowed the bank offset to be learned')

    def steady(name):
        # The first read of a segment straddles the mode change, and the second can still hold the
        # window that the PFD keeps open until the first divider edge after a calibration.
        picked = [k for k in np.flatnonzero(segment == SEGMENTS.index(name))[2:] if k > learned_at]
        values = [increments[k] for k in picked if increments[k] is not None]
        if len(values) < 3:
            fail(f'segment {name} has {len(values)} good increments after the offset was learned')
        return picked, np.asarray(values, dtype=float)

    _, slow = steady('slow')
    _, fast = steady('fast')
    slow_count = slow.mean()
    gain = fast.mean() - slow_count
    if not gain > 0:
        fail(f'G_full = {gain} is not positive')

    # set-point: the window the TDC reports against the one at the PFD's inputs
    picked, setpoint = steady('setpoint')
    div_rises = crossings(time, waves['div'], half, True)
    true_ps = []
    for k in picked:
        following = div_rises[(div_rises > rises[k - 1]) & (div_rises < rises[k])]
        if len(following) != 1:
            fail(f'set-point cycle {k} has {len(following)} divider edges')
        true_ps.append((following[0] - rises[k - 1]) * 1e12)
    true_ps = float(np.mean(true_ps))
    reported_ps = (setpoint.mean() - slow_count) / gain * T_REF * 1e12
    set_signs = sum(bit('sgn', captures[k]) for k in picked)

    # divider first: what the sign flop reads
    lead = np.flatnonzero(segment == SEGMENTS.index('lead'))
    lead_signs = [bit('sgn', captures[k]) for k in lead]

    # every read after the offset is known must fall in the logic's range, and walked reads on the
    # increment expected from the interval and the rate
    slow_rate, fast_rate = slow_count / T_REF, (slow_count + gain) / T_REF
    walk_states = {'walk_slow': set(), 'walk_fast': set()}
    for k in range(learned_at + 1, total):
        if k in bad or segment[k] != segment[k - 1]:
            continue
        name = SEGMENTS[segment[k]]
        if name in walk_states:
            walk_states[name].add(states[k])
            rate = slow_rate if name == 'walk_slow' else fast_rate
            if abs(increments[k] - rate * (rises[k] - rises[k - 1])) > 2:
                bad.append(k)
        elif name != 'lead' and not slow_count - 2 <= increments[k] <= slow_count + gain + 2:
            bad.append(k)

    # state widths from the ring edges through the fast calibration; p(i) is a(i) inverted for even i
    span = (time > rises[segment == 2][1]) & (time < rises[segment == 2][-1])
    rising, falling = [], []
    for i in range(7):
        up = crossings(time[span], waves[f'a{i}'][span], half, i % 2 == 0)
        down = crossings(time[span], waves[f'a{i}'][span], half, i % 2 == 1)
        rising.append(up)
        falling.append(down)
    try:
        linearity = ring_linearity(rising, falling)
    except WaveformError as error:
        fail(f'fast-mode ring edges: {error}')
    span = (time > rises[segment == 1][1]) & (time < rises[segment == 1][-1])
    slow_edges = crossings(time[span], waves['a0'][span], half, True)
    if len(slow_edges) < 3:
        fail('too few slow-mode ring edges')
    slow_state = np.mean(np.diff(slow_edges)) / STATES

    # TDC supply power through the set-point
    span = (time >= rises[picked[0] - 1]) & (time <= rises[picked[-1]])
    power = np.trapezoid(-waves['idd'][span] * waves['vdd'][span], time[span]) / (time[span][-1] - time[span][0])

    return {
        'b_counts': slow_count, 'g_full_counts': gain, 'lsb_ps': T_REF / gain * 1e12,
        'static_phase_error_ps': true_ps - reported_ps, 'setpoint_window_ps': true_ps,
        'dnl_lsb': linearity.dnl, 'bad_reads': len(set(bad)), 'lead_in_samples': learned_at + 1,
        'fast_stage_ps': linearity.lsb * 1e12, 'slow_stage_ps': slow_state * 1e12,
        'slow_fast_ratio': slow_state / linearity.lsb, 'power_mw': power * 1e3,
        'walk_states_slow': len(walk_states['walk_slow']), 'walk_states_fast': len(walk_states['walk_fast']),
        'sign_setpoint_ones': set_signs,
        'sign_lead_1ns': lead_signs[len(lead_signs) // 2 - 1], 'sign_lead_100ps': lead_signs[-1],
    }


def main():
    time, waves = load(os.path.join(os.environ.get('SIGNOFF_DIR', '.'), 'tdc_words.txt'))
    figures = analyse(time, waves)
    for name, value in figures.items():
        print(f'{name} = {value:.4g}' if isinstance(value, float) else f'{name} = {value}')


if __name__ == '__main__':
    main()
