"""Measurement parts of the loop bench: settling time, code logs and sampled words."""

import importlib.util
import math
import pathlib

import pytest

from measure.waveform import WaveformError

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


def settled(errors):
    final, settle, _ = loop.settle_time(errors, 0.0)
    return {"errors": errors, "settle": settle, "final": final}


def test_settled_run_must_hold():
    assert loop.judge_settling(settled(decaying(1.3125e-9, 312.5e-12, 20.0, 200)))
    assert not loop.judge_settling(settled(decaying(1.3125e-9, 312.5e-12, 80.0, 200)))


def test_dead_loop_is_not_locked():
    # a loop that never acts holds its 1 ns step perfectly still
    still = [(k * T_REF, 1.3125e-9) for k in range(200)]
    assert loop.settle_time(still, 0.0)[1] == 15 * T_REF
    assert not loop.judge_settling(settled(still))


def test_lock_point_must_be_near_the_set_point():
    assert not loop.judge_settling(settled(decaying(1.3125e-9, 370e-12, 10.0, 200)))
    assert loop.judge_settling(settled(decaying(1.3125e-9, 345e-12, 10.0, 200)))


# ten-cycle run, made up from an ideal loop with the RTL's three-cycle delay

B, G_FULL = 20.0, 330.0
FIRST_REF = 40e-9
SLOPE_MHZ = 0.143


def ten_cycle(step=200e-12, gain=0.11, sign=1, preset=600, drift=35e-12):
    """A DCO that drifts the divider `drift` later a cycle at the preset, and a PI loop on it."""
    edges = loop.WARM_CYCLES + loop.TEN_CYCLES + 2
    lsb = T_REF / G_FULL
    plant = G_FULL * SLOPE_MHZ / loop.F_TARGET_MHZ
    errors, fines, integral = [], [], 0.0
    error = loop.SET_POINT + step
    for k in range(edges):
        errors.append((FIRST_REF + k * T_REF, error))
        fine = preset
        if k >= 3:
            measured = (errors[k - 3][1] - loop.SET_POINT) / lsb
            integral += gain * 5 / 512 / plant * measured
            fine = preset + sign * round(gain / plant * measured + integral)
        fines.append(fine)
        error += drift - (fine - preset) * SLOPE_MHZ / loop.F_TARGET_MHZ * T_REF
    increments = [None] + [round(B + G_FULL * errors[j - 1][1] / T_REF) for j in range(1, edges)]

    # the log at edge k shows the code of the cycle that ends there, and the read of edge j
    # comes at the falling edge after edge j + 1
    codes = [[(FIRST_REF + k * T_REF + 100e-12) * 1e12, 16, fines[k - 1] if k else preset]
             for k in range(edges)]
    reads = [[(FIRST_REF + (j + loop.RTL_LAG) * T_REF + 100e-12) * 1e12, increments[j] or 0, 1, 1]
             for j in range(1, edges - 1)]
    return {"errors": errors, "increments": increments, "codes": codes, "reads": reads,
            "first_ref": FIRST_REF, "fine": preset, "slope_mhz": SLOPE_MHZ}


def test_ideal_ten_cycle_run_passes():
    verdict = loop.judge_ten_cycles(ten_cycle(), {"b": B, "g_full": G_FULL})
    assert verdict["right_count"] and verdict["right_sign"]


def test_unreadable_word_fails_the_count():
    ten = ten_cycle()
    ten["increments"][loop.WARM_CYCLES + 3] = None
    assert not loop.judge_ten_cycles(ten, {"b": B, "g_full": G_FULL})["right_count"]


def test_rtl_read_apart_from_the_bench_fails_the_count():
    ten = ten_cycle()
    ten["reads"][loop.WARM_CYCLES + 3][1] += 14
    assert not loop.judge_ten_cycles(ten, {"b": B, "g_full": G_FULL})["right_count"]


def test_wrong_count_fails():
    ten = ten_cycle()
    assert not loop.judge_ten_cycles(ten, {"b": B + 5, "g_full": G_FULL})["right_count"]


def test_wrong_sign_correction_fails():
    verdict = loop.judge_ten_cycles(ten_cycle(sign=-1), {"b": B, "g_full": G_FULL})
    assert verdict["right_count"] and not verdict["right_sign"]


def test_dead_ten_cycle_loop_fails():
    verdict = loop.judge_ten_cycles(ten_cycle(gain=0.0), {"b": B, "g_full": G_FULL})
    assert not verdict["right_sign"]


def test_correction_shows_through_a_frequency_offset():
    # the divider drifts away for the first cycles and is turned round by the loop
    for drift in (-35e-12, 0.0, 35e-12):
        verdict = loop.judge_ten_cycles(ten_cycle(drift=drift), {"b": B, "g_full": G_FULL})
        assert verdict["right_count"] and verdict["right_sign"], drift
        verdict = loop.judge_ten_cycles(ten_cycle(drift=drift, sign=-1), {"b": B, "g_full": G_FULL})
        assert not verdict["right_sign"], drift


def test_gain_codes():
    assert loop.gain_code(3.0) == (12, 8)
    mantissa, shift = loop.gain_code(0.0293)
    assert abs(mantissa * 2.0 ** (shift - 10) / 0.0293 - 1) < 0.07
    with pytest.raises(loop.BenchError):
        loop.gain_code(1e-6)


def test_one_gain_code_from_the_plant():
    # 143.2 kHz a code and G_full 334.5 give g_p = 0.0599, so kp = 1.84 codes an LSB, coded as 15 x 2^-3
    dco = {"coefficients": (700.0, 0.1432 * 1023, 0.0, 0.0), "fine": 400}
    gains = loop.loop_gains(dco, {"g_full": 334.5})
    assert gains["plant"] == pytest.approx(0.05988, rel=1e-3)
    assert gains["kp"] == (15, 7)
    assert gains["kp_value"] * gains["plant"] == pytest.approx(0.1123, abs=5e-4)
    assert gains["ki_value"] == gains["kp_value"] * 5 / 512
    assert "KI_MANTISSA" not in loop.logic_parameters({"band": 22, "fine": 400}, {"b": 19.5, "g_full": 334.5}, gains)
    with pytest.raises(loop.BenchError):
        loop.loop_gains({"coefficients": (800.0, -10.0, 0.0, 0.0), "fine": 400}, {"g_full": 334.5})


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
        values[f"w0{name}"] = 0.0
    for name in ("cnta2", "cnta0", "cntb2", "cntb1", "ph2", "ph1", "ph0", "sgn"):
        values[f"w0{name}"] = vdd
    assert loop.words_from(values, 1, vdd) == [(0b0000111, 5, 6, 1)]
    del values["w0cntb3"]
    with pytest.raises(WaveformError):
        loop.words_from(values, 1, vdd)
