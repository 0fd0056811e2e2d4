"""The loop from reset on the model: calibrations, band search, gain codes and lock."""

import pytest

from measure.settling import settle_cycle
from model import constants, sequencer
from model.parameters import T_REF, Converter
from model.transfer import Transfer

# B, G_full, band and fine at 800 MHz, kHz a code and band ratio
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


def start(name, phase=0.5, cycles=2000, khz_scale=1.0, **options):
    slow, fast, band, fine, khz, ratio = CORNERS[name]
    oscillator = Bands(band, fine, khz * khz_scale, ratio, **options)
    startup = sequencer.Startup(oscillator, Converter(slow, fast), divider_phase=phase)
    return startup, startup.run(cycles), oscillator


def test_package_reader_fails_on_a_line_it_cannot_parse(tmp_path):
    package = tmp_path / "package.sv"
    package.write_text("package p;\n  localparam int A = 3;\n  localparam int B = A + 1;\nendpackage\n")
    with pytest.raises(constants.ConstantError, match="cannot parse"):
        constants.read(package)
    package.write_text("package p;\n  localparam int A = 8'h8C;\n  localparam int C = 12;\nendpackage\n")
    assert constants.read(package) == {"A": 0x8C, "C": 12}
    with pytest.raises(constants.ConstantError):
        constants.read(tmp_path / "missing.sv")


def test_gain_codes_land_near_their_target():
    for plant in (0.016, 0.03, 0.0599, 0.106, 0.16, 0.25):
        kp = sequencer.code_gain(sequencer.calibrated_gain(round(65536 * plant)))
        assert kp.value * plant == pytest.approx(0.11, rel=0.0625)


def test_quotient_rounds_up_to_the_next_shift():
    # 31.9 rounds to a mantissa of 16, which is 8 at the next shift
    assert sequencer.quotient_code(0b11111) == sequencer.quotient_code(32) == (2 << 4) | 8
    assert sequencer.quotient_code(9) == 9
    assert sequencer.code_gain(sequencer.quotient_code(1000)).value == pytest.approx(1000 / 1024, rel=0.04)


LIMITS = [0.0] + [limit / 98304 for limit in (constants.COARSE_LIMIT_1, constants.COARSE_LIMIT_2,
                                               constants.COARSE_LIMIT_3)] + [1.0]


@pytest.mark.parametrize("index", range(4))
def test_each_reset_gain_code_holds_45_degrees_over_its_part(index):
    # the parts run from half the lowest corner's g_p to twice the highest's, and 10% past each
    # limit for the coarse count's error
    low = max(LIMITS[index], 0.5 * 0.041) / 1.1
    high = min(LIMITS[index + 1], 2 * 0.123) * 1.1
    gain = sequencer.code_gain(sequencer.RESET_GAINS[index])
    for plant in (low, (low * high) ** 0.5, high):
        transfer = Transfer(plant, gain.value, gain.integral)
        assert transfer.stable()
        assert transfer.phase_margin_deg() >= 45, f"entry {index} at g_p {plant:.4f}"


def test_coarse_table_picks_by_product():
    assert sequencer.coarse_pick(constants.COARSE_LIMIT_1 - 1) == (constants.RESET_GAIN_0, 0)
    assert sequencer.coarse_pick(constants.COARSE_LIMIT_1) == (constants.RESET_GAIN_1, 1)
    assert sequencer.coarse_pick(constants.COARSE_LIMIT_3 - 1) == (constants.RESET_GAIN_2, 2)
    assert sequencer.coarse_pick(10 * constants.COARSE_LIMIT_3) == (constants.RESET_GAIN_3, 3)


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
    assert logic.setpoint == (logic.fast_gain + 2) // 4

    band = trace.bands[-1]
    plant = oscillator.plant_gain(band, fast)
    assert logic.coarse_product / 98304 == pytest.approx(plant, rel=0.12)
    for measured in logic.plant_sums:
        assert measured / 65536 == pytest.approx(plant, rel=0.05)
    assert startup.gain.value * plant == pytest.approx(0.11, rel=0.1)

    # locked T_ref / 64 late within one LSB over the last 256 cycles
    late = trace.errors[-256:]
    assert sum(late) / len(late) == pytest.approx(T_REF / 64, abs=T_REF / fast)


def test_steps_come_in_the_rtl_order():
    _, trace, _ = start("tt")
    entered = [trace.entered(state) for state in sorted(sequencer.STATE_NAMES)]
    assert entered[0] == 0
    assert all(later > earlier for earlier, later in zip(entered, entered[1:]))
    # the start step ends on the third 32-cycle boundary at the earliest
    assert entered[1] >= 2 * constants.START_WINDOW


def test_band_search_from_whole_counts():
    # 800 MHz falls between bands: the search must end within one band of the nearest
    startup, trace, oscillator = start("tt", scale=1.019)
    search_end = trace.entered(sequencer.COARSE)
    band = trace.bands[search_end + 1]
    nearest = min(range(32), key=lambda b: abs(oscillator.frequency(b, 512) - 800e6))
    assert abs(band - nearest) <= 1


def test_band_step_when_fine_runs_near_an_end():
    # With the DCO 6.5% slow and this divider phase, the search's band leaves fine within an
    # eighth of an end after first lock, and one band step brings it back towards the middle.
    startup, trace, _ = start("ss", phase=0.2, scale=0.935, cycles=3000)
    assert startup.logic.band_steps == 1
    assert startup.logic.lock_cycle is not None
    assert 128 <= trace.fines[-1] <= 895


@pytest.mark.parametrize("name", ["ss", "tt", "ff"])
@pytest.mark.parametrize("khz_scale", [0.5, 2.0])
def test_locks_at_half_and_twice_the_fine_gain(name, khz_scale):
    startup, trace, _ = start(name, cycles=2500, khz_scale=khz_scale)
    assert not startup.logic.cal_fail
    assert startup.logic.lock_cycle is not None


def test_weak_plant_fails_calibration_and_keeps_the_reset_code():
    # 24 kHz a code gives g_p = 0.010, below the accepted 0.016
    slow, fast, band, fine, _, ratio = CORNERS["tt"]
    startup = sequencer.Startup(Bands(band, 512, 24.0, ratio), Converter(slow, fast))
    startup.run(3000)
    assert startup.logic.cal_fail
    assert startup.logic.gain_good == startup.logic.reset_gain == constants.RESET_GAIN_0


def test_narrow_ring_fails_tdc_calibration():
    # G_full of 100 is below the 128 states that the calibration accepts
    startup = sequencer.Startup(Bands(22, 403, 143.2, 1.04), Converter(19.5, 100.0))
    startup.run(300)
    assert startup.logic.cal_fail
    assert startup.logic.fast_gain == constants.RESET_FAST_GAIN


@pytest.mark.parametrize("name", ["ss", "tt", "ff"])
def test_settling_does_not_grow_with_the_run(name):
    # one refresh moves B by at most a 64th of a state, so the settled mean holds
    slow, fast, band, fine, khz, ratio = CORNERS[name]
    settles = []
    for cycles in (3000, 10000):
        startup = sequencer.Startup(Bands(band, fine, khz, ratio), Converter(slow, fast), divider_phase=0.35)
        trace = startup.run(cycles)
        final, cycle, _ = settle_cycle(trace.errors, 20e-12, final_cycles=2 * constants.REFRESH_PERIOD)
        assert abs(final - T_REF / 64) <= 50e-12
        settles.append(cycle * T_REF)
    assert settles[0] < 40e-6
    assert abs(settles[1] - settles[0]) <= 1e-6


def test_refresh_follows_a_slow_rate_step_at_its_full_rate():
    # After lock the slow rate steps up 20% (B 19.5 to 23.4 states). Every forced read lies within
    # 8 states of B and is taken, clipped to one state, so B rises by 1/64 state a refresh while
    # the loop stays locked. Closing the whole step takes about 250 refreshes (1.3 ms).
    startup, trace, _ = start("tt", cycles=2000)
    logic = startup.logic
    assert logic.lock_cycle is not None
    before = logic.slow_fine
    startup.plant.slow_rate *= 1.2
    locked = []
    for _ in range(4000):
        startup.step()
        locked.append(logic.lock)
    refreshes = 4000 // constants.REFRESH_PERIOD
    steps = (logic.slow_fine - before) / (1 << (10 - constants.REFRESH_WEIGHT_SHIFT))
    assert all(locked)
    assert refreshes - 1 <= steps <= refreshes
    errors = sequencer.nearest_errors(startup.trace.reference, startup.plant.divider_edges)
    print(f"lock point {sum(errors[-512:]) / 512 * 1e12:.1f} ps after the step, "
          f"{sum(errors[1488:2000]) / 512 * 1e12:.1f} ps before")


def test_rejected_reads_leave_track_before_lock():
    # A phase jump of about 2 ns just as track begins puts every read outside the narrow range.
    # Four rejected reads in a row must end track even though lock has not been declared yet.
    slow, fast, band, fine, khz, ratio = CORNERS["tt"]
    oscillator = Bands(band, fine, khz, ratio)
    startup = sequencer.Startup(oscillator, Converter(slow, fast))
    logic = startup.logic
    while logic.state != sequencer.TRACK:
        startup.step()
        assert startup.k < 3000
    assert not logic.lock
    startup.plant.remaining += 2e-9 * oscillator.frequency(logic.band, logic.fine)
    for _ in range(12):
        startup.step()
    assert logic.state != sequencer.TRACK
    assert not logic.lock


def test_calibration_lines_never_high_together():
    # pfd_window gives neither line priority, so both high would leave the window near half supply
    slow, fast, band, fine, khz, ratio = CORNERS["ss"]
    startup = sequencer.Startup(Bands(band, fine, khz, ratio), Converter(slow, fast))
    logic = startup.logic
    fast_cycles = 0
    for _ in range(400):
        startup.step()
        assert not (logic.cal_fast and logic.cal_slow)
        fast_cycles += logic.cal_fast
    assert fast_cycles == constants.CAL_FAST_END - constants.CAL_FAST_START
