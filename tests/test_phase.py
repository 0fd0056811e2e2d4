import numpy as np
import pytest

from measure.phase import mean_phase_error, phase_errors
from measure.waveform import WaveformError, edges

T_REF = 20e-9


def reference_train(cycles=40, start=3.1e-9):
    return start + T_REF * np.arange(cycles)


def test_known_errors():
    reference = reference_train()
    offsets = 150e-12 + 10e-12 * np.sin(np.arange(40))
    divider = reference + offsets
    assert np.allclose(phase_errors(reference, divider), offsets, rtol=0, atol=1e-18)
    assert mean_phase_error(reference, divider) == pytest.approx(np.mean(offsets), abs=1e-18)


def test_late_divider_is_positive_and_swap_flips_sign():
    reference = reference_train()
    divider = reference + 200e-12
    assert mean_phase_error(reference, divider) == pytest.approx(200e-12, abs=1e-18)
    assert mean_phase_error(divider, reference) == pytest.approx(-200e-12, abs=1e-18)
    early = reference - 300e-12
    assert mean_phase_error(reference, early) == pytest.approx(-300e-12, abs=1e-18)
    assert mean_phase_error(early, reference) == pytest.approx(300e-12, abs=1e-18)


def test_window_and_extra_divider_edges():
    # extra divider edges at both ends, and a window that leaves out the first cycle
    reference = reference_train()
    divider = np.concatenate([reference[:1] - 40e-12, reference[1:] + 80e-12, reference[-1:] + 3 * T_REF])
    divider = np.sort(np.concatenate([divider, [reference[0] - T_REF]]))
    errors = phase_errors(reference, divider, start=reference[1])
    assert len(errors) == 39
    assert np.allclose(errors, 80e-12, atol=1e-18)
    assert mean_phase_error(reference, divider, start=reference[1], stop=reference[9]) == pytest.approx(80e-12, abs=1e-18)


def test_from_sampled_clocks():
    # square clocks with 100 ps edges, the divider 250 ps late
    time = np.arange(0, 400e-9, 5e-12)

    def clock(delay):
        phase = ((time - delay) % T_REF) / T_REF
        ramp = np.clip(phase * T_REF / 100e-12, 0, 1)
        return 1.8 * np.where(phase < 0.5, ramp, 0.0)

    reference = edges(time, clock(2e-9), 0.9, "rising")
    divider = edges(time, clock(2.25e-9), 0.9, "rising")
    assert len(reference) == 20
    assert mean_phase_error(reference, divider) == pytest.approx(250e-12, abs=0.1e-12)
    assert mean_phase_error(divider, reference) == pytest.approx(-250e-12, abs=0.1e-12)


def test_too_few_edges_fail():
    reference = reference_train()
    with pytest.raises(WaveformError):
        phase_errors(reference[:1], reference[:1] + 1e-10)
    with pytest.raises(WaveformError):
        phase_errors(reference, [])
    with pytest.raises(WaveformError):
        phase_errors(reference, reference + 1e-10, start=reference[-1])


def test_unpaired_edges_fail():
    reference = reference_train()
    # a missing divider cycle leaves one reference edge half a period from any divider edge
    divider = np.delete(reference + 100e-12, 10)
    with pytest.raises(WaveformError):
        phase_errors(reference, divider)
    # a divider at half the rate
    with pytest.raises(WaveformError):
        phase_errors(reference, reference[::2] + 100e-12)


def test_garbled_edges_fail():
    reference = reference_train()
    shuffled = reference.copy()
    shuffled[[4, 5]] = shuffled[[5, 4]]
    with pytest.raises(WaveformError):
        phase_errors(shuffled, reference)
    with pytest.raises(WaveformError):
        phase_errors(reference, shuffled)
