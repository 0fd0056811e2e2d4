"""Measurement parts of the loop bench: settling time, code logs and sampled words."""

import importlib.util
import math
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop)

T_REF = loop.T_REF


def decaying(start, final, tau_cycles, cycles):
    return [(k * T_REF, final + (start - final) * math.exp(-k / tau_cycles)) for k in range(cycles)]


def test_settling_time_of_a_known_decay():
    # 1 ns decaying with a 5-cycle time constant: the 16-cycle mean is within 20 ps of
    # the end after about 5 ln(1 ns / 20 ps) cycles, plus the part of the window still early
    errors = decaying(1.3125e-9, 312.5e-12, 5.0, 64)
    final, settle, _ = loop.settle_time(errors, 0.0)
    assert final == pytest.approx(312.5e-12, abs=2e-12)
    assert 20 * T_REF < settle < 35 * T_REF
    slower = decaying(1.3125e-9, 312.5e-12, 10.0, 64)
    assert loop.settle_time(slower, 0.0)[1] > settle


def test_settling_needs_enough_cycles():
    with pytest.raises(loop.BenchError):
        loop.settle_time(decaying(1e-9, 0.0, 5.0, 20), 0.0)


def test_settled_run_must_hold():
    errors = decaying(1.3125e-9, 312.5e-12, 5.0, 64)
    _, settle, _ = loop.settle_time(errors, 0.0)
    assert loop.judge_settling({"errors": errors, "settle": settle})
    late = decaying(1.3125e-9, 312.5e-12, 16.0, 64)
    _, settle_late, _ = loop.settle_time(late, 0.0)
    assert not loop.judge_settling({"errors": late, "settle": settle_late})


def test_code_log_allows_unknown_only_before_reset(tmp_path):
    log = tmp_path / "codes.log"
    log.write_text("100.0 x x\n20100.0 16 512\n40100.0 16 530\n")
    assert loop.read_log(log, 3) == [[20100.0, 16.0, 512.0], [40100.0, 16.0, 530.0]]
    log.write_text("100.0 16 512\n20100.0 x 530\n")
    with pytest.raises(loop.BenchError):
        loop.read_log(log, 3)


def test_code_log_truncated_or_missing(tmp_path):
    log = tmp_path / "codes.log"
    log.write_text("100.0 16 512\n20100.0 16\n")
    with pytest.raises(loop.BenchError):
        loop.read_log(log, 3)
    with pytest.raises(loop.BenchError):
        loop.read_log(tmp_path / "absent.log", 3)


def test_words_from_measured_bits():
    vdd = 1.8
    values = {}
    # count a = 5, count b = 6, phases 0000111 (state 3), sign 1
    for name in loop.WORD:
        values[f"w0_{name}"] = 0.0
    for name in ("cnta2", "cnta0", "cntb2", "cntb1", "ph2", "ph1", "ph0", "sgn"):
        values[f"w0_{name}"] = vdd
    assert loop.words_from(values, 1, vdd) == [(0b0000111, 5, 6, 1)]
    del values["w0_cntb3"]
    with pytest.raises(loop.BenchError):
        loop.words_from(values, 1, vdd)
