"""settle_us from reset does not depend on how long the model runs."""

import pathlib
import tomllib

import math

import pytest

from model import reset
from model.parameters import T_REF, Converter, ParameterError

CASES = pathlib.Path(__file__).resolve().parent / "cases"
SHORT = 3000
# ratio of neighbouring bands near 800 MHz, from the loop bench's fits
BAND_RATIO = {"ss": 1.053, "tt": 1.040, "ff": 1.031}


class Bands:
    """Equal band ratios and a straight fine line through the case's 800 MHz point."""

    divide = 16

    def __init__(self, band, fine, step_hz, ratio):
        self.band, self.fine, self.step, self.ratio = band, fine, step_hz, ratio

    def frequency(self, band, fine):
        return 800e6 * self.ratio ** (band - self.band) * (1 + self.step / 800e6 * (fine - self.fine))


def microseconds(value):
    return "none" if value is None else f"{value * 1e6:.2f} us"


def case(name):
    data = tomllib.loads((CASES / f"{name}.toml").read_text())
    dco, tdc = data["dco"], data["tdc"]
    oscillator = Bands(dco["band"], dco.get("lock_fine", dco["fine"]), dco["fine_gain_hz"],
                       BAND_RATIO[data["corner"]])
    return oscillator, Converter(tdc["slow_count"], tdc["fast_gain"])


# the judge on known errors

def errors(step_cycle, cycles=3000, early=400e-12, late=0.0):
    return [reset.SET_POINT + (early if k < step_cycle else late) for k in range(cycles)]


def test_judge_counts_to_the_window_that_settles():
    # one early cycle moves a 16-cycle mean by 25 ps, so the first window wholly after the step
    # settles, and it ends at cycle 1000 + 15; the synchroniser adds 2
    result = reset.judge(errors(1000))
    assert result.settle == pytest.approx((1000 + 15 + reset.RESET_SYNC_CYCLES) * T_REF)
    assert result.final == pytest.approx(reset.SET_POINT)
    assert reset.judge(errors(1000, early=-400e-12)).settle == result.settle


def test_judge_refuses_a_late_step_and_a_far_lock_point():
    assert reset.judge(errors(3000 - reset.HOLD_CYCLES + 8)).settle is None
    assert reset.judge(errors(1000, late=60e-12)).settle is None
    assert reset.judge(errors(1000, late=-60e-12)).settle is None
    assert reset.judge(errors(1000, late=40e-12)).settle is not None


def test_judge_fails_on_short_or_garbled_errors():
    with pytest.raises(ParameterError, match="too short"):
        reset.judge(errors(10, cycles=2 * reset.HOLD_CYCLES - 1))
    garbled = errors(1000)
    garbled[1500] = math.nan
    with pytest.raises(ParameterError, match="not finite"):
        reset.judge(garbled)


def test_worst_and_median_in_either_order():
    assert reset.worst_and_median([30e-6, 10e-6, 20e-6, 40e-6]) == (40e-6, 25e-6)
    assert reset.worst_and_median([40e-6, 20e-6, 10e-6, 30e-6]) == (40e-6, 25e-6)
    assert reset.worst_and_median([10e-6, None, 30e-6]) == (None, 20e-6)
    assert reset.worst_and_median([None, None]) == (None, None)
    with pytest.raises(ParameterError):
        reset.worst_and_median([])


def test_starts_cover_divider_and_ring_phases():
    assert len(set(reset.STARTS)) == 16
    assert len({phase for phase, _ in reset.STARTS}) == 8
    assert len({ring for _, ring in reset.STARTS}) == 2


# 3,000 against 10,000 cycles from reset

@pytest.mark.parametrize("name", ["dco_cut2_tt", "dco_cut2_ss", "dco_cut2_ff"])
def test_settle_us_at_3000_and_10000_cycles(name):
    starts = reset.run(*case(name), cycles=reset.CYCLES)
    assert len(starts) >= 16 and reset.CYCLES >= 10000

    # the model is causal, so the first 3,000 cycles of each long run are the short run
    long_worst, long_median = reset.worst_and_median([start.settle for start in starts])
    short_worst, short_median = reset.worst_and_median(
        [reset.judge(start.trace.errors[:SHORT]).settle for start in starts])
    figures = (f"{name}: worst {microseconds(short_worst)} and median {microseconds(short_median)} over {SHORT} "
               f"cycles, worst {microseconds(long_worst)} and median {microseconds(long_median)} over "
               f"{reset.CYCLES}")
    assert short_worst is not None and long_worst is not None, figures
    assert abs(long_worst - short_worst) <= 1e-6, figures
