"""Settling from reset over a grid of starting phases of the divider and the TDC ring."""

import statistics
from dataclasses import dataclass

from measure.settling import settle_cycle
from measure.waveform import WaveformError

from . import sequencer
from .parameters import T_REF, ParameterError

CYCLES = 10000
DIVIDER_PHASES = tuple((index + 0.5) / 8 for index in range(8))
RING_STARTS = (0.37, 0.87)
STARTS = tuple((phase, ring) for phase in DIVIDER_PHASES for ring in RING_STARTS)

SET_POINT = T_REF / 64
SETTLE_BAND = 20e-12
LOCK_BAND = 50e-12
RESET_SYNC_CYCLES = 2

# The slow-count refresh moves the lock point in steps, so the final value is the mean over two
# refresh periods, and the settled mean must hold through them.
HOLD_CYCLES = 2 * sequencer.REFRESH_PERIOD


@dataclass(frozen=True)
class Settling:
    final: float
    settle: float | None


def judge(errors):
    """Settling of one start's per-cycle phase error from reset: the settle time counts the reset
    synchroniser, and is None unless the 16-cycle mean holds within 20 ps of the final mean for the
    last HOLD_CYCLES cycles and that mean lies within 50 ps of the set-point."""
    cycles = len(errors)
    if cycles < 2 * HOLD_CYCLES:
        raise ParameterError(f"{cycles} cycles from reset is too short to judge settling")
    try:
        final, cycle, _ = settle_cycle(errors, SETTLE_BAND, final_cycles=HOLD_CYCLES)
    except WaveformError as error:
        raise ParameterError(f"settling from reset: {error}") from None
    held = cycle <= cycles - HOLD_CYCLES
    near = abs(final - SET_POINT) <= LOCK_BAND
    return Settling(final, (cycle + RESET_SYNC_CYCLES) * T_REF if held and near else None)


@dataclass
class Start:
    divider_phase: float
    ring_start: float
    startup: sequencer.Startup
    trace: sequencer.StartupTrace
    settling: Settling

    @property
    def settle(self):
        return self.settling.settle


def run(oscillator, converter, cycles=CYCLES, starts=STARTS):
    """Every start from reset for the same number of cycles, in the order of starts."""
    results = []
    for divider_phase, ring_start in starts:
        startup = sequencer.Startup(oscillator, converter, divider_phase, ring_start)
        trace = startup.run(cycles)
        results.append(Start(divider_phase, ring_start, startup, trace, judge(trace.errors)))
    return results


def worst_and_median(settles):
    """(latest, median) settle time over the starts. The latest is None where any start did not
    settle, and the median is then over those that did, or None."""
    if not settles:
        raise ParameterError("no start to judge")
    settled = [value for value in settles if value is not None]
    worst = max(settled) if len(settled) == len(settles) else None
    median = statistics.median(settled) if settled else None
    return worst, median
