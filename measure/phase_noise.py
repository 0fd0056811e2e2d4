"""Phase noise of a free-running oscillator from its impulse sensitivity and its device noise.

The sensitivity of a node is the phase shift per unit charge that a short kick into it gives,
as a function of the phase at which the kick lands (the impulse sensitivity function divided by
q_max). The phase noise then follows Hajimiri and Lee, "A General Theory of Phase Noise in
Electrical Oscillators", IEEE JSSC 33(2), 1998: white current noise folds in through the rms of
the sensitivity and flicker noise through its mean.
"""

import numpy as np


class PhaseNoiseError(ValueError):
    """Kick responses or noise densities that can't give a phase noise."""


def _flat(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) == 0:
        raise PhaseNoiseError(f"{name}: expected a flat, non-empty list")
    if not np.all(np.isfinite(values)):
        raise PhaseNoiseError(f"{name}: value is not finite")
    return values


def kick_sensitivity(crossings, kicks, charge, settle, drift=0):
    """Phase shift per coulomb of each kick, and the phase at which it landed.

    crossings holds one array per kind of crossing (a node's rising or falling edge), each with
    exactly one time a cycle. A kick moves every later crossing by the same time, once the
    disturbance has died away, so all crossings fit t = a_kind + n T + d(t) + (sum of the shifts
    of the kicks before t), where d is a slow drift of the given polynomial order (0 for none)
    that the crossings between kicks pin down. Crossings less than settle (a time, or one a
    kick) after a kick are left out. Returns the period, the phase of each kick in radians from
    the first kind's crossing, and the phase shift per coulomb, positive where the kick brings
    the edges earlier.
    """
    kinds = [_flat(times, f"crossings[{index}]") for index, times in enumerate(crossings)]
    kicks = _flat(kicks, "kicks")
    if np.any(np.diff(kicks) <= 0):
        raise PhaseNoiseError("kicks: times do not increase")
    if not np.isfinite(charge) or charge == 0:
        raise PhaseNoiseError(f"kick charge {charge!r} is not a usable charge")
    settle = np.broadcast_to(np.asarray(settle, dtype=float), kicks.shape)
    if not np.all(np.isfinite(settle)) or np.any(settle < 0):
        raise PhaseNoiseError("settle: must be finite and not negative")

    # one crossing a cycle in every kind, none missed
    period = np.median(np.concatenate([np.diff(times) for times in kinds if len(times) > 1] or [[np.nan]]))
    if not np.isfinite(period) or period <= 0:
        raise PhaseNoiseError("crossings: too few to find a period")
    for index, times in enumerate(kinds):
        steps = np.diff(times)
        if np.any(steps <= 0):
            raise PhaseNoiseError(f"crossings[{index}]: times do not increase")
        if np.any(np.abs(steps / period - 1) > 0.25):
            cycle = int(np.flatnonzero(np.abs(steps / period - 1) > 0.25)[0])
            raise PhaseNoiseError(f"crossings[{index}]: cycle {cycle} lasts {steps[cycle] / period:.2f} periods, "
                                  "a crossing is missing or extra")
    start = max(times[0] for times in kinds)
    stop = min(times[-1] for times in kinds)
    if kicks[0] <= start or kicks[-1] >= stop:
        raise PhaseNoiseError("kicks: every kick must fall between crossings of every kind")

    # least squares in the period, one offset a kind, the drift and one shift a kick
    if drift < 0 or drift != int(drift):
        raise PhaseNoiseError(f"drift order {drift!r} is not a whole number")
    terms = np.polynomial.legendre.legvander
    scale = lambda moment: 2 * (moment - start) / (stop - start) - 1  # noqa: E731
    # orders 0 and 1 are the offsets and the period
    first = 1 + len(kinds) + max(int(drift) - 1, 0)
    rows, observed = [], []
    for index, times in enumerate(kinds):
        for cycle, moment in enumerate(times):
            since = moment - kicks
            if np.any((since > 0) & (since < settle)):
                continue
            row = np.zeros(first + len(kicks))
            row[0] = cycle
            row[1 + index] = 1
            row[1 + len(kinds):first] = terms(np.atleast_1d(scale(moment)), int(drift))[0, 2:]
            row[first:] = since > 0
            rows.append(row)
            observed.append(moment)
    matrix = np.array(rows)
    counts = np.bincount(matrix[:, first:].sum(axis=1).astype(int), minlength=len(kicks) + 1)
    if np.any(counts < 2):
        segment = int(np.flatnonzero(counts < 2)[0])
        raise PhaseNoiseError(f"kicks: fewer than two settled crossings after kick {segment - 1} and before the "
                              "next, so its shift can't be told apart")
    solution, *_ = np.linalg.lstsq(matrix, np.array(observed), rcond=None)
    period = solution[0]
    offset = solution[1]
    shifts = solution[first:]

    # phase of each kick against the first kind, with the drift and the shifts of the kicks before it
    earlier = np.concatenate([[0.0], np.cumsum(shifts)[:-1]])
    slow = terms(scale(kicks), int(drift))[:, 2:] @ solution[1 + len(kinds):first] if drift >= 2 else 0.0
    phases = 2 * np.pi * np.mod((kicks - offset - slow - earlier) / period, 1.0)
    return period, phases, -2 * np.pi * shifts / period / charge


def on_grid(phases, values, points):
    """Values at points equally spaced phases from 0, by straight lines around the circle."""
    phases = _flat(phases, "phases")
    values = _flat(values, "values")
    if phases.shape != values.shape:
        raise PhaseNoiseError(f"{len(phases)} phases against {len(values)} values")
    if len(phases) < 3:
        raise PhaseNoiseError(f"{len(phases)} phases, at least 3 needed to cover a cycle")
    if np.any((phases < 0) | (phases >= 2 * np.pi)):
        raise PhaseNoiseError("phases: must lie in 0 to 2 pi")
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    if np.any(np.diff(phases) <= 0):
        raise PhaseNoiseError("phases: two samples at one phase")
    if np.max(np.diff(np.concatenate([phases, [phases[0] + 2 * np.pi]]))) > np.pi / 2:
        raise PhaseNoiseError("phases: a gap of more than a quarter cycle")
    grid = 2 * np.pi * np.arange(points) / points
    return np.interp(grid, phases, values, period=2 * np.pi)


def isf_figures(sensitivity, q_max):
    """rms and dc of the impulse sensitivity function Gamma = sensitivity x q_max, from equally
    spaced samples over one cycle."""
    gamma = _flat(sensitivity, "sensitivity") * q_max
    if not np.isfinite(q_max) or q_max <= 0:
        raise PhaseNoiseError(f"q_max {q_max!r} is not a positive charge")
    return float(np.sqrt(np.mean(gamma ** 2))), float(np.mean(gamma))


def ssb_phase_noise(sensitivity, thermal, flicker, offsets):
    """Single-sideband phase noise L(f), linear in 1/Hz, of each noise source, thermal and flicker apart.

    sensitivity: (nodes, grid), phase shift per coulomb at equally spaced phases.
    thermal: (sources, nodes, grid), white noise current of each source into each node, as a
    signed amplitude density in A/sqrt(Hz) (one-sided), so that a source between two nodes
    carries opposite signs.
    flicker: (sources, nodes, grid, offsets), the same for flicker noise at each offset.
    Returns two arrays (sources, offsets).
    """
    sensitivity = np.asarray(sensitivity, dtype=float)
    thermal = np.asarray(thermal, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    offsets = _flat(offsets, "offsets")
    if sensitivity.ndim != 2:
        raise PhaseNoiseError("sensitivity: expected nodes x phases")
    nodes, grid = sensitivity.shape
    if thermal.ndim != 3 or thermal.shape[1:] != (nodes, grid):
        raise PhaseNoiseError(f"thermal: shape {thermal.shape}, expected (sources, {nodes}, {grid})")
    if flicker.shape != thermal.shape + (len(offsets),):
        raise PhaseNoiseError(f"flicker: shape {flicker.shape}, expected {thermal.shape + (len(offsets),)}")
    for name, array in (("sensitivity", sensitivity), ("thermal", thermal), ("flicker", flicker)):
        if not np.all(np.isfinite(array)):
            raise PhaseNoiseError(f"{name}: value is not finite")
    if np.any(offsets <= 0):
        raise PhaseNoiseError("offsets: must be positive")

    omega = 2 * np.pi * offsets
    # White noise folds in through the mean square of the phase response, flicker through its mean.
    white = np.einsum("ng,sng->sg", sensitivity, thermal)
    slow = np.einsum("ng,sngf->sgf", sensitivity, flicker)
    thermal_part = np.mean(white ** 2, axis=1)[:, None] / (2 * omega ** 2)
    flicker_part = np.mean(slow, axis=1) ** 2 / (2 * omega ** 2)
    return thermal_part, flicker_part


def flicker_corner(offsets, thermal, flicker):
    """Offset at which the flicker part of the phase noise equals the thermal part.

    Found on a log-log line between the two offsets that bracket it, or beyond the ends on the
    slope of the nearest two.
    """
    offsets = _flat(offsets, "offsets")
    thermal = _flat(thermal, "thermal")
    flicker = _flat(flicker, "flicker")
    if not offsets.shape == thermal.shape == flicker.shape:
        raise PhaseNoiseError("offsets, thermal and flicker must have one length")
    if len(offsets) < 2:
        raise PhaseNoiseError("at least two offsets needed")
    if np.any(np.diff(offsets) <= 0) or offsets[0] <= 0:
        raise PhaseNoiseError("offsets: must be positive and increase")
    if np.any(thermal <= 0) or np.any(flicker <= 0):
        raise PhaseNoiseError("thermal and flicker parts must be positive")

    ratio = np.log(flicker / thermal)
    logs = np.log(offsets)
    slopes = np.diff(ratio) / np.diff(logs)
    if np.any(slopes >= 0):
        raise PhaseNoiseError("the flicker part does not fall faster than the thermal part")
    inside = np.flatnonzero((ratio[:-1] >= 0) & (ratio[1:] <= 0))
    if len(inside):
        index = inside[0]
    elif ratio[0] < 0:
        index = 0
    else:
        index = len(offsets) - 2
    return float(np.exp(logs[index] - ratio[index] / slopes[index]))


def segment_frequency(crossings, start, stop):
    """Frequency of the crossings between start and stop, one period shared by every kind."""
    rows, observed = [], []
    for index, times in enumerate(crossings):
        inside = times[(times >= start) & (times <= stop)]
        if len(inside) < 3:
            raise PhaseNoiseError(f"crossings[{index}]: {len(inside)} between {start:.4e} and {stop:.4e} s, "
                                  "at least 3 needed")
        for cycle, moment in enumerate(inside):
            row = np.zeros(1 + len(crossings))
            row[0] = cycle
            row[1 + index] = 1
            rows.append(row)
            observed.append(moment)
    matrix, observed = np.array(rows), np.array(observed)
    solution, *_ = np.linalg.lstsq(matrix, observed, rcond=None)
    period = solution[0]
    if period <= 0:
        raise PhaseNoiseError(f"crossings between {start:.4e} and {stop:.4e} s do not advance")
    residual = observed - matrix @ solution
    # standard error of the period, from the scatter of the crossings about the fit
    spread = np.sqrt(np.sum(residual ** 2) / max(len(observed) - matrix.shape[1], 1))
    error = spread / np.sqrt(np.sum((matrix[:, 0] - matrix[:, 0].mean()) ** 2))
    return 1 / period, error / period ** 2


# A step smaller than this share of the frequency is taken as no response at all.
LEAST_SHIFT = 1e-5
# the gains of the two signs of step must agree this closely
STEP_MISMATCH = 0.2


def frequency_gain(crossings, segments, steps, settle):
    """Frequency gain of each stepped node, in Hz a volt, and the unstepped frequency.

    crossings holds one array per kind of crossing, each with one time a cycle. segments holds
    the (start, stop) time of each part of the run, and steps the voltage step on each node in
    each part (segments x nodes), at most one node stepped a part. Every node needs a step of
    each sign and the run at least one unstepped part. Crossings less than settle after a part
    starts are left out. A stepped part is compared with the unstepped frequency drawn straight
    between the unstepped parts on either side, which takes out a slow drift. The gain is the
    central difference of the two signs, which must agree within STEP_MISMATCH and each move the
    frequency by more than LEAST_SHIFT of it and by more than 20 standard errors. Returns the
    frequency of the first unstepped part and the gains.
    """
    kinds = [_flat(times, f"crossings[{index}]") for index, times in enumerate(crossings)]
    for index, times in enumerate(kinds):
        if np.any(np.diff(times) <= 0):
            raise PhaseNoiseError(f"crossings[{index}]: times do not increase")
    segments = np.asarray(segments, dtype=float)
    steps = np.asarray(steps, dtype=float)
    if segments.ndim != 2 or segments.shape[1] != 2 or len(segments) == 0:
        raise PhaseNoiseError("segments: expected (start, stop) pairs")
    if steps.ndim != 2 or len(steps) != len(segments) or steps.shape[1] == 0:
        raise PhaseNoiseError(f"steps: shape {steps.shape}, expected ({len(segments)}, nodes)")
    if not (np.all(np.isfinite(segments)) and np.all(np.isfinite(steps))):
        raise PhaseNoiseError("segments and steps must be finite")
    if np.any(segments[:, 1] <= segments[:, 0] + settle) or np.any(segments[1:, 0] < segments[:-1, 1]):
        raise PhaseNoiseError("segments: each must outlast settle and follow the one before")
    if np.any(np.count_nonzero(steps, axis=1) > 1):
        raise PhaseNoiseError("steps: more than one node stepped in one segment")

    measured = [segment_frequency(kinds, start + settle, stop) for start, stop in segments]
    frequency = np.array([value for value, _ in measured])
    error = np.array([value for _, value in measured])
    middle = segments.mean(axis=1)

    # unstepped frequency at every part, by straight lines between the unstepped parts
    still = np.flatnonzero(~steps.any(axis=1))
    if len(still) == 0:
        raise PhaseNoiseError("steps: no unstepped segment to compare with")
    reference = np.interp(middle, middle[still], frequency[still])
    floor = np.sqrt(np.max(error[still]) ** 2 + error ** 2)

    gains = []
    for node in range(steps.shape[1]):
        signs = {}
        for sign in (1, -1):
            chosen = np.flatnonzero(np.sign(steps[:, node]) == sign)
            if len(chosen) == 0:
                raise PhaseNoiseError(f"node {node}: no {'positive' if sign > 0 else 'negative'} step")
            shift = frequency[chosen] - reference[chosen]
            if np.any(np.abs(shift) < np.maximum(LEAST_SHIFT * reference[chosen], 20 * floor[chosen])):
                raise PhaseNoiseError(f"node {node}: a {steps[chosen[0], node] * 1e3:+.1f} mV step moved the "
                                      f"frequency by {shift[0]:+.4g} Hz, too little to measure")
            signs[sign] = (shift.sum(), steps[chosen, node].sum(), np.mean(shift / steps[chosen, node]))
        upper, lower = signs[1][2], signs[-1][2]
        if upper * lower <= 0 or abs(upper - lower) > STEP_MISMATCH * max(abs(upper), abs(lower)):
            raise PhaseNoiseError(f"node {node}: gains of {upper:.4g} and {lower:.4g} Hz/V from the two signs of "
                                  "step do not agree")
        gains.append((signs[1][0] - signs[-1][0]) / (signs[1][1] - signs[-1][1]))
    return float(frequency[still[0]]), np.array(gains)


def fm_phase_noise(frequency_noise, offsets):
    """Single-sideband phase noise L(f) = S_f / (2 f^2), linear in 1/Hz, of a frequency noise
    given as a one-sided amplitude density in Hz/sqrt(Hz) at each offset (last axis)."""
    offsets = _flat(offsets, "offsets")
    frequency_noise = np.asarray(frequency_noise, dtype=float)
    if frequency_noise.ndim == 0 or frequency_noise.shape[-1] != len(offsets):
        raise PhaseNoiseError(f"frequency noise: shape {frequency_noise.shape}, expected {len(offsets)} offsets last")
    if not np.all(np.isfinite(frequency_noise)) or np.any(frequency_noise < 0):
        raise PhaseNoiseError("frequency noise: must be finite and not negative")
    if np.any(offsets <= 0):
        raise PhaseNoiseError("offsets: must be positive")
    return frequency_noise ** 2 / (2 * offsets ** 2)


def dbc(value):
    """A linear single-sideband phase noise as dBc/Hz, minus infinity for none."""
    with np.errstate(divide="ignore"):
        return 10 * np.log10(value)
