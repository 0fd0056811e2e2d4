import numpy as np
import pytest

from measure.phase_noise import (PhaseNoiseError, dbc, flicker_corner, fm_phase_noise, frequency_gain, isf_figures,
                                 kick_sensitivity, on_grid,
                                 ssb_phase_noise)

PERIOD = 1.25e-9
Q_MAX = 1e-12
CHARGE = 1e-14
OFFSETS = [0.0, 0.31 * PERIOD, 0.64 * PERIOD]


def gamma(phase):
    return 0.3 + np.cos(phase) - 0.4 * np.sin(2 * phase)


def oscillator(kicks, cycles=200, drift=None):
    """Crossings of three kinds of an ideal oscillator kicked at the given times by gamma."""
    shifts, phases, total = [], [], 0.0
    slow = drift or (lambda t: 0.0)
    for moment in kicks:
        phase = 2 * np.pi * np.mod((moment - total - slow(moment)) / PERIOD, 1.0)
        phases.append(phase)
        shifts.append(-gamma(phase) * CHARGE / Q_MAX * PERIOD / (2 * np.pi))
        total += shifts[-1]
    kinds = []
    for offset in OFFSETS:
        base = offset + PERIOD * np.arange(cycles)
        times = base + np.array([sum(s for k, s in zip(kicks, shifts) if k < moment) for moment in base])
        times = times + slow(base)
        kinds.append(times)
    return kinds, np.array(phases), np.array(shifts)


def kick_times(count=24, spacing=4):
    return 5 * PERIOD + PERIOD * (spacing * np.arange(count) + np.arange(count) / count + 0.05)


def test_kicks_give_the_sensitivity():
    kicks = kick_times()
    kinds, phases, _ = oscillator(kicks)
    period, found, sensitivity = kick_sensitivity(kinds, kicks, CHARGE, 0.6 * PERIOD)
    assert period == pytest.approx(PERIOD, rel=1e-9)
    assert np.allclose(found, phases, atol=1e-6)
    assert np.allclose(sensitivity * Q_MAX, gamma(phases), atol=1e-6)


def test_slow_drift_is_taken_out():
    kicks = kick_times()
    # the period drifts by about 0.1% over the run, as the bias settles
    drift = lambda t: 4e-15 * (t / 1e-9) ** 2 - 1.5e-17 * (t / 1e-9) ** 3  # noqa: E731
    kinds, phases, _ = oscillator(kicks, drift=drift)
    _, _, plain = kick_sensitivity(kinds, kicks, CHARGE, 0.6 * PERIOD)
    _, _, fitted = kick_sensitivity(kinds, kicks, CHARGE, 0.6 * PERIOD, drift=4)
    assert np.allclose(fitted * Q_MAX, gamma(phases), atol=1e-3)
    assert not np.allclose(plain * Q_MAX, gamma(phases), atol=0.05)


def test_earlier_edges_are_a_positive_shift():
    kicks = np.array([10.3 * PERIOD])
    kinds = [offset + PERIOD * np.arange(20) for offset in OFFSETS]
    for times in kinds:
        times[times > kicks[0]] -= 1e-12
    _, _, sensitivity = kick_sensitivity(kinds, kicks, CHARGE, 0.6 * PERIOD)
    assert sensitivity[0] == pytest.approx(2 * np.pi * 1e-12 / PERIOD / CHARGE, rel=1e-9)
    for times in kinds:
        times[times > kicks[0]] += 2e-12
    _, _, sensitivity = kick_sensitivity(kinds, kicks, CHARGE, 0.6 * PERIOD)
    assert sensitivity[0] == pytest.approx(-2 * np.pi * 1e-12 / PERIOD / CHARGE, rel=1e-9)


@pytest.mark.parametrize("garble", ["missing crossing", "extra crossing", "not finite", "kick outside",
                                    "kicks too close", "no charge", "kicks out of order"])
def test_garbled_kicks_fail(garble):
    kicks = kick_times(count=6)
    kinds, _, _ = oscillator(kicks, cycles=40)
    charge = CHARGE
    if garble == "missing crossing":
        kinds[1] = np.delete(kinds[1], 17)
    elif garble == "extra crossing":
        kinds[2] = np.sort(np.append(kinds[2], kinds[2][9] + 0.5 * PERIOD))
    elif garble == "not finite":
        kinds[0][5] = np.nan
    elif garble == "kick outside":
        kicks = np.append(kicks, 60 * PERIOD)
    elif garble == "kicks too close":
        kicks = np.sort(np.append(kicks, kicks[2] + 0.3 * PERIOD))
    elif garble == "no charge":
        charge = 0.0
    else:
        kicks = kicks[::-1]
    with pytest.raises(PhaseNoiseError):
        kick_sensitivity(kinds, kicks, charge, 0.6 * PERIOD)


def test_isf_figures_and_grid():
    phases = np.sort(np.random.default_rng(1).uniform(0, 2 * np.pi, 400))
    values = (0.2 + np.cos(phases)) / Q_MAX
    rms, dc = isf_figures(on_grid(phases, values, 256), Q_MAX)
    assert rms == pytest.approx(np.sqrt(0.04 + 0.5), rel=2e-3)
    assert dc == pytest.approx(0.2, abs=2e-3)


def test_grid_refuses_gaps_and_repeats():
    with pytest.raises(PhaseNoiseError):
        on_grid([0.1, 0.5, 1.0, 1.2], [1, 2, 3, 4], 24)
    with pytest.raises(PhaseNoiseError):
        on_grid([0.5, 0.5, 2.5, 4.5], [1, 2, 3, 4], 24)
    with pytest.raises(PhaseNoiseError):
        on_grid([0.5, 2.5, 7.0], [1, 2, 3], 24)


def one_source(sensitivity, thermal, flicker, offsets):
    sensitivity = np.atleast_2d(sensitivity)
    nodes, grid = sensitivity.shape
    thermal = np.broadcast_to(thermal, (1, nodes, grid))
    flicker = np.broadcast_to(np.asarray(flicker)[..., None], (1, nodes, grid, len(offsets)))
    return ssb_phase_noise(sensitivity, thermal, flicker, offsets)


def test_white_noise_known_answer():
    # constant sensitivity 1e12 rad/C, 10 pA/sqrt(Hz): L(1 MHz) = 1e24 x 1e-22 / (2 (2 pi 1e6)^2)
    grid = 32
    thermal, flicker = one_source(np.full(grid, 1e12), 1e-11, 0.0, [1e6])
    assert thermal[0, 0] == pytest.approx(100 / (2 * (2 * np.pi * 1e6) ** 2), rel=1e-12)
    assert dbc(thermal[0, 0]) == pytest.approx(-118.97, abs=0.01)
    assert flicker[0, 0] == 0


def test_flicker_takes_the_mean_and_thermal_the_rms():
    phases = 2 * np.pi * np.arange(64) / 64
    offsets = [1e5, 1e6]
    # no mean: flicker does not fold in, thermal halves
    thermal, flicker = one_source(1e12 * np.sin(phases), 1e-11, 1e-11, offsets)
    assert np.allclose(flicker, 0, atol=1e-30)
    assert thermal[0, 1] == pytest.approx(0.5 * 100 / (2 * (2 * np.pi * 1e6) ** 2), rel=1e-9)
    # mean of one half: a quarter of the flicker power
    thermal, flicker = one_source(1e12 * (0.5 + np.sin(phases)), 1e-11, 1e-11, offsets)
    assert flicker[0, 1] == pytest.approx(0.25 * 100 / (2 * (2 * np.pi * 1e6) ** 2), rel=1e-9)
    assert thermal[0, 1] == pytest.approx(0.75 * 100 / (2 * (2 * np.pi * 1e6) ** 2), rel=1e-9)


def test_source_between_two_nodes_cancels_where_they_match():
    grid = 16
    sensitivity = np.full((2, grid), 1e12)
    thermal = np.zeros((1, 2, grid))
    thermal[0, 0], thermal[0, 1] = 1e-11, -1e-11
    flicker = np.zeros((1, 2, grid, 1))
    parts, _ = ssb_phase_noise(sensitivity, thermal, flicker, [1e6])
    assert parts[0, 0] == pytest.approx(0, abs=1e-30)


@pytest.mark.parametrize("garble", ["short grid", "nan", "no offsets", "negative offset", "flicker shape"])
def test_garbled_densities_fail(garble):
    sensitivity = np.ones((2, 8))
    thermal = np.ones((3, 2, 8))
    flicker = np.ones((3, 2, 8, 2))
    offsets = [1e5, 1e6]
    if garble == "short grid":
        thermal = thermal[:, :, :7]
    elif garble == "nan":
        sensitivity[1, 3] = np.nan
    elif garble == "no offsets":
        offsets = []
    elif garble == "negative offset":
        offsets = [-1e5, 1e6]
    else:
        flicker = flicker[..., :1]
    with pytest.raises(PhaseNoiseError):
        ssb_phase_noise(sensitivity, thermal, flicker, offsets)


def test_flicker_corner_known_answer():
    offsets = np.logspace(4, 7, 7)
    thermal = 1e-2 / offsets ** 2
    flicker = thermal * 300e3 / offsets
    assert flicker_corner(offsets, thermal, flicker) == pytest.approx(300e3, rel=1e-9)
    # below the lowest offset, found on the slope of the first two
    assert flicker_corner(offsets, thermal, thermal * 3e3 / offsets) == pytest.approx(3e3, rel=1e-9)
    assert flicker_corner(offsets, thermal, thermal * 30e6 / offsets) == pytest.approx(30e6, rel=1e-9)


@pytest.mark.parametrize("garble", ["flat flicker", "zero part", "unsorted", "one offset"])
def test_garbled_corner_fails(garble):
    offsets = np.logspace(4, 7, 7)
    thermal = 1e-2 / offsets ** 2
    flicker = thermal * 300e3 / offsets
    if garble == "flat flicker":
        flicker = thermal * 2
    elif garble == "zero part":
        flicker[3] = 0
    elif garble == "unsorted":
        offsets = offsets[::-1]
    else:
        offsets, thermal, flicker = offsets[:1], thermal[:1], flicker[:1]
    with pytest.raises(PhaseNoiseError):
        flicker_corner(offsets, thermal, flicker)


# frequency gain from steps

F0 = 800e6
STEP_V = 4e-3
SEGMENT = 10 / F0


def stepped_run(gains, pattern, drift=0.0, curvature=0.0):
    """Crossings of three kinds of an oscillator whose frequency moves with the steps at once."""
    steps = np.array(pattern, dtype=float)
    segments = np.array([(k * SEGMENT, (k + 1) * SEGMENT) for k in range(len(steps))])
    frequency = F0 + steps @ np.array(gains) + curvature * (steps ** 2).sum(axis=1)
    kinds = []
    for offset in (0.0, 0.31, 0.64):
        times, phase, moment = [], offset, 0.0
        # integrate the phase segment by segment, with a drift linear in time
        grid = np.linspace(0, segments[-1, 1], 200001)
        rate = np.interp(grid, segments.ravel(), np.repeat(frequency, 2)) + drift * grid
        phase = offset + np.concatenate([[0.0], np.cumsum(0.5 * (rate[1:] + rate[:-1]) * np.diff(grid))])
        cycles = np.arange(np.ceil(phase[0]), np.floor(phase[-1]))
        times = np.interp(cycles, phase, grid)
        kinds.append(times[1:])
    return kinds, segments, steps


PATTERN = [[0, 0], [STEP_V, 0], [0, 0], [-STEP_V, 0], [0, 0], [0, STEP_V], [0, 0], [0, -STEP_V], [0, 0]]


def test_gain_known_answer():
    kinds, segments, steps = stepped_run([-2.5e9, 1.2e9], PATTERN)
    base, gains = frequency_gain(kinds, segments, steps, 0.2 * SEGMENT)
    assert base == pytest.approx(F0, rel=1e-7)
    assert gains == pytest.approx([-2.5e9, 1.2e9], rel=1e-4)


def test_gain_follows_the_node_order():
    kinds, segments, steps = stepped_run([1.2e9, -2.5e9], PATTERN)
    _, gains = frequency_gain(kinds, segments, steps, 0.2 * SEGMENT)
    assert gains == pytest.approx([1.2e9, -2.5e9], rel=1e-4)
    swapped = [[row[1], row[0]] for row in PATTERN]
    kinds, segments, steps = stepped_run([1.2e9, -2.5e9], swapped)
    _, gains = frequency_gain(kinds, segments, steps, 0.2 * SEGMENT)
    assert gains == pytest.approx([1.2e9, -2.5e9], rel=1e-4)


def test_gain_takes_out_drift_and_curvature():
    # 0.2% a microsecond of drift, and a bend that the central difference cancels
    kinds, segments, steps = stepped_run([-2.5e9, 1.2e9], PATTERN, drift=F0 * 2e-3 / 1e-6, curvature=1e10)
    _, gains = frequency_gain(kinds, segments, steps, 0.2 * SEGMENT)
    assert gains == pytest.approx([-2.5e9, 1.2e9], rel=1e-3)


@pytest.mark.parametrize("garble", ["did not move", "one sign moved", "signs disagree", "no negative step",
                                    "no still segment", "two nodes at once", "too few crossings", "missing kind"])
def test_garbled_gain_runs_fail(garble):
    gains, pattern, settle = [-2.5e9, 1.2e9], [list(row) for row in PATTERN], 0.2 * SEGMENT
    run = [list(row) for row in pattern]
    if garble == "did not move":
        gains = [-2.5e9, 0.0]
    elif garble == "one sign moved":
        # the frequency reads the same for the negative step as for no step
        run[3] = [0, 0]
    elif garble == "signs disagree":
        run[3] = [-2 * STEP_V, 0]
    elif garble == "no negative step":
        pattern[7] = run[7] = [0, STEP_V]
    elif garble == "no still segment":
        for index in (0, 2, 4, 6, 8):
            pattern[index] = run[index] = [STEP_V, 0]
    elif garble == "two nodes at once":
        pattern[1] = run[1] = [STEP_V, STEP_V]
    elif garble == "too few crossings":
        settle = 0.8 * SEGMENT
    kinds, segments, _ = stepped_run(gains, run)
    if garble == "missing kind":
        kinds[1] = np.array([])
    with pytest.raises(PhaseNoiseError):
        frequency_gain(kinds, segments, pattern, settle)


def test_frequency_noise_known_answer():
    # 100 Hz/sqrt(Hz) at 1 MHz: S_f 1e4 Hz^2/Hz, L = 1e4 / (2 x 1e12) = 5e-9, -83.0 dBc/Hz
    offsets = [1e5, 1e6]
    level = fm_phase_noise([[100.0, 100.0], [0.0, 10.0]], offsets)
    assert level[0, 1] == pytest.approx(5e-9, rel=1e-12)
    assert dbc(level[0, 1]) == pytest.approx(-83.01, abs=0.01)
    assert level[0, 0] == pytest.approx(100 * level[0, 1], rel=1e-12)
    assert level[1, 1] == pytest.approx(5e-11, rel=1e-12)


@pytest.mark.parametrize("garble", ["wrong length", "negative", "nan", "zero offset"])
def test_garbled_frequency_noise_fails(garble):
    noise, offsets = [100.0, 100.0], [1e5, 1e6]
    if garble == "wrong length":
        noise = [100.0]
    elif garble == "negative":
        noise = [100.0, -1.0]
    elif garble == "nan":
        noise = [100.0, np.nan]
    else:
        offsets = [0.0, 1e6]
    with pytest.raises(PhaseNoiseError):
        fm_phase_noise(noise, offsets)
