import pathlib
import sys
from types import SimpleNamespace

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import model as model_bench  # noqa: E402
from model import parameters  # noqa: E402

POINTS = [(0, 726.822), (256, 777.237), (512, 814.58), (768, 843.362), (1023, 866.141)]


def first_start(fine=403):
    oscillator = parameters.Oscillator.from_points({22: [(code, f * 1e6) for code, f in POINTS]}, 16)
    converter = parameters.Converter(19.5, 334.5)
    corner = parameters.Corner("start", oscillator, converter, 22, fine, parameters.Gain(15, 7))
    return {"corner": corner, "band": 22}, converter, SimpleNamespace(table={22: POINTS})


def test_case_reads_back_as_the_measured_corner(tmp_path):
    first, converter, oscillator = first_start()
    noise = parameters.Noise(-108.8, 1e6, 362e3, ((1e4, -40.5), (1e5, -78.25), (1e6, -108.8)))
    model_bench.write_case({"name": "tt", "dir": tmp_path}, first, converter, oscillator, noise)
    case = parameters.load(tmp_path / "case.toml")
    assert case.name == "tt"
    assert case.plant_gain == pytest.approx(first["corner"].plant_gain, rel=1e-6)
    assert (case.kp.mantissa, case.kp.shift) == (15, 7)
    assert case.noise.dco_dbc_hz == pytest.approx(-108.8)
    assert case.noise.flicker_corner_hz == pytest.approx(362e3)
    assert case.noise.points == ((1e4, -40.5), (1e5, -78.25), (1e6, -108.8))


def test_case_without_noise_keeps_the_budget_default(tmp_path):
    first, converter, oscillator = first_start()
    model_bench.write_case({"name": "ss", "dir": tmp_path}, first, converter, oscillator, None)
    text = (tmp_path / "case.toml").read_text()
    assert "[noise]" not in text
    assert parameters.load(tmp_path / "case.toml").noise == parameters.Noise()


def test_case_with_a_fine_code_off_the_range_fails(tmp_path):
    first, converter, oscillator = first_start()
    first["corner"] = SimpleNamespace(fine=1024, kp=parameters.Gain(15, 7))
    with pytest.raises(parameters.ParameterError):
        model_bench.write_case({"name": "tt", "dir": tmp_path}, first, converter, oscillator, None)
