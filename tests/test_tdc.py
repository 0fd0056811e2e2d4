import numpy as np
import pytest

from measure.tdc_decode import Decoder, Reader, ring_state
from measure.tdc_linearity import (Calibration, calibrate, ring_linearity, static_phase_error, window_time,
                                   worst)
from measure.waveform import WaveformError

T_REF = 20e-9


# ideal ring model

def occurrences(transitions, residue):
    """How many of the transitions 0..transitions-1 are congruent to residue mod 14."""
    return max(0, (transitions - residue + 13) // 14)


def phase_word(transitions):
    # the ring starts with every phase low; transition j raises p(j mod 14) or drops p(j mod 14 - 7)
    word = 0
    for stage in range(7):
        if occurrences(transitions, stage) > occurrences(transitions, stage + 7):
            word |= 1 << stage
    return word


class Ring:
    def __init__(self, stage_delay, start_a, start_b):
        self.stage_delay = stage_delay
        self.start_a = start_a
        self.start_b = start_b

    def transitions(self, time):
        # transition j happens at (j + 0.5) * stage_delay
        return int(np.floor(time / self.stage_delay + 0.5))

    def edge_time(self, transition):
        return (transition + 0.5) * self.stage_delay

    def count_a(self, time):
        return (self.start_a + occurrences(self.transitions(time), 0)) % 128

    def count_b(self, time):
        return (self.start_b + occurrences(self.transitions(time), 7)) % 128

    def lagged(self, count, time, lag):
        # counter bit i settles lag * (i + 1) after the edge, as in a ripple counter
        value = 0
        for bit in range(7):
            value |= count(time - lag * (bit + 1)) & (1 << bit)
        return value

    def sample(self, time, lag=0.0):
        return (phase_word(self.transitions(time)),
                self.lagged(self.count_a, time, lag),
                self.lagged(self.count_b, time, lag))


def sample_times(count, low, high, seed):
    rng = np.random.default_rng(seed)
    return 2e-9 + np.cumsum(rng.uniform(low, high, count))


def uses_bank_a(word):
    return 4 <= (ring_state(word) - 1) % 14 <= 10


def test_words_walk_the_fourteen_states():
    states = [ring_state(phase_word(transitions)) for transitions in range(29)]
    assert states == [transitions % 14 for transitions in range(29)]


def test_decode_ideal_ring_at_random_instants():
    ring = Ring(40e-12, start_a=37, start_b=101)
    decoder = Decoder()
    previous = None
    decoded = 0
    banks = {True: 0, False: 0}
    for time in sample_times(3000, 2e-9, 20e-9, seed=11):
        word, count_a, count_b = ring.sample(time)
        increment = decoder.step(word, count_a, count_b)
        transitions = ring.transitions(time)
        if increment is not None:
            assert increment == (transitions - previous) % 1792
            decoded += 1
            banks[uses_bank_a(word)] += 1
        elif decoded:
            pytest.fail(f"no increment at {time:.4e} s after decoding started")
        previous = transitions
    assert decoded > 2990
    assert decoder.offset_valid and decoder.offset == (101 - 37) % 128
    assert banks[True] > 1000 and banks[False] > 1000


def test_decode_with_lagging_count():
    # slow ring: 160 ps a state, and the 280 ps ripple of bit 6 is within the two states that the
    # decode allows a bank before it learns the offset from it
    lag = 40e-12
    ring = Ring(160e-12, start_a=120, start_b=3)
    decoder = Decoder()
    previous = None
    decoded = 0
    misread = 0
    for time in sample_times(3000, 2e-9, 20e-9, seed=5):
        word, count_a, count_b = ring.sample(time, lag)
        transitions = ring.transitions(time)

        # the bank the decode reads must have settled, the other may not have
        bank_a = uses_bank_a(word)
        last_edge = ring.edge_time(14 * ((transitions - (1 if bank_a else 8)) // 14) + (0 if bank_a else 7))
        assert time - last_edge > 7 * lag
        misread += (count_a, count_b) != (ring.count_a(time), ring.count_b(time))

        increment = decoder.step(word, count_a, count_b)
        if increment is not None:
            assert increment == (transitions - previous) % 1792
            decoded += 1
        previous = transitions
    assert decoded > 2990
    assert misread > 50


def test_slow_ring_learns_offset():
    # B = 58.3 states a reference period: the first 42 samples miss S' = 3 and 10, the only
    # states that learned the offset in the first cut
    ring = Ring(T_REF / 58.3, start_a=70, start_b=9)
    decoder = Decoder()
    previous = None
    for index, time in enumerate(2e-9 + T_REF * np.arange(400)):
        word, count_a, count_b = ring.sample(time)
        increment = decoder.step(word, count_a, count_b)
        transitions = ring.transitions(time)
        if index >= 1:
            assert increment == (transitions - previous) % 1792
            assert increment in (58, 59)
        previous = transitions
    assert decoder.offset_valid and decoder.offset == (9 - 70) % 128


def test_slow_ring_with_late_counter_bits():
    # bit 6 settles 1.96 states after its bank's edge at B = 58.3
    state_time = T_REF / 58.3
    lag = 0.28 * state_time
    ring = Ring(state_time, start_a=5, start_b=88)
    decoder = Decoder()
    previous = None
    decoded = 0
    misread = 0
    for time in sample_times(3000, 2e-9, 20e-9, seed=7):
        word, count_a, count_b = ring.sample(time, lag)
        transitions = ring.transitions(time)
        misread += (count_a, count_b) != (ring.count_a(time), ring.count_b(time))
        increment = decoder.step(word, count_a, count_b)
        if increment is not None:
            assert increment == (transitions - previous) % 1792
            decoded += 1
        previous = transitions
    assert decoded > 2990
    assert misread > 50


def lock_reads(count, bad_index, error):
    """Reads of a ring that gains 131 states a period, with read bad_index moved by error states."""
    ring = Ring(T_REF / 131, start_a=17, start_b=60)
    words = [ring.sample(2e-9 + T_REF * index) for index in range(count)]
    word, count_a, count_b = words[bad_index]
    counts = error // 14
    words[bad_index] = (word, (count_a + counts) % 128, (count_b + counts) % 128)
    reader = Reader(slow_count=125, fast_gain=375)
    return [reader.read(*word) for word in words]


@pytest.mark.parametrize("bit", range(7))
def test_low_misread_and_next_rejected(bit):
    reads = lock_reads(40, 20, -14 * 2 ** bit)
    assert [read.good for read in reads[1:20]] == [True] * 19
    assert not reads[20].good and not reads[21].good
    assert [read.good for read in reads[22:]] == [True] * 18


@pytest.mark.parametrize("bit", [5, 6])
def test_high_misread_and_next_rejected(bit):
    # a read up to 14 x 16 states high stays inside B - 2 to B + G_full + 2 at this gain
    reads = lock_reads(40, 20, 14 * 2 ** bit)
    assert [read.good for read in reads[1:20]] == [True] * 19
    assert not reads[20].good and not reads[21].good
    assert [read.good for read in reads[22:]] == [True] * 18


def test_reader_flags():
    reader = Reader(slow_count=125, fast_gain=375)
    ring = Ring(T_REF / 131, start_a=3, start_b=40)
    words = [ring.sample(2e-9 + T_REF * index) for index in range(6)]
    first = reader.read(*words[0])
    assert (first.increment, first.valid, first.good) == (None, False, False)
    assert reader.read(*words[1]).good
    bubble = reader.read(0b0101010, *words[2][1:])
    assert not bubble.valid and not bubble.good
    after = reader.read(*words[3])
    assert not after.valid and not after.good
    assert reader.read(*words[4]).good


def test_non_thermometer_word_is_refused():
    valid = []
    for word in range(128):
        try:
            valid.append(ring_state(word))
        except ValueError:
            pass
    assert sorted(valid) == list(range(14))
    for word in (0b0000101, 0b1011111, 0b0100000 | 0b0000010, 0b1110110):
        with pytest.raises(ValueError):
            ring_state(word)
    decoder = Decoder()
    with pytest.raises(ValueError):
        decoder.step(0b0010011, 5, 9)


# ring linearity

def ring_edges(widths, periods=6, start=0.23e-9):
    """Edges of p0..p6 for a ring whose state S lasts widths[S]; the record starts in state 5."""
    widths = np.asarray(widths)
    durations = np.tile(np.roll(widths, -1), periods + 1)[4:]
    times = start + np.concatenate([[0.0], np.cumsum(durations)])
    transitions = (np.arange(len(times)) + 4) % 14
    rising = [times[transitions == stage] for stage in range(7)]
    falling = [times[transitions == stage + 7] for stage in range(7)]
    return rising, falling


def test_ring_state_widths():
    widths = 40e-12 + 1e-12 * np.array([0, 1, -2, 3, 0, 0, -1, 2, 0, -3, 0, 1, 0, -1])
    result = ring_linearity(*ring_edges(widths))
    assert np.allclose(result.widths, widths, atol=1e-18)
    assert result.lsb == pytest.approx(40e-12, abs=1e-18)
    assert result.dnl == pytest.approx(3 / 40, abs=1e-9)


@pytest.mark.parametrize("wide, narrow", [(2, 9), (9, 2)])
@pytest.mark.parametrize("positive", [True, False])
def test_dnl_picks_the_worst_state(wide, narrow, positive):
    # one state 30 % off and one 20 % off the other way, the mean kept at 40 ps
    widths = np.full(14, 40e-12)
    sign = 1 if positive else -1
    widths[wide] += sign * 12e-12
    widths[narrow] -= sign * 8e-12
    widths[5] -= sign * 4e-12
    result = ring_linearity(*ring_edges(widths))
    assert result.lsb == pytest.approx(40e-12, abs=1e-18)
    assert result.dnl == pytest.approx(0.3, abs=1e-9)


def test_ring_out_of_order_or_short_fails():
    rising, falling = ring_edges(np.full(14, 40e-12))
    rising[3] = rising[3] - 50e-12
    with pytest.raises(WaveformError):
        ring_linearity(rising, falling)
    rising, falling = ring_edges(np.full(14, 40e-12), periods=1)
    rising = [train[:1] for train in rising]
    with pytest.raises(WaveformError):
        ring_linearity(rising, falling[:6])
    with pytest.raises(WaveformError):
        ring_linearity([train[:1] for train in rising], [train[:0] for train in falling])


# calibration from decoded increments

def test_calibration_and_window():
    slow = [125, 126, 124, 125, 125, 126, 124, 125]
    fast = [500, 501, 499, 500, 500, 500, 501, 499]
    calibration = calibrate(slow, fast, T_REF)
    assert calibration.b == pytest.approx(125)
    assert calibration.g_full == pytest.approx(375)
    assert calibration.lsb == pytest.approx(53.333e-12, abs=0.001e-12)
    assert window_time([162, 163, 162, 163], calibration) == pytest.approx(2.0e-9, abs=1e-15)
    assert window_time([125] * 4, calibration) == pytest.approx(0.0, abs=1e-18)


def test_calibration_refuses_bad_sets():
    with pytest.raises(WaveformError):
        calibrate([125, None, 125], [500] * 3, T_REF)
    with pytest.raises(WaveformError):
        calibrate([], [500] * 3, T_REF)
    with pytest.raises(WaveformError):
        calibrate([125] * 3, [120] * 3, T_REF)
    with pytest.raises(WaveformError):
        window_time([], Calibration(125, 375, T_REF))


def test_worst_both_orders():
    assert worst([3.0, -5.0]) == -5.0
    assert worst([-5.0, 3.0]) == -5.0
    assert worst([5.0, -3.0]) == 5.0
    assert worst([-3.0, 5.0]) == 5.0
    assert worst([0.21, 0.28], center=0.25) == 0.21
    assert worst([0.28, 0.21], center=0.25) == 0.21
    with pytest.raises(ValueError):
        worst([])


# static phase error over consecutive set-point windows

def setpoint_windows(offset, count=16, slow_count=20.7, gain=325.0, pattern=0.0):
    """Windows of 312.5 ps that the TDC reads offset wider, with a per-window error pattern in seconds."""
    true_windows = np.full(count, 312.5e-12)
    cycles = np.full(count, T_REF) + 1e-12 * np.arange(count)
    extra = np.resize(np.atleast_1d(pattern), count)
    increments = slow_count * cycles / T_REF + gain * (true_windows + offset + extra) / T_REF
    return true_windows, increments, cycles, slow_count, gain, T_REF


@pytest.mark.parametrize("offset", [30e-12, -30e-12])
def test_static_phase_error_known_offset(offset):
    # a TDC that reads the window 30 ps wide puts the lock point 30 ps early, and the other way round
    result = static_phase_error(*setpoint_windows(offset))
    assert result.mean == pytest.approx(-offset, abs=1e-16)
    assert result.spread == pytest.approx(0.0, abs=1e-16)
    assert len(result.errors) == 16


def test_static_phase_error_scales_with_gain():
    # counts made with twice the gain but judged with the true one read the window twice as wide
    true_windows, increments, cycles, slow_count, gain, period = setpoint_windows(0.0, gain=650.0)
    result = static_phase_error(true_windows, increments, cycles, slow_count, 325.0, period)
    assert result.mean == pytest.approx(-312.5e-12, abs=1e-16)


def test_static_phase_error_spread_from_halves():
    # the first eight windows read 10 ps wider than the last eight
    pattern = [10e-12] * 8 + [0.0] * 8
    result = static_phase_error(*setpoint_windows(0.0, pattern=np.array(pattern)))
    assert result.mean == pytest.approx(-5e-12, abs=1e-16)
    assert result.spread == pytest.approx(10e-12, abs=1e-16)
    swapped = static_phase_error(*setpoint_windows(0.0, pattern=np.array(pattern[::-1])))
    assert swapped.mean == pytest.approx(-5e-12, abs=1e-16)
    assert swapped.spread == pytest.approx(10e-12, abs=1e-16)


def test_static_phase_error_alternating_pattern_averages_out():
    # a window-to-window pattern of a ring state either way leaves mean and spread at zero
    result = static_phase_error(*setpoint_windows(0.0, pattern=np.array([20e-12, -20e-12])))
    assert result.mean == pytest.approx(0.0, abs=1e-16)
    assert result.spread == pytest.approx(0.0, abs=1e-16)
    assert np.ptp(result.errors) == pytest.approx(40e-12, abs=1e-16)


def test_static_phase_error_refuses_bad_input():
    true_windows, increments, cycles, slow_count, gain, period = setpoint_windows(0.0)
    with pytest.raises(WaveformError):
        static_phase_error(true_windows[:-1], increments, cycles, slow_count, gain, period)
    with pytest.raises(WaveformError):
        static_phase_error(true_windows[:1], increments[:1], cycles[:1], slow_count, gain, period)
    garbled = increments.copy()
    garbled[3] = np.nan
    with pytest.raises(WaveformError):
        static_phase_error(true_windows, garbled, cycles, slow_count, gain, period)
    with pytest.raises(WaveformError):
        static_phase_error(true_windows, increments, cycles, slow_count, 0.0, period)
    with pytest.raises(WaveformError):
        static_phase_error(true_windows, increments, cycles, float("nan"), gain, period)
