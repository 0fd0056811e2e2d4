"""TDC linearity from the ring edges, and its calibration from decoded increments."""

from dataclasses import dataclass

import numpy as np

from measure.tdc_decode import STATES
from measure.waveform import WaveformError, check_edges

STAGES = 7


@dataclass
class RingLinearity:
    widths: np.ndarray  # seconds, indexed by ring state S
    lsb: float  # mean state width, seconds
    dnl: float  # worst |w / mean(w) - 1|


@dataclass
class Calibration:
    b: float  # slow count of one reference period
    g_full: float  # fast count minus b
    reference_period: float

    @property
    def lsb(self):
        return self.reference_period / self.g_full


def ring_linearity(rising, falling):
    """State widths, mean width and DNL of the ring from its phase edges.

    rising and falling hold the edge times of p0..p6. The ring must step
    through p0..p6 rising and then p0..p6 falling. Transition m starts
    state (m + 1) mod 14, as tdc_decode.ring_state counts them. Only whole
    periods from the first p0 rising edge are used.
    """
    if len(rising) != STAGES or len(falling) != STAGES:
        raise WaveformError(f"expected edges of {STAGES} phases rising and falling")
    times = []
    labels = []
    for transition, train in enumerate(list(rising) + list(falling)):
        train = check_edges(train, f"transition {transition}")
        times.append(train)
        labels.append(np.full(len(train), transition))
    times = np.concatenate(times)
    labels = np.concatenate(labels)
    order = np.argsort(times, kind="stable")
    times, labels = times[order], labels[order]

    # whole periods from the first p0 rise
    start = int(np.argmax(labels == 0))
    periods = (len(labels) - 1 - start) // STATES
    if labels[start] != 0 or periods < 1:
        raise WaveformError("not one whole ring period in the edges")
    stop = start + periods * STATES + 1
    times, labels = times[start:stop], labels[start:stop]
    expected = np.arange(len(labels)) % STATES
    if np.any(labels != expected):
        position = int(np.flatnonzero(labels != expected)[0])
        raise WaveformError(f"ring transitions out of order at {times[position]:.6e} s")

    # widths by state
    spans = np.diff(times).reshape(periods, STATES).mean(axis=0)
    widths = np.roll(spans, 1)
    lsb = float(np.mean(widths))
    dnl = float(np.max(np.abs(widths / lsb - 1)))
    return RingLinearity(widths, lsb, dnl)


def _counts(increments, name):
    values = list(increments)
    if not values:
        raise WaveformError(f"{name}: no increments")
    if any(value is None for value in values):
        raise WaveformError(f"{name}: contains a bad read")
    return np.asarray(values, dtype=float)


def calibrate(slow_increments, fast_increments, reference_period):
    """B and G_full from the increments D taken with cal_slow and with cal_fast held."""
    b = float(np.mean(_counts(slow_increments, "slow increments")))
    g_full = float(np.mean(_counts(fast_increments, "fast increments"))) - b
    if not g_full > 0:
        raise WaveformError(f"G_full = {g_full} is not positive")
    return Calibration(b, g_full, reference_period)


def window_time(increments, calibration):
    """The window the TDC reports, (mean(D) - B) / G_full * T_ref, in seconds."""
    mean = float(np.mean(_counts(increments, "increments")))
    return (mean - calibration.b) / calibration.g_full * calibration.reference_period


def worst(values, center=0.0):
    """The value farthest from center."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) == 0:
        raise ValueError("no values to choose from")
    return float(values[np.argmax(np.abs(values - center))])


@dataclass
class StaticPhaseError:
    mean: float  # seconds, true window minus reported window, over every window
    spread: float  # seconds, between the means of the first and the second half of the windows
    errors: np.ndarray  # seconds, one a window


def static_phase_error(true_windows, increments, cycles, slow_count, gain, reference_period):
    """The window at the PFD minus the window the TDC reports, window by window, with its spread.

    Window k lasts true_windows[k] at the PFD's inputs and moves the ring on by increments[k]
    states over a cycle of cycles[k] seconds. It reports (D - B cycle / T_ref) / G_full T_ref,
    with B = slow_count and G_full = gain counted over T_ref. The windows follow each other as
    in lock, so a window's error depends on the ring state it starts in. The spread is the size
    of the difference between the means of the first and the second half of the windows (the
    odd one out of an odd count goes to neither), so it shows how far the mean still moves with
    the choice of windows.
    """
    arrays = [np.asarray(values, dtype=float) for values in (true_windows, increments, cycles)]
    if any(values.ndim != 1 for values in arrays) or len({len(values) for values in arrays}) != 1:
        raise WaveformError("windows, increments and cycles must be lists of one length")
    true_windows, increments, cycles = arrays
    if len(true_windows) < 2:
        raise WaveformError(f"{len(true_windows)} windows: at least two are needed for a spread")
    if not all(np.all(np.isfinite(values)) for values in arrays) or not np.isfinite(slow_count):
        raise WaveformError("a window, increment, cycle or B is not a number")
    if not gain > 0 or not reference_period > 0 or np.any(cycles <= 0):
        raise WaveformError("G_full, T_ref and every cycle must be positive")

    reported = (increments - slow_count * cycles / reference_period) / gain * reference_period
    errors = true_windows - reported
    half = len(errors) // 2
    spread = float(abs(np.mean(errors[:half]) - np.mean(errors[-half:])))
    return StaticPhaseError(float(np.mean(errors)), spread, errors)
