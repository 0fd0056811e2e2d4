"""The loop from reset on the model: calibrations, band search, gain codes and lock."""

import pytest

from model import sequencer
from model.parameters import T_REF, Converter, Gain

# B, G_full, band and fine at 800 MHz, kHz a code and band ratio, from the loop bench's fits
CORNERS = {
    "ss": (17.33, 259.3, 26, 358, 99.5, 1.053),
    "tt": (19.50, 334.5, 22, 403, 143.2, 1.040),
    "ff": (20.83, 426.2, 16, 445, 199.3, 1.031),
}


class Bands:
    """Equal band ratios and a straight fine line through the 800 MHz point."""

    divide = 16

    def __init__(self, band, fine, khz, ratio, scale=1.0):
        self.band, self.fine, self.step, self.ratio, self.scale = band, fine, khz * 1e3, ratio, scale

    def frequency(self, band, fine):
        return 800e6 * self.scale * self.ratio ** (band - self.band) * (1 + self.step / 800e6 * (fine - self.fine))

    def plant_gain(self, band, fast_gain):
        return fast_gain * self.step * self.ratio ** (band - self.band) / 800e6


def start(name, phase=0.5, cycles=2000, **options):
    slow, fast, band, fine, khz, ratio = CORNERS[name]
    oscillator = Bands(band, fine, khz, ratio, **options)
    startup = sequencer.Startup(oscillator, Converter(slow, fast), divider_phase=phase)
    return startup, startup.run(cycles), oscillator


def test_gain_codes_land_near_their_targets():
    for plant in (0.016, 0.03, 0.0599, 0.106, 0.16, 0.25):
        gain = sequencer.calibrated_gain(round(65536 * plant))
        assert gain.value * plant == pytest.approx(0.11, rel=0.0625)
        assert gain.integral * plant == pytest.approx(0.11 * 5 / 512, rel=0.0625)


def test_gain_code_by_hand():
    # g_p = 0.0599 gives a quotient of 7381975 // 3926 = 1880, 14.7 x 2^7, rounded to 15 x 2^7
    assert sequencer.calibrated_gain(3926) == Gain(15, 7)


def test_gain_code_rounds_up_to_the_next_shift():
    # 31.9 rounds to a mantissa of 16, which is 8 at the next shift
    assert sequencer.gain_code(31).value == pytest.approx(31 / 1024, rel=0.04)
    assert sequencer.gain_code(0b11111) == sequencer.gain_code(32)


@pytest.mark.parametrize("name", ["ss", "tt", "ff"])
def test_start_up_calibrates_and_locks(name):
    startup, trace, oscillator = start(name)
    logic = startup.logic
    slow, fast = CORNERS[name][:2]
    assert not logic.cal_fail
    assert logic.lock_cycle is not None and logic.lock_cycle * T_REF < 40e-6
    slow_code, fast_code = logic.tdc_calibration
    assert abs(slow_code / 16 - slow) <= 0.25
    assert abs(fast_code - fast) <= 0.01 * fast
    assert abs(logic.setpoint - logic.fast_gain / 4) <= 1

    band = trace.bands[-1]
    plant = oscillator.plant_gain(band, fast)
    for measured in logic.plant_sums:
        assert measured / 65536 == pytest.approx(plant, rel=0.03)
    gain = startup.gain
    assert gain.value * plant == pytest.approx(0.11, rel=0.1)
    assert gain.integral == gain.value * 5 / 512

    # locked T_ref / 64 late within one LSB over the last 256 cycles
    late = trace.errors[-256:]
    assert sum(late) / len(late) == pytest.approx(T_REF / 64, abs=T_REF / fast)


def test_steps_come_in_the_rtl_order():
    _, trace, _ = start("tt")
    entered = [trace.entered(state) for state in sorted(sequencer.STATE_NAMES)]
    assert entered[0] == 0
    assert entered[1] == sequencer.START_CYCLES
    assert all(later > earlier for earlier, later in zip(entered, entered[1:]))


def test_band_search_from_whole_counts():
    # 800 MHz falls between bands: the search must end on a band that reaches it from fine 512
    # within one band of the nearest
    startup, trace, oscillator = start("tt", scale=1.019)
    search_end = trace.entered(sequencer.FIRST_LOCK)
    band = trace.bands[search_end + 1]
    nearest = min(range(32), key=lambda b: abs(oscillator.frequency(b, 512) - 800e6))
    assert abs(band - nearest) <= 1


def test_band_step_when_fine_runs_near_an_end():
    # Band 27 runs 0.3% above 800 MHz at fine 512, so its 64-cycle count reads 64 or 65 by the
    # divider's phase. Here it reads 65, the search takes band 26, which needs fine near 917,
    # and first lock steps the band up.
    startup, trace, _ = start("ss", phase=0.7, scale=0.935, cycles=3000)
    search_end = trace.entered(sequencer.FIRST_LOCK)
    assert trace.bands[search_end + 1] == 26
    assert startup.logic.band_steps == 1
    assert trace.bands[-1] == 27
    assert startup.logic.lock_cycle is not None


def test_weak_plant_fails_calibration_and_keeps_reset_gains():
    # 24 kHz a code gives g_p = 0.010, below the accepted 0.016
    slow, fast, band, fine, _, ratio = CORNERS["tt"]
    startup = sequencer.Startup(Bands(band, 512, 24.0, ratio), Converter(slow, fast))
    startup.run(2500)
    assert startup.logic.cal_fail
    assert startup.gain == sequencer.RESET_KP


def test_narrow_ring_fails_tdc_calibration():
    # G_full of 100 is below the 128 states that the calibration accepts
    startup = sequencer.Startup(Bands(22, 403, 143.2, 1.04), Converter(19.5, 100.0))
    startup.run(300)
    assert startup.logic.cal_fail
    assert startup.logic.fast_gain == sequencer.RESET_FAST_GAIN
