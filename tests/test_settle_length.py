"""settle_us from reset does not depend on how long the model runs."""

import pathlib
import tomllib

import pytest

from model import reset
from model.parameters import Converter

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


def case(name):
    data = tomllib.loads((CASES / f"{name}.toml").read_text())
    dco, tdc = data["dco"], data["tdc"]
    oscillator = Bands(dco["band"], dco.get("lock_fine", dco["fine"]), dco["fine_gain_hz"],
                       BAND_RATIO[data["corner"]])
    return oscillator, Converter(tdc["slow_count"], tdc["fast_gain"])


@pytest.mark.parametrize("name", ["dco_cut2_tt", "dco_cut2_ss", "dco_cut2_ff"])
def test_settle_us_at_3000_and_10000_cycles(name):
    starts = reset.run(*case(name), cycles=reset.CYCLES)
    assert len(starts) >= 16 and reset.CYCLES >= 10000

    # the model is causal, so the first 3,000 cycles of each long run are the short run
    long_worst, long_median = reset.worst_and_median([start.settle for start in starts])
    short_worst, short_median = reset.worst_and_median(
        [reset.judge(start.trace.errors[:SHORT]).settle for start in starts])
    print(f"{name}: settle_us worst {short_worst}, median {short_median} over {SHORT} cycles; "
          f"worst {long_worst}, median {long_median} over {reset.CYCLES} cycles")
    assert short_worst is not None and long_worst is not None
    assert abs(long_worst - short_worst) <= 1e-6
