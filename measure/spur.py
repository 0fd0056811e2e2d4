"""Reference spur of the ADC clock from its edge times."""

import math

import numpy as np

from measure.waveform import WaveformError, check_edges


def reference_modulation(edges, f_ref):
    """Amplitude A in seconds of the f_ref component of the edge times.

    A straight line in edge index takes out the mean period, and the rest is
    projected onto a cosine and a sine at f_ref over whole reference periods.
    The line and the two tones are fitted together, because over a finite
    record a tone is not quite orthogonal to a line and a line fitted alone
    would take a small part of it.
    """
    edges = check_edges(edges, "output", minimum=3)
    index = np.arange(len(edges))
    slope, _ = np.polyfit(index, edges, 1)
    if not f_ref < 0.5 / slope:
        raise WaveformError(f"f_ref {f_ref:.6g} Hz is not below half the output rate {1 / slope:.6g} Hz")

    # whole reference periods
    periods = math.floor((edges[-1] - edges[0]) * f_ref)
    if periods < 2:
        raise WaveformError(f"edges span {periods} reference periods, at least 2 needed")
    count = min(int(round(periods / (f_ref * slope))), len(edges))

    index = index[:count]
    angle = 2 * math.pi * f_ref * slope * index
    basis = np.column_stack([np.ones(count), index, np.cos(angle), np.sin(angle)])
    fit, *_ = np.linalg.lstsq(basis, edges[:count] - edges[0], rcond=None)
    return float(math.hypot(fit[2], fit[3]))


def reference_spur_dbc(edges, f_ref, f_out=None):
    """Reference spur 20 log10(pi f_out A) in dBc.

    f_out is the mean edge rate unless it is given.
    """
    amplitude = reference_modulation(edges, f_ref)
    if f_out is None:
        edges = np.asarray(edges, dtype=float)
        f_out = (len(edges) - 1) / (edges[-1] - edges[0])
    if amplitude == 0:
        return -math.inf
    return 20 * math.log10(math.pi * f_out * amplitude)
