import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import tdc_post  # noqa: E402


def ideal_ring(first, state, transitions=140):
    """Edge trains of p0..p6 for a ring whose transition j comes at first + j state."""
    times = first + state * np.arange(transitions)
    labels = np.arange(transitions) % 14
    rising = [times[labels == i] for i in range(7)]
    falling = [times[labels == 7 + i] for i in range(7)]
    return rising, falling


def test_slow_phase_known_rate():
    # 1 ns states: 20 ns after the first p0 rise the ring is 20 states on, and the phase counts from 1
    rising, falling = ideal_ring(2e-9, 1e-9)
    phase = tdc_post.slow_phase(rising, falling, 14e-9, [22e-9, 42.5e-9], [10e-9, 30e-9])
    assert phase == pytest.approx([21.0, 41.5], abs=1e-9)
    # a ring twice as slow moves on half as far
    rising, falling = ideal_ring(2e-9, 2e-9)
    phase = tdc_post.slow_phase(rising, falling, 28e-9, [22e-9, 42e-9], [10e-9, 30e-9])
    assert np.diff(phase)[0] == pytest.approx(10.0, abs=1e-9)


def test_slow_phase_needs_ring_edges():
    rising, falling = ideal_ring(2e-9, 1e-9)
    with pytest.raises(tdc_post.BenchError):
        tdc_post.slow_phase(rising, falling, 14e-9, [22e-9], [21.5e-9])


def test_run_seconds(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("No. of Data Rows : 12412\nTotal elapsed time (seconds) = 331.109 \nNote: done\n")
    assert tdc_post.run_seconds(log) == pytest.approx(331.109)
    log.write_text("No. of Data Rows : 12412\nTotal elapsed time (seconds) = \n")
    with pytest.raises(tdc_post.BenchError):
        tdc_post.run_seconds(log)
    with pytest.raises(tdc_post.BenchError):
        tdc_post.run_seconds(tmp_path / "missing.log")
