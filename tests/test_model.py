"""Loop model: transfers, time-domain loop, jitter estimate and parameter checks."""

import math
import pathlib
import subprocess
import sys

import numpy
import pytest

from model import noise, parameters, simulate
from model.parameters import T_REF, Gain, Oscillator, ParameterError
from model.transfer import Transfer

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# bandwidth row: 2 MHz +-30%, peaking at most 1.5 dB
BANDWIDTH_LOW, BANDWIDTH_HIGH, PEAKING_MAX = 1.4e6, 2.6e6, 1.5

# the calibrated loop: kp g_p = 0.11, ki g_p = 0.11 (5/8) 2^-6
KP_TARGET = 0.11
KI_TARGET = KP_TARGET * 5 / 512


def calibrated(**options):
    return Transfer(plant=1.0, kp=KP_TARGET, ki=KI_TARGET, **options)


@pytest.fixture(scope="module")
def tt():
    return parameters.load(CASES / "budget_tt.toml")


# transfers

def test_first_order_loop_by_hand():
    """No delay and a proportional filter on the DCO's integrator: H = g / (z - 1 + g)."""
    g = 0.12
    loop = Transfer(plant=1.0, kp=g, ki=0.0, delay=0, overlap=0.0)
    cos_w = (1 + (1 - g) ** 2 - 2 * g ** 2) / (2 * (1 - g))
    bandwidth = math.acos(cos_w) / (2 * math.pi * T_REF)
    margin = 90 - math.degrees(math.asin(g / 2))
    assert loop.bandwidth() == pytest.approx(bandwidth, rel=1e-3)
    assert bandwidth == pytest.approx(1.019e6, rel=1e-3)
    assert loop.phase_margin_deg() == pytest.approx(margin, abs=0.05)
    assert loop.peaking_db() == pytest.approx(0.0, abs=1e-6)


def test_plan_timing_gives_plan_figures():
    """Fine three cycles after the edge whose phase it reads: about 2.0 MHz, 61 degrees, 0.65 dB."""
    loop = Transfer(plant=1.0, kp=0.12, ki=0.0012, delay=3, overlap=0.0)
    assert loop.bandwidth() == pytest.approx(1.99e6, rel=0.03)
    assert loop.phase_margin_deg() == pytest.approx(61, abs=1)
    assert loop.peaking_db() == pytest.approx(0.65, abs=0.05)


def test_rtl_timing_adds_a_cycle():
    """The window of edge k is sampled at k + 1 and moves fine at k + 4. The three-cycle gains
    then give 2.24 MHz and 54.4 degrees."""
    loop = Transfer(plant=1.0, kp=0.12, ki=0.0012)
    assert loop.delay == 4
    assert loop.bandwidth() == pytest.approx(2.24e6, rel=0.02)
    assert loop.phase_margin_deg() == pytest.approx(54.4, abs=1)


def test_calibrated_gains_give_plan_figures():
    """kp g_p = 0.11 with ki from the fixed ratio: 1.99 MHz, 56.5 degrees and 0.80 dB."""
    loop = calibrated()
    assert loop.ki == pytest.approx(0.11 * 0.0098, rel=0.01)
    assert loop.bandwidth() == pytest.approx(1.99e6, rel=0.01)
    assert loop.phase_margin_deg() == pytest.approx(56.5, abs=0.5)
    assert loop.peaking_db() == pytest.approx(0.80, abs=0.05)


@pytest.mark.parametrize("error", [-0.16, -0.10, +0.10, +0.16])
def test_gain_error_keeps_bandwidth_in_row(error):
    loop = calibrated().scaled(1 + error)
    assert loop.kp * loop.plant == pytest.approx(KP_TARGET * (1 + error))
    assert BANDWIDTH_LOW <= loop.bandwidth() <= BANDWIDTH_HIGH
    assert loop.peaking_db() <= PEAKING_MAX


def test_gain_error_span_at_16_percent():
    """1.51 to 2.42 MHz with at most 1.03 dB over a 16% gain error."""
    low, high = calibrated().scaled(0.84), calibrated().scaled(1.16)
    assert low.bandwidth() == pytest.approx(1.51e6, rel=0.01)
    assert high.bandwidth() == pytest.approx(2.42e6, rel=0.01)
    assert max(low.peaking_db(), high.peaking_db()) == pytest.approx(1.01, abs=0.03)


def test_bandwidth_follows_gain_both_ways():
    low = calibrated().scaled(0.9).bandwidth()
    high = calibrated().scaled(1.1).bandwidth()
    assert low < calibrated().bandwidth() < high


def test_unstable_loop_is_refused():
    loop = Transfer(plant=1.0, kp=1.0, ki=0.01)
    assert not loop.stable()
    with pytest.raises(ParameterError, match="unstable"):
        loop.bandwidth()


# time-domain loop

def test_filter_step_matches_rtl_arithmetic():
    middle = 512 << 19
    # kp = 2 codes an LSB, so one LSB of error (16) adds ki e = 2 x 5/512 codes
    assert (simulate.filter_step(middle, 16, 8, 8) - middle) / 2 ** 19 == 2 * 5 / 512
    assert simulate.filter_step(middle, -16, 8, 8) == middle - 5 * 8 * 256
    assert simulate.filter_step(0, -5, 8, 8) == 0
    assert simulate.filter_step((1 << 29) - 10, 5, 8, 8) == (1 << 29) - 1
    # the smallest step at shift 4, 5 x 2^-19 codes, is kept
    assert simulate.filter_step(middle, 1, 1, 4) == middle + 5
    # below shift 4 the error counts in steps of 2^(4 - shift), rounded down
    assert simulate.filter_step(middle, 1, 1, 0) == middle
    assert simulate.filter_step(middle, -1, 1, 0) == middle - 5
    assert simulate.filter_step(middle, 16, 1, 0) == middle + 5
    assert simulate.filter_step(middle, 7, 1, 1) == middle
    assert simulate.filter_step(middle, 8, 1, 1) == middle + 5
    # the error saturates at 256 LSB, -4096 to 4095
    assert simulate.filter_step(middle, 5000, 1, 4) == middle + 5 * 4095
    assert simulate.filter_step(middle, -5000, 1, 4) == middle - 5 * 4096
    assert simulate.filter_step(middle, 4000, 1, 4) == middle + 5 * 4000
    assert simulate.filter_step(middle, -30000, 15, 8) == middle - 5 * 15 * 65536
    # from shift 9 up, e 2^shift at or past 2^20 holds the integrator
    assert simulate.filter_step(middle, 2047, 15, 9) == middle + 5 * 15 * ((2047 << 9) >> 4)
    assert simulate.filter_step(middle, 2048, 15, 9) == middle
    assert simulate.filter_step(middle, -2048, 1, 9) == middle - 5 * 65536
    assert simulate.filter_step(middle, -2049, 1, 9) == middle
    assert simulate.filter_step(middle, 1 << 10, 0, 15) == middle


def test_dither_matches_rtl_arithmetic():
    middle = 512 << 19
    # kp e of one code, and a residue that stays as the fraction
    assert simulate.dither(middle, 0x2000, 8, 8, 8) == (513, 0x2000)
    # the integrator enters to 2^-14 codes
    assert simulate.dither(middle + (3 << 5) + 31, 5, 1, 1, 4) == (512, 24)
    assert simulate.dither(middle, 0, -16, 8, 8) == (510, 0)
    # clamped at both ends, the residue is the unclamped sum's fraction
    assert simulate.dither(1000 << 19, 0, 4095, 15, 8) == (1023, 12544)
    assert simulate.dither(0, 7, -16, 8, 8) == (0, 7)
    # out of reach fine goes to the end of the error's sign
    assert simulate.dither(middle, 0, 2048, 15, 9) == (1023, 0)
    assert simulate.dither(middle, 7, -2049, 1, 9) == (0, 15879)
    # 2047 x 2^9 / 16 = 65504, so kp e = 63.97 codes
    assert simulate.dither(middle, 0, 2047, 1, 9) == (575, 15872)


def test_fine_moves_four_edges_after_the_window(tt):
    loop = simulate.Loop(tt, T_REF / 64 + 1e-9, first_read=1)
    trace = loop.run(8)
    assert trace.fine[:4] == [400] * 4
    assert trace.fine[4] > 400
    errors = [error for _, error in trace.phase_errors()]
    full = -(trace.fine[4] - 400) * tt.plant_gain * tt.converter.lsb
    # edge 4 comes 1.31 ns after the code moves, so it already carries that share of the drift
    assert errors[4] - errors[3] == pytest.approx(full * errors[3] / T_REF, rel=0.03)
    assert errors[5] - errors[4] == pytest.approx(full, rel=0.02)


def test_step_response_settles_at_tt(tt):
    trace, result = simulate.step_response(tt)
    errors = numpy.array([error for _, error in trace.phase_errors()])
    assert result.initial == pytest.approx(1e-9, abs=1e-12)
    assert result.settled
    assert 1.0e-6 < result.settle < 3.0e-6
    # the transistor settling run at tt undershot by 135 ps
    assert -170e-12 < errors.min() - T_REF / 64 < -100e-12


def test_lead_reads_negative(tt):
    loop = simulate.Loop(tt, -500e-12, first_read=1)
    trace = loop.run(3)
    expected = -500e-12 / tt.converter.lsb - tt.converter.setpoint_code / 16
    assert trace.good[1] and trace.error[1] == pytest.approx(expected, abs=1.5)


def test_open_loop_holds_fine(tt):
    loop = simulate.Loop(tt, T_REF / 64 + 1e-9)
    loop.open()
    trace = loop.run(20)
    assert set(trace.fine) == {400}
    loop.load(fine=432)
    loop.step()
    assert trace.fine[-1] == 432


def test_band_step_in_open_loop():
    """Band 23 runs 1% faster, so after the step the divider edge drifts early."""
    codes = (0, 256, 512, 768, 1023)
    points = {band: [(code, scale * (700e6 + 200e6 * code / 1023)) for code in codes]
              for band, scale in ((22, 1.0), (23, 1.01))}
    oscillator = Oscillator.from_points(points)
    corner = parameters.Corner("bands", oscillator, parameters.Converter(19.5, 334.5), 22, 512,
                               Gain(8, 8))
    loop = simulate.Loop(corner, T_REF / 64)
    loop.open()
    loop.run(10)
    loop.load(band=23)
    trace = loop.run(10)
    assert trace.band[9] == 22 and trace.band[10] == 23
    errors = [error for _, error in trace.phase_errors()]
    f_low = oscillator.frequency(22, 512)
    assert errors[9] - errors[8] == pytest.approx(16 / f_low - T_REF, abs=1e-15)
    assert errors[12] - errors[11] == pytest.approx(16 / (1.01 * f_low) - T_REF, abs=1e-15)


def test_cubic_points_from_file():
    """The loop bench's band 22 fit at tt gave 143.2 kHz a code at fine 403."""
    corner = parameters.load(CASES / "tt_points.toml")
    assert corner.fine_gain == pytest.approx(143.2e3, rel=1e-3)
    assert corner.oscillator.lock_fine(22) == pytest.approx(402.7, abs=0.1)


def test_dco_noise_in_time_domain(tt):
    """Open loop: the divider edge walks by L(f) f^2 / f0^2 x T_ref in variance each cycle."""
    loop = simulate.Loop(tt, T_REF / 64, noise_seed=7)
    loop.open()
    errors = numpy.array([error for _, error in loop.run(4000).phase_errors()])
    thermal = 10 ** -9.7 / 1.3 * (1e6 / 800e6) ** 2
    assert numpy.diff(errors).var() == pytest.approx(thermal * T_REF, rel=0.1)
    again = simulate.Loop(tt, T_REF / 64, noise_seed=7)
    again.open()
    assert again.run(50).divider == loop.trace.divider[:len(again.trace.divider)]


def test_bad_band_is_refused(tt):
    loop = simulate.Loop(tt, 0.0)
    with pytest.raises(ParameterError, match="band 3"):
        loop.load(band=3)


# jitter estimate

class Unity:
    """A loop that passes everything, so the spectra are the sources themselves."""

    def closed_loop(self, f):
        return numpy.ones_like(f)

    def dco_to_output(self, f):
        return numpy.ones_like(f)

    def fine_to_output(self, f):
        return numpy.zeros_like(f)


def test_dco_noise_integral_by_hand(tt):
    corner = parameters.Corner("hand", tt.oscillator, tt.converter, tt.band, tt.fine, tt.kp,
                               parameters.Noise(-97.0, 1e6, 0.0))
    f1, f2, f0 = 1e6, 20e6, 800e6
    level = 10 ** -9.7
    expected = math.sqrt(2 * level * 1e12 * (1 / f1 - 1 / f2)) / (2 * math.pi * f0)
    result = noise.jitter(corner, Unity(), low=f1, high=f2)
    assert result.parts["dco"] == pytest.approx(expected, rel=0.01)


def test_dco_noise_points_follow_the_level_and_corner(tt):
    """Points taken from the level-and-corner shape give the same DCO jitter as that shape."""
    shaped = parameters.Noise(-100.0, 1e6, 200e3)
    offsets = [10 ** (4 + k / 2) for k in range(7)]
    levels = 10 * numpy.log10(noise.dco_free_running(shaped, numpy.array(offsets)))
    measured = parameters.Noise(-100.0, 1e6, 200e3, tuple(zip(offsets, levels)))
    by_shape = parameters.Corner("shape", tt.oscillator, tt.converter, tt.band, tt.fine, tt.kp, shaped)
    by_points = parameters.Corner("points", tt.oscillator, tt.converter, tt.band, tt.fine, tt.kp, measured)
    assert noise.jitter(by_points).parts["dco"] == pytest.approx(noise.jitter(by_shape).parts["dco"], rel=0.02)


def test_dco_noise_points_carry_a_steep_slow_part(tt):
    """A 1/f^4 part below 1 MHz, which a level and corner would miss, adds to the jitter. The points
    run from 10 kHz to 10 MHz, and above them the noise falls as 1/f^2."""
    offsets = numpy.array([10 ** (4 + k / 2) for k in range(7)])
    plain = -100.0 + 20 * numpy.log10(1e6 / offsets)
    steep = 10 * numpy.log10(10 ** (plain / 10) + 10 ** ((-115.0 + 40 * numpy.log10(1e6 / offsets)) / 10))
    def corner(levels):
        measured = parameters.Noise(-100.0, 1e6, 0.0, tuple(zip(offsets, levels)))
        return parameters.Corner("c", tt.oscillator, tt.converter, tt.band, tt.fine, tt.kp, measured)
    assert noise.jitter(corner(steep)).parts["dco"] > 1.05 * noise.jitter(corner(plain)).parts["dco"]
    free = noise.dco_free_running(corner(steep).noise, numpy.array([1e5, 2e7]))
    assert 10 * numpy.log10(free[0]) == pytest.approx(steep[2], abs=0.01)
    assert 10 * numpy.log10(free[1]) == pytest.approx(steep[-1] - 20 * numpy.log10(2), abs=0.01)


@pytest.mark.parametrize("points", [((1e4, -80.0),), ((1e5, -80.0), (1e4, -90.0)), ((1e4, -80.0), (1e5, 60.0)),
                                    ((1e4,), (1e5, -90.0)), "garbled"])
def test_dco_noise_points_that_are_not_a_spectrum_fail(points):
    with pytest.raises(ParameterError):
        parameters.Noise(-100.0, 1e6, 0.0, points)


def test_shaped_quantisation_against_time_domain():
    """Full-band variance of the loop's divider phase against a recursion with random q."""
    loop = calibrated()
    rng = numpy.random.default_rng(3)
    count = 1 << 16
    q = rng.uniform(-0.5, 0.5, count + 1)
    x = numpy.zeros(count)
    codes = numpy.zeros(count + 8)
    integrator = 0.0
    for k in range(1, count - 1):
        error = x[k - 1] + q[k + 1] - q[k]
        codes[k + 3] = integrator + loop.kp * error
        integrator += loop.ki * error
        x[k + 1] = x[k] - codes[k] * (1 - loop.overlap) - codes[k + 1] * loop.overlap
    f = numpy.linspace(100.0, 0.5 / T_REF, 200001)
    z = numpy.exp(2j * numpy.pi * f * T_REF)
    spectrum = 2 * T_REF / 12 * numpy.abs(1 - 1 / z) ** 2 * numpy.abs(loop.closed_loop(f)) ** 2
    assert x[1000:].var() == pytest.approx(numpy.trapezoid(spectrum, f), rel=0.08)


def test_tdc_term_at_90_ps_lsb(tt):
    """A 90 ps LSB, first-order shaped, in a loop near 2 MHz: about 3 ps."""
    converter = parameters.Converter(19.5, T_REF / 90e-12)
    corner = parameters.Corner("lsb90", tt.oscillator, converter, tt.band, tt.fine, tt.kp)
    loop = Transfer(plant=1.0, kp=0.12, ki=0.0012)
    assert noise.jitter(corner, loop).parts["tdc"] == pytest.approx(2.93e-12, rel=0.05)


def test_jitter_parts_at_tt(tt):
    result = noise.jitter(tt)
    assert set(result.parts) == {"dco", "tdc", "fine"}
    assert result.total == pytest.approx(math.sqrt(sum(v ** 2 for v in result.parts.values())))
    assert 1e-12 < result.parts["tdc"] < 3e-12
    assert 0.5e-12 < result.parts["fine"] < result.parts["tdc"]


# parameters

def test_cubic_fit_gives_fine_gain():
    coefficients = (700e6, 160e6, 20e6, -10e6)

    def f(code):
        x = code / 1023
        return sum(c * x ** i for i, c in enumerate(coefficients))

    oscillator = Oscillator.from_points({22: [(code, f(code)) for code in (0, 256, 512, 768, 1023)]})
    x = 400 / 1023
    slope = (160e6 + 2 * 20e6 * x - 3 * 10e6 * x ** 2) / 1023
    assert oscillator.gain(22, 400) == pytest.approx(slope, rel=1e-6)
    assert f(oscillator.lock_fine(22)) == pytest.approx(800e6, rel=1e-9)


def test_plant_gain_at_tt(tt):
    assert tt.plant_gain == pytest.approx(334.5 * 143.2e3 / 800e6)
    assert tt.kp.value * tt.plant_gain == pytest.approx(0.1123, abs=5e-4)
    assert tt.kp.integral * tt.plant_gain == pytest.approx(0.001097, abs=2e-6)


@pytest.mark.parametrize("mantissa, shift, message", [
    (9, 16, "shift"), (9, -1, "shift"), (16, 7, "mantissa"), (-3, 7, "mantissa"), (9.5, 7, "whole"),
])
def test_gain_codes_out_of_range(mantissa, shift, message):
    with pytest.raises(ParameterError, match=message):
        Gain(mantissa, shift)


@pytest.mark.parametrize("options, message", [
    ({"plant": -0.06, "kp": 2.0, "ki": 0.02}, "plant"),
    ({"plant": 0.06, "kp": -2.0, "ki": 0.02}, "kp"),
    ({"plant": 0.06, "kp": 2.0, "ki": -0.02}, "ki"),
])
def test_negative_gains_refused(options, message):
    with pytest.raises(ParameterError, match=message):
        Transfer(**options)


@pytest.mark.parametrize("name, message", [
    ("bad_negative_gain.toml", "fine gain must be positive"),
    ("bad_shift.toml", "gain shift must lie within 0 to 15, got 16"),
    ("bad_missing_filter.toml", r"missing \[filter\]"),
    ("bad_integral_gain.toml", "kp_mantissa and kp_shift alone, not ki_mantissa, ki_shift"),
])
def test_bad_parameter_files(name, message):
    with pytest.raises(ParameterError, match=message):
        parameters.load(CASES / name)


def test_divider_and_codes_out_of_range():
    with pytest.raises(ParameterError, match="divider N"):
        Oscillator.linear(22, 400, 143.2e3, divide=17)
    with pytest.raises(ParameterError, match="slow count"):
        parameters.Converter(0.0, 334.5)
    with pytest.raises(ParameterError, match="band must lie within 0 to 31, got 40"):
        Oscillator.linear(40, 400, 143.2e3)


def test_command_prints_figures():
    result = subprocess.run([sys.executable, "-m", "model", str(CASES / "budget_tt.toml")], cwd=ROOT,
                            capture_output=True, text=True, check=True)
    names = {line.split(" = ")[0] for line in result.stdout.splitlines() if " = " in line}
    assert {"bandwidth_mhz", "peaking_db", "jitter_ps", "step_settle_ns"} <= names


def test_command_fails_on_bad_file():
    result = subprocess.run([sys.executable, "-m", "model", str(CASES / "bad_shift.toml")], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "shift" in result.stderr and " = " not in result.stdout
