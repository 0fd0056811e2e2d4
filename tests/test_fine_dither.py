"""The fine code's step in the jitter estimate, with and without the filter's error-feedback dither."""

import math
import pathlib

import pytest

from model import noise, parameters
from model.parameters import F_REF, T_REF
from model.transfer import Transfer

CASES = pathlib.Path(__file__).resolve().parent / "cases"
OVERLAP = 1 / 64


@pytest.fixture(scope="module")
def tt():
    return parameters.load(CASES / "dco_cut2_tt.toml")


def fine_part(corner, transfer=None, dithered=True, **band):
    return noise.jitter(corner, transfer, sources=("fine",), dithered=dithered, **band).parts["fine"]


def step_time(corner):
    """One fine code's drift of the divider edge in a reference period, s."""
    return corner.fine_gain * T_REF / (corner.oscillator.divide * F_REF)


# slow proportional loop over the whole band, where both forms have a closed form

@pytest.mark.parametrize("loop_gain", [0.002, 0.005])
def test_dithered_step_is_white_phase(tt, loop_gain):
    # the new code runs 1/64 of a period into the next cycle, so two taps carry it
    transfer = Transfer(plant=tt.plant_gain, kp=loop_gain / tt.plant_gain, ki=0.0)
    expected = step_time(tt) * math.sqrt(((1 - OVERLAP) ** 2 + OVERLAP ** 2) / 12)
    assert fine_part(tt, transfer, low=1.0, high=F_REF / 2) == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("loop_gain", [0.002, 0.005])
def test_plain_truncation_is_a_random_walk(tt, loop_gain):
    # x(k+1) = (1 - e) x(k) + n(k) holds a variance of var(n) / (2 e) for a small loop gain e
    transfer = Transfer(plant=tt.plant_gain, kp=loop_gain / tt.plant_gain, ki=0.0)
    expected = step_time(tt) / math.sqrt(12 * 2 * loop_gain)
    result = fine_part(tt, transfer, dithered=False, low=1.0, high=F_REF / 2)
    assert result == pytest.approx(expected, rel=0.03)


# the tt case in its own loop, 10 kHz to 20 MHz

def test_dithered_step_at_tt(tt):
    # 139.8 kHz a code drifts 3.5 ps a period, so about 1.0 ps rms
    expected = step_time(tt) / math.sqrt(12)
    assert expected == pytest.approx(1.01e-12, rel=0.01)
    assert fine_part(tt) == pytest.approx(expected, rel=0.1)


def test_plain_truncation_at_tt(tt):
    assert fine_part(tt, dithered=False) == pytest.approx(2.83e-12, rel=0.05)


def test_dither_is_the_default_and_lowers_the_term(tt):
    dithered, plain = fine_part(tt), fine_part(tt, dithered=False)
    assert noise.jitter(tt).parts["fine"] == dithered
    assert 2.5 < plain / dithered < 3.5


@pytest.mark.parametrize("name, expected", [("dco_cut2_ss", 0.92e-12), ("dco_cut2_ff", 1.74e-12)])
def test_dithered_step_scales_with_the_fine_gain(name, expected):
    corner = parameters.load(CASES / f"{name}.toml")
    assert fine_part(corner) == pytest.approx(expected, rel=0.1)
