"""Phase error between the reference and divider edge trains."""

import numpy as np

from measure.waveform import WaveformError, check_edges


def phase_errors(reference, divider, period=None, start=None, stop=None, min_cycles=2):
    """Per-cycle error div - ref in seconds, positive when the divider is late.

    Every reference edge between start and stop is paired with the nearest
    divider edge, which must lie within half a reference period of it. The
    period is the median reference spacing unless it is given.
    """
    reference = check_edges(reference, "reference")
    divider = check_edges(divider, "divider")
    if period is None:
        if len(reference) < 2:
            raise WaveformError("reference: at least 2 edges needed for its period")
        period = float(np.median(np.diff(reference)))
    if not period > 0:
        raise WaveformError(f"reference period {period} is not positive")

    # reference edges in the window
    selected = np.ones(len(reference), dtype=bool)
    if start is not None:
        selected &= reference >= start
    if stop is not None:
        selected &= reference <= stop
    reference = reference[selected]
    if len(reference) < min_cycles:
        raise WaveformError(f"{len(reference)} reference edges in the window, at least {min_cycles} needed")

    # nearest divider edge
    after = np.clip(np.searchsorted(divider, reference), 0, len(divider) - 1)
    before = np.clip(after - 1, 0, len(divider) - 1)
    nearest = np.where(np.abs(divider[before] - reference) <= np.abs(divider[after] - reference), before, after)
    errors = divider[nearest] - reference

    unpaired = np.flatnonzero(np.abs(errors) >= period / 2)
    if len(unpaired):
        edge = reference[unpaired[0]]
        raise WaveformError(f"reference edge at {edge:.6e} s has no divider edge within half a period")
    if np.any(np.diff(nearest) == 0):
        raise WaveformError("two reference edges paired with one divider edge")
    return errors


def mean_phase_error(reference, divider, period=None, start=None, stop=None, min_cycles=2):
    """Mean of phase_errors over the window, in seconds."""
    return float(np.mean(phase_errors(reference, divider, period, start, stop, min_cycles)))
