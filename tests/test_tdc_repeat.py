"""G_full of the repeated fast calibrations, from words of an ideal ring."""

import importlib.util
import math
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("tdc_repeat_bench", ROOT / "benches" / "tdc_repeat.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

SLOW = 17.3


def occurrences(transitions, residue):
    return max(0, (transitions - residue + 13) // 14)


def word(transitions, start_a=37, start_b=101):
    phases = 0
    for stage in range(7):
        if occurrences(transitions, stage) > occurrences(transitions, stage + 7):
            phases |= 1 << stage
    return (phases, (start_a + occurrences(transitions, 0)) % 128, (start_b + occurrences(transitions, 7)) % 128)


def ring_words(gains, start=0.4):
    """Words at each sample of a ring that gains G_full states a cycle through each fast stretch."""
    samples = bench.starts()[-1] + bench.FAST_CYCLES + 2
    fast = {}
    for start_cycle, gain in zip(bench.starts(), gains):
        fast.update({k: gain for k in range(start_cycle + 1, start_cycle + bench.FAST_CYCLES + 1)})
    phase, words = start, []
    for k in range(samples):
        words.append(word(math.floor(phase)))
        phase += SLOW + fast.get(k + 1, 0.0)
    return words, [1.7] * samples


def test_equal_calibrations_agree():
    figures, ends = bench.analyse(*ring_words([256.6] * 4))
    assert figures["b_counts"] == pytest.approx(SLOW, abs=0.2)
    for number in range(1, 5):
        assert figures[f"g_full_{number}"] == pytest.approx(256.6, abs=0.15)
    assert figures["g_full_spread_pct"] < 0.1
    assert figures["start_states"] > 1
    assert len(ends) == 8


@pytest.mark.parametrize("high", [1, 3])
def test_one_high_calibration_sets_the_spread(high):
    gains = [250.0] * 4
    gains[high] = 275.0
    figures, _ = bench.analyse(*ring_words(gains))
    assert figures[f"g_full_{high + 1}"] == pytest.approx(275.0, abs=0.15)
    assert figures[f"g_full_{4 - high}"] == pytest.approx(250.0, abs=0.15)
    assert figures["g_full_spread_pct"] == pytest.approx(25 / 256.25 * 100, abs=0.1)


def test_garbled_end_word_fails():
    words, window = ring_words([256.6] * 4)
    _, count_a, count_b = words[bench.starts()[1]]
    words[bench.starts()[1]] = (0b0000101, count_a, count_b)
    with pytest.raises(bench.BenchError):
        bench.analyse(words, window)


def test_missing_word_bit_fails():
    with pytest.raises(bench.BenchError, match="not measured"):
        bench.words({"w0ph0": 1.7}, 1, 1.71)
