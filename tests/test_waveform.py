import numpy as np
import pytest

from measure.waveform import WaveformError, check_edges, edges, read_wrdata


def write_wrdata(path, time, *values):
    # the layout ngspice writes: one time and value pair per vector
    with open(path, "w") as handle:
        for row, moment in enumerate(time):
            handle.write("".join(f" {moment:.8e}  {value[row]:.8e} " for value in values) + "\n")


@pytest.fixture
def clock_file(tmp_path):
    time = np.linspace(0, 10e-9, 1001)
    ref = 0.9 + 0.9 * np.sin(2 * np.pi * 1e9 * time)
    div = 0.9 - 0.9 * np.sin(2 * np.pi * 1e9 * time)
    path = tmp_path / "clock.txt"
    write_wrdata(path, time, ref, div)
    return path, time, ref, div


def test_read_pairs(clock_file):
    path, time, ref, div = clock_file
    read_time, (read_ref, read_div) = read_wrdata(path, vectors=2, min_rows=1001)
    assert np.allclose(read_time, time, rtol=1e-7, atol=1e-20)
    assert np.allclose(read_ref, ref, atol=1e-7)
    assert np.allclose(read_div, div, atol=1e-7)


def garble(path, kind):
    text = path.read_text()
    lines = text.splitlines(keepends=True)
    if kind == "empty":
        text = ""
    elif kind == "blank":
        text = "\n\n"
    elif kind == "cut mid line":
        text = text[: len(text) - len(lines[-1]) // 2]
    elif kind == "short last line":
        text = "".join(lines[:-1]) + " ".join(lines[-1].split()[:3]) + "\n"
    elif kind == "text":
        lines[500] = lines[500].replace("e-", "x-", 1)
        text = "".join(lines)
    elif kind == "nan":
        fields = lines[20].split()
        fields[1] = "nan"
        lines[20] = " ".join(fields) + "\n"
        text = "".join(lines)
    elif kind == "time backwards":
        lines[300], lines[301] = lines[301], lines[300]
        text = "".join(lines)
    elif kind == "header":
        text = "time v(ref) time v(div)\n" + text
    elif kind == "odd columns":
        text = "".join(" ".join(line.split()[:3]) + "\n" for line in lines)
    elif kind == "time columns differ":
        fields = lines[10].split()
        fields[2] = fields[0].replace("e-", "1e-", 1)
        lines[10] = " ".join(fields) + "\n"
        text = "".join(lines)
    path.write_text(text)


@pytest.mark.parametrize("kind", [
    "empty", "blank", "cut mid line", "short last line", "text", "nan",
    "time backwards", "header", "odd columns", "time columns differ",
])
def test_garbled_file_fails(clock_file, kind):
    path = clock_file[0]
    garble(path, kind)
    with pytest.raises(WaveformError):
        read_wrdata(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError):
        read_wrdata(tmp_path / "absent.txt")


def test_too_few_rows_or_wrong_vector_count_fails(clock_file):
    path = clock_file[0]
    with pytest.raises(WaveformError):
        read_wrdata(path, min_rows=1002)
    with pytest.raises(WaveformError):
        read_wrdata(path, vectors=3)


def test_edges_of_sine():
    # crossings of 0.9 + 0.9 sin(2 pi f t) at 1.35 V fall at known times
    frequency = 1e9
    time = np.linspace(0, 5e-9, 20001)
    value = 0.9 + 0.9 * np.sin(2 * np.pi * frequency * time)
    phase = np.arcsin(0.5) / (2 * np.pi * frequency)
    rising = edges(time, value, 1.35, "rising")
    falling = edges(time, value, 1.35, "falling")
    assert np.allclose(rising, phase + np.arange(5) / frequency, atol=1e-15)
    assert np.allclose(falling, 0.5e-9 - phase + np.arange(5) / frequency, atol=1e-15)


def test_hysteresis_ignores_ringing():
    # the rising edge dips back below 0.9 V near 1.3 ns, then crosses again at 1.42 ns
    time = np.array([0.0, 1.0, 1.2, 1.4, 1.6, 2.0, 3.0, 3.2, 4.0]) * 1e-9
    value = np.array([0.0, 0.0, 1.0, 0.8, 1.8, 1.8, 1.8, 0.0, 0.0])
    assert len(edges(time, value, 0.9, "rising")) == 2
    rising = edges(time, value, 0.9, "rising", hysteresis=0.4)
    assert np.allclose(rising, [1.42e-9], atol=1e-18)
    falling = edges(time, value, 0.9, "falling", hysteresis=0.4)
    assert np.allclose(falling, [3.1e-9], atol=1e-18)


def test_edge_train_checks():
    with pytest.raises(WaveformError):
        check_edges([1e-9, 3e-9, 2e-9])
    with pytest.raises(WaveformError):
        check_edges([1e-9, 1e-9])
    with pytest.raises(WaveformError):
        check_edges([1e-9], minimum=2)
    with pytest.raises(WaveformError):
        edges([0.0, 1.0, 2.0], [0.0, 1.0], 0.5)
