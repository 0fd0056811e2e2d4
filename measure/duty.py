"""Duty cycle of a clock over whole periods."""

import numpy as np

from measure.waveform import WaveformError, check_edges, edges


def duty_from_edges(rising, falling):
    """Duty cycle in % from the first rising edge to the last one.

    Each period between two rising edges must hold exactly one falling edge.
    """
    rising = check_edges(rising, "rising", minimum=2)
    falling = check_edges(falling, "falling")
    first, last = rising[0], rising[-1]
    falling = falling[(falling > first) & (falling < last)]

    period = np.searchsorted(rising, falling) - 1
    counts = np.bincount(period, minlength=len(rising) - 1)
    if np.any(counts != 1):
        bad = int(np.flatnonzero(counts != 1)[0])
        raise WaveformError(f"period starting at {rising[bad]:.6e} s has {counts[bad]} falling edges")

    high = np.sum(falling - rising[period])
    return float(100 * high / (last - first))


def duty_cycle(time, value, vdd, hysteresis=0.0):
    """Duty cycle in % of a sampled clock, measured at vdd/2."""
    threshold = vdd / 2
    rising = edges(time, value, threshold, "rising", hysteresis)
    falling = edges(time, value, threshold, "falling", hysteresis)
    return duty_from_edges(rising, falling)


def worst_duty(duties):
    """The duty cycle farthest from 50 %."""
    duties = np.asarray(duties, dtype=float)
    if duties.ndim != 1 or len(duties) == 0:
        raise ValueError("no duty cycles to choose from")
    return float(duties[np.argmax(np.abs(duties - 50))])
