"""Jitter estimate of the ADC clock by source, from the loop's transfers.

Every part is an estimate: the DCO's device noise comes in as phase noise
parameters, and the quantisers' residues are taken as white and uniform.
"""

from dataclasses import dataclass

import numpy

from .parameters import F_REF, T_REF
from .transfer import Transfer

LOW_HZ = 10e3
HIGH_HZ = 20e6
POINTS = 4000
# the ADC clock is the DCO divided by two
ADC_DIVIDE = 2


def offsets(low=LOW_HZ, high=HIGH_HZ, points=POINTS):
    return numpy.logspace(numpy.log10(low), numpy.log10(high), points)


def dco_free_running(noise, f):
    """Single-sideband phase noise of the free-running DCO, linear, 1/Hz.

    The level is the whole phase noise at the offset, flicker included, as a bench reads it.
    Measured points, where given, are followed between them (straight in log-log) and carried on
    as 1/f^2 above the last and 1/f^3 below the first.
    """
    if noise.points:
        known = numpy.log10(numpy.array([offset for offset, _ in noise.points]))
        levels = numpy.array([level for _, level in noise.points]) / 10
        where = numpy.log10(f)
        inside = numpy.interp(where, known, levels)
        above = levels[-1] - 2 * (where - known[-1])
        below = levels[0] - 3 * (where - known[0])
        return 10 ** numpy.where(where > known[-1], above, numpy.where(where < known[0], below, inside))
    measured = 10 ** (noise.dco_dbc_hz / 10)
    corner = noise.flicker_corner_hz
    return measured * (noise.offset_hz / f) ** 2 * (1 + corner / f) / (1 + corner / noise.offset_hz)


def timing_spectra(corner, f, transfer=None, dithered=True):
    """One-sided time-jitter spectra at the output (s^2/Hz) by source.

    dithered=False takes the fine code as plainly truncated, without the filter's error feedback.
    """
    transfer = transfer or Transfer.of(corner)
    f0 = corner.oscillator.divide * F_REF
    lsb = corner.converter.lsb
    z = numpy.exp(2j * numpy.pi * f * T_REF)

    # DCO: phase to time at the DCO, high-passed by the loop
    dco = 2 * dco_free_running(corner.noise, f) / (2 * numpy.pi * f0) ** 2
    dco *= numpy.abs(transfer.dco_to_output(f)) ** 2

    # TDC: q(k) - q(k-1), q uniform over one LSB, low-passed by the loop
    white = 2 * T_REF / 12
    tdc = white * lsb ** 2 * numpy.abs(1 - 1 / z) ** 2 * numpy.abs(transfer.closed_loop(f)) ** 2

    # fine code: truncation to a whole code, uniform over one code
    fine = white * lsb ** 2 * numpy.abs(transfer.fine_to_output(f)) ** 2

    # The filter feeds the truncated fraction back into its next sum, so the code error is
    # (1 - z^-1) of a uniform residue. The DCO integrates it, which leaves the phase error white.
    if dithered:
        fine *= numpy.abs(1 - 1 / z) ** 2
    return {"dco": dco, "tdc": tdc, "fine": fine}


@dataclass(frozen=True)
class Jitter:
    parts: dict
    total: float


def jitter(corner, transfer=None, low=LOW_HZ, high=HIGH_HZ, sources=("dco", "tdc", "fine"), dithered=True):
    """Integrated rms jitter of the ADC clock from low to high, s, with its parts by source.

    Division by two keeps the edges' time jitter, so the integral is the DCO's. The total is
    that of the sources asked for.
    """
    f = offsets(low, high)
    spectra = timing_spectra(corner, f, transfer, dithered)
    parts = {name: float(numpy.sqrt(numpy.trapezoid(spectra[name], f))) for name in sources}
    total = float(numpy.sqrt(sum(value ** 2 for value in parts.values())))
    return Jitter(parts, total)


def adc_phase_noise_dbc(corner, spectrum):
    """A time-jitter spectrum as single-sideband phase noise of the 400 MHz ADC clock, dBc/Hz."""
    f_adc = corner.oscillator.divide * F_REF / ADC_DIVIDE
    return 10 * numpy.log10((2 * numpy.pi * f_adc) ** 2 * spectrum / 2)
