import numpy as np
import pytest

from measure.duty import duty_cycle, duty_from_edges, worst_duty
from measure.waveform import WaveformError, read_wrdata

PERIOD = 1 / 350e6


def clock(time, duty, vdd=1.8, edge=60e-12, start=0.37e-9):
    # trapezoid clock whose edges cross vdd/2 at phase 0 and at duty * PERIOD
    phase = (time - start + edge / 2) % PERIOD - edge / 2
    rise = (phase + edge / 2) / edge
    fall = (duty * PERIOD + edge / 2 - phase) / edge
    return vdd * np.clip(np.minimum(rise, fall), 0, 1)


@pytest.mark.parametrize("duty", [0.5, 0.4, 0.55])
def test_known_duty(duty):
    time = np.arange(0, 20 * PERIOD, 2e-12)
    assert duty_cycle(time, clock(time, duty), 1.8) == pytest.approx(100 * duty, abs=0.02)


def test_duty_at_low_supply():
    time = np.arange(0, 20 * PERIOD, 2e-12)
    assert duty_cycle(time, clock(time, 0.45, vdd=1.71), 1.71) == pytest.approx(45, abs=0.02)


def test_duty_from_edges_uses_whole_periods():
    rising = 1e-9 + 3e-9 * np.arange(6)
    falling = np.concatenate([[0.2e-9], rising + 1.2e-9])
    assert duty_from_edges(rising, falling) == pytest.approx(40, abs=1e-9)


def test_worst_duty_both_orders():
    assert worst_duty([52.0, 47.0]) == 47.0
    assert worst_duty([47.0, 52.0]) == 47.0
    assert worst_duty([53.0, 48.0]) == 53.0
    assert worst_duty([48.0, 53.0]) == 53.0
    assert worst_duty([50.5, 49.0, 51.0]) == 49.0
    with pytest.raises(ValueError):
        worst_duty([])


def test_missing_or_extra_falling_edge_fails():
    rising = 1e-9 + 3e-9 * np.arange(6)
    falling = rising + 1.2e-9
    with pytest.raises(WaveformError):
        duty_from_edges(rising, np.delete(falling, 2))
    with pytest.raises(WaveformError):
        duty_from_edges(rising, np.sort(np.append(falling, rising[2] + 0.5e-9)))
    with pytest.raises(WaveformError):
        duty_from_edges(rising[:1], falling[:1])


def test_truncated_waveform_fails(tmp_path):
    time = np.arange(0, 4 * PERIOD, 5e-12)
    value = clock(time, 0.5)
    path = tmp_path / "clkout.txt"
    text = "".join(f" {t:.8e}  {v:.8e} \n" for t, v in zip(time, value))
    path.write_text(text[:-20])
    with pytest.raises(WaveformError):
        read_wrdata(path)

    # a clock that never toggles has no whole period
    with pytest.raises(WaveformError):
        duty_cycle(time, np.full(len(time), 1.8), 1.8)
