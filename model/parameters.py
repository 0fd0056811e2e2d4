"""Loop parameters at one corner, as plain numbers."""

import math
import pathlib
import tomllib
from dataclasses import dataclass, field

import numpy

T_REF = 20e-9
F_REF = 1.0 / T_REF
FINE_CODES = 1024
BANDS = 32
# ki against kp, (5/8) 2^-6
INTEGRAL_RATIO = 5 / 512


class ParameterError(ValueError):
    pass


def _positive(name, value):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise ParameterError(f"{name} must be a number, got {value!r}")
    if value <= 0:
        raise ParameterError(f"{name} must be positive, got {value}")
    return float(value)


def _code(name, value, low, high):
    if not isinstance(value, int) or isinstance(value, bool):
        raise ParameterError(f"{name} must be a whole number, got {value!r}")
    if not low <= value <= high:
        raise ParameterError(f"{name} must lie within {low} to {high}, got {value}")
    return value


@dataclass(frozen=True)
class Gain:
    """The filter's gain code as the KP register holds it: kp is mantissa x 2^(shift - 10) codes an
    LSB, and ki follows from it."""

    mantissa: int
    shift: int

    def __post_init__(self):
        _code("gain mantissa", self.mantissa, 0, 15)
        _code("gain shift", self.shift, 0, 15)

    @property
    def value(self):
        return self.mantissa * 2.0 ** (self.shift - 10)

    @property
    def integral(self):
        return self.value * INTEGRAL_RATIO


@dataclass(frozen=True)
class Oscillator:
    """DCO bands as cubic fits of f against fine, x = fine / 1023, in Hz.

    A band given by its gain alone is a straight line through the lock code.
    """

    bands: dict
    divide: int = 16

    def __post_init__(self):
        _code("divider N", self.divide, 12, 16)
        if not self.bands:
            raise ParameterError("the DCO needs at least one band")
        for band, coefficients in self.bands.items():
            _code("band", band, 0, BANDS - 1)
            if len(coefficients) != 4:
                raise ParameterError(f"band {band} needs four cubic coefficients")

    @classmethod
    def from_points(cls, points, divide=16):
        """points: {band: [(fine, f_hz), ...]}, at least four codes a band."""
        bands = {}
        for band, pairs in points.items():
            if len(pairs) < 4:
                raise ParameterError(f"band {band} needs at least four points for a cubic fit")
            codes = numpy.array([p[0] for p in pairs], dtype=float)
            freqs = numpy.array([_positive(f"band {band} frequency", p[1]) for p in pairs])
            if codes.min() < 0 or codes.max() > FINE_CODES - 1:
                raise ParameterError(f"band {band} has a fine code outside 0 to {FINE_CODES - 1}")
            bands[int(band)] = tuple(reversed(numpy.polyfit(codes / (FINE_CODES - 1), freqs, 3)))
        return cls(bands, divide)

    @classmethod
    def linear(cls, band, lock_fine, gain_hz, divide=16):
        """One band, f = N f_ref at lock_fine and gain_hz a code."""
        _positive("fine gain", gain_hz)
        f_lock = divide * F_REF
        slope = gain_hz * (FINE_CODES - 1)
        return cls({band: (f_lock - slope * lock_fine / (FINE_CODES - 1), slope, 0.0, 0.0)}, divide)

    def coefficients(self, band):
        if band not in self.bands:
            raise ParameterError(f"band {band} is not in the DCO's table ({sorted(self.bands)})")
        return self.bands[band]

    def frequency(self, band, fine):
        c = self.coefficients(band)
        x = fine / (FINE_CODES - 1)
        return c[0] + x * (c[1] + x * (c[2] + x * c[3]))

    def gain(self, band, fine):
        """K in Hz a fine code."""
        c = self.coefficients(band)
        x = fine / (FINE_CODES - 1)
        return (c[1] + x * (2 * c[2] + x * 3 * c[3])) / (FINE_CODES - 1)

    def lock_fine(self, band):
        """Fractional fine code where the DCO runs at N f_ref."""
        target = self.divide * F_REF
        low, high = 0.0, FINE_CODES - 1.0
        if not self.frequency(band, low) <= target <= self.frequency(band, high):
            raise ParameterError(f"band {band} does not reach {target / 1e6:.1f} MHz")
        for _ in range(60):
            middle = (low + high) / 2
            if self.frequency(band, middle) < target:
                low = middle
            else:
                high = middle
        return (low + high) / 2


@dataclass(frozen=True)
class Converter:
    """The TDC: B slow counts and G_full fast counts a reference period."""

    slow_count: float
    fast_gain: float

    def __post_init__(self):
        _positive("slow count B", self.slow_count)
        _positive("fast gain G_full", self.fast_gain)

    @property
    def lsb(self):
        return T_REF / self.fast_gain

    # register codes, as the loop bench loads them
    @property
    def slow_code(self):
        return round(16 * self.slow_count)

    @property
    def fast_code(self):
        return round(self.fast_gain)

    @property
    def setpoint_code(self):
        """Set-point in sixteenths of an LSB, G_full / 64 LSB."""
        return self.fast_code // 4


@dataclass(frozen=True)
class Noise:
    """DCO device noise as phase noise at the DCO: its level at an offset, flicker included,
    and the flicker corner. The defaults are the jitter budget's, not a measurement.

    points, where a bench gives them, are the measured phase noise (offset in Hz, dBc/Hz) at
    rising offsets, and then set the shape: a filtered bias gate falls as 1/f^4 above its corner,
    which a level and a flicker corner cannot follow.
    """

    dco_dbc_hz: float = -97.0
    offset_hz: float = 1e6
    flicker_corner_hz: float = 300e3
    points: tuple = ()

    def __post_init__(self):
        if not isinstance(self.dco_dbc_hz, (int, float)) or not -200 < self.dco_dbc_hz < -20:
            raise ParameterError(f"DCO phase noise {self.dco_dbc_hz!r} dBc/Hz is not a phase noise level")
        _positive("phase noise offset", self.offset_hz)
        if self.flicker_corner_hz < 0:
            raise ParameterError(f"flicker corner must not be negative, got {self.flicker_corner_hz}")
        try:
            points = tuple((float(offset), float(level)) for offset, level in self.points)
        except (TypeError, ValueError):
            raise ParameterError(f"noise points must be (offset, dBc/Hz) pairs, got {self.points!r}") from None
        object.__setattr__(self, "points", points)
        if points:
            offsets = [offset for offset, _ in points]
            if len(points) < 2 or offsets[0] <= 0 or any(b <= a for a, b in zip(offsets, offsets[1:])):
                raise ParameterError(f"noise points need two or more rising positive offsets, got {offsets}")
            # A filtered gate's flicker can put the free-running level near -30 dBc/Hz at 10 kHz, where the
            # loop takes it out, so the points take levels up to 40 dBc/Hz.
            if any(not -200 < level < 40 for _, level in points):
                raise ParameterError(f"noise points hold a level that is not a phase noise level: {points}")


@dataclass(frozen=True)
class Corner:
    name: str
    oscillator: Oscillator
    converter: Converter
    band: int
    fine: int
    kp: Gain
    noise: Noise = field(default_factory=Noise)

    def __post_init__(self):
        _code("fine", self.fine, 0, FINE_CODES - 1)
        self.oscillator.coefficients(self.band)

    @property
    def fine_gain(self):
        return self.oscillator.gain(self.band, self.fine)

    @property
    def plant_gain(self):
        """g_p, LSB of drift a cycle for each fine code."""
        return self.converter.fast_gain * self.fine_gain / (self.oscillator.divide * F_REF)


def _table(data, name):
    if name not in data or not isinstance(data[name], dict):
        raise ParameterError(f"missing [{name}] table")
    return data[name]


def _key(table, section, key):
    if key not in table:
        raise ParameterError(f"missing {key} in [{section}]")
    return table[key]


def load(path):
    path = pathlib.Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ParameterError(f"{path}: {error}") from None
    return from_dict(data, name=data.get("corner", path.stem))


def from_dict(data, name="corner"):
    dco = _table(data, "dco")
    tdc = _table(data, "tdc")
    gains = _table(data, "filter")
    band = _key(dco, "dco", "band")
    fine = _key(dco, "dco", "fine")
    divide = dco.get("divide", 16)
    if "points" in dco:
        points = {int(b): pairs for b, pairs in dco["points"].items()}
        oscillator = Oscillator.from_points({b: [(p[0], p[1] * 1e6) for p in pairs]
                                             for b, pairs in points.items()}, divide)
    else:
        gain = _key(dco, "dco", "fine_gain_hz")
        oscillator = Oscillator.linear(band, dco.get("lock_fine", fine), gain, divide)
    converter = Converter(_key(tdc, "tdc", "slow_count"), _key(tdc, "tdc", "fast_gain"))
    # one gain code sets both terms, so a separate integral gain is refused
    unknown = sorted(set(gains) - {"kp_mantissa", "kp_shift"})
    if unknown:
        raise ParameterError(f"[filter] takes kp_mantissa and kp_shift alone, not {', '.join(unknown)}")
    kp = Gain(_key(gains, "filter", "kp_mantissa"), _key(gains, "filter", "kp_shift"))
    try:
        noise = Noise(**data.get("noise", {}))
    except TypeError as error:
        raise ParameterError(f"[noise]: {error}") from None
    return Corner(name, oscillator, converter, band, fine, kp, noise)
