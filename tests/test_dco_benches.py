"""The dco_step, dco_start and dco_dac decks on a behavioural DCO with known kicks."""

import math
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
STANDIN = ROOT / "tests" / "cases" / "dco_standin.spice"

# stand-in defaults, as in its .param lines
F_BASE, F_BAND, F_CODE, GATE_GAIN = 500e6, 12e6, 140e3, 100e6
C_FILTER = 35e-12
VDD = 1.8


def run(tmp_path, bench, **params):
    """Run a bench deck on the stand-in with some parameters changed, and return its figures."""
    standin = STANDIN.read_text()
    for name, value in params.items():
        standin, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", standin)
        assert count == 1, name
    (tmp_path / "standin.spice").write_text(standin)
    deck = (ROOT / "benches" / f"{bench}.sp").read_text()
    deck = deck.replace(".include spice/bias.spice\n", "")
    deck = deck.replace(".include spice/dco.spice\n", f".include {tmp_path / 'standin.spice'}\n")
    (tmp_path / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=600)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            figures[match[1]] = float(match[2])
    return figures


def code_kick(codes):
    """Coupling from the fine4 line that moves the gate by this many fine codes."""
    volts = codes * F_CODE / GATE_GAIN
    return C_FILTER * volts / (VDD - volts)


# fine step

def test_step_without_kick_has_no_tail(tmp_path):
    figures = run(tmp_path, "dco_step")
    assert figures["step_band"] == 19
    assert figures["code_khz"] == pytest.approx(140, rel=0.01)
    assert figures["tail_pct"] < 0.3
    assert abs(figures["filt_fall_codes"]) < 0.02


def test_step_kick_reads_as_tail(tmp_path):
    # a kick of 1.6 codes is 10% of the 16-code step, and lasts for the filter's 35 us
    figures = run(tmp_path, "dco_step", c_code_kick=code_kick(1.6))
    assert figures["tail_pct"] == pytest.approx(10, rel=0.03)


def test_filter_fall_picks_the_injection(tmp_path):
    offset = 0.7 * F_CODE / GATE_GAIN
    figures = run(tmp_path, "dco_step", c_switch_kick=code_kick(1.5), replica_offset=offset)
    assert figures["fall_step_codes"] == pytest.approx(-1.5, rel=0.03)
    assert figures["filt_static_codes"] == pytest.approx(0.7, rel=0.03)
    assert figures["filt_fall_codes"] == pytest.approx(1.5, rel=0.03)


def test_filter_fall_picks_the_static_difference(tmp_path):
    offset = -1.5 * F_CODE / GATE_GAIN
    figures = run(tmp_path, "dco_step", c_switch_kick=code_kick(0.7), replica_offset=offset)
    assert figures["fall_step_codes"] == pytest.approx(-0.7, rel=0.03)
    assert figures["filt_static_codes"] == pytest.approx(-1.5, rel=0.03)
    assert figures["filt_fall_codes"] == pytest.approx(1.5, rel=0.03)


def test_step_without_oscillation_prints_no_figure(tmp_path):
    figures = run(tmp_path, "dco_step", swing=0)
    assert "tail_pct" not in figures and "filt_fall_codes" not in figures


# start-up

def test_start_error_of_a_slow_replica(tmp_path):
    # The switch closes as filt_fast passes 1.0 V on its ramp, with the gate near 0 and the
    # replica at half the supply; from there the gate follows the replica with r_fast times C.
    r_fast = 10e3
    tau = r_fast * C_FILTER
    ramp = 100e-9
    slope = VDD / 2 / ramp
    closing = ramp * 1.0 / VDD
    lag = slope * tau + (0.5 - slope * tau) * math.exp(-(ramp - closing) / tau)
    f_final = F_BASE + 16 * F_BAND + 512 * F_CODE
    window = 15 / f_final
    lag_at_check = lag * math.exp(-(1e-6 - ramp) / tau) * tau / window * (1 - math.exp(-window / tau))
    expected = 100 * GATE_GAIN * lag_at_check / f_final
    figures = run(tmp_path, "dco_start", r_fast=r_fast)
    assert figures["f_final_mhz"] == pytest.approx(f_final / 1e6, rel=1e-4)
    assert figures["start_error_pct"] == pytest.approx(expected, rel=0.05)


def test_start_with_a_fast_replica_is_settled(tmp_path):
    figures = run(tmp_path, "dco_start")
    assert figures["start_error_pct"] < 0.005


def test_start_without_oscillation_prints_no_figure(tmp_path):
    figures = run(tmp_path, "dco_start", swing=0)
    assert "start_error_pct" not in figures


# DAC carry

def test_carry_of_an_even_dac(tmp_path):
    figures = run(tmp_path, "dco_dac")
    assert figures["carry_lsb"] == pytest.approx(1, abs=1e-3)
    assert figures["lsb_na"] == pytest.approx(250, rel=1e-3)


def test_carry_that_falls_is_negative(tmp_path):
    # three LSB lost at the carry: the step is -2 LSB of a mean LSB 3/1023 short
    figures = run(tmp_path, "dco_dac", dac_carry=750e-9)
    assert figures["carry_lsb"] == pytest.approx(-2 / (1 - 3 / 1023), rel=1e-3)
    assert figures["carry_dnl_lsb"] == pytest.approx(-3 / (1 - 3 / 1023), rel=1e-3)


def test_dac_without_full_scale_prints_no_figure(tmp_path):
    figures = run(tmp_path, "dco_dac", dac_lsb=0)
    assert "carry_lsb" not in figures


def test_dac_without_oscillation_prints_no_figure(tmp_path):
    figures = run(tmp_path, "dco_dac", swing=0)
    assert "carry_lsb" not in figures
