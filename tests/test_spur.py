import math

import numpy as np
import pytest

from measure.spur import reference_modulation, reference_spur_dbc
from measure.waveform import WaveformError

F_REF = 50e6


def modulated_edges(f_out, amplitude, phase=0.3, cycles=20, frequency=F_REF, start=7.3e-9):
    count = int(round(cycles * f_out / F_REF)) + 5
    ideal = start + np.arange(count) / f_out
    return ideal + amplitude * np.sin(2 * math.pi * frequency * ideal + phase)


@pytest.mark.parametrize("f_out", [300e6, 350e6, 400e6, 337.5e6])
@pytest.mark.parametrize("phase", [0.0, 1.1, 2.5])
def test_known_modulation(f_out, phase):
    amplitude = 1e-12
    edges = modulated_edges(f_out, amplitude, phase)
    expected = 20 * math.log10(math.pi * f_out * amplitude)
    assert reference_modulation(edges, F_REF) == pytest.approx(amplitude, rel=0.005)
    assert reference_spur_dbc(edges, F_REF) == pytest.approx(expected, abs=0.1)
    assert reference_spur_dbc(edges, F_REF, f_out=f_out) == pytest.approx(expected, abs=0.1)


def test_double_amplitude_is_six_db():
    single = reference_spur_dbc(modulated_edges(350e6, 0.5e-12), F_REF)
    double = reference_spur_dbc(modulated_edges(350e6, 1e-12), F_REF)
    assert double - single == pytest.approx(20 * math.log10(2), abs=0.01)
    assert single == pytest.approx(-65.2, abs=0.1)


def test_other_tones_and_drift_are_rejected():
    f_out = 350e6
    edges = modulated_edges(f_out, 2e-12, frequency=2 * F_REF)
    edges += modulated_edges(f_out, 0.5e-12, phase=0.9) - modulated_edges(f_out, 0)
    # a slightly slow clock leaves a line, which the fit takes out
    edges *= 1.0001
    expected = 20 * math.log10(math.pi * f_out * 0.5e-12)
    assert reference_spur_dbc(edges, F_REF, f_out=f_out) == pytest.approx(expected, abs=0.1)


def test_short_or_garbled_train_fails():
    with pytest.raises(WaveformError):
        reference_spur_dbc(np.arange(10) / 350e6, F_REF)
    with pytest.raises(WaveformError):
        reference_spur_dbc(np.arange(100) / 80e6, F_REF)
    edges = modulated_edges(350e6, 1e-12)
    edges[[30, 31]] = edges[[31, 30]]
    with pytest.raises(WaveformError):
        reference_spur_dbc(edges, F_REF)
