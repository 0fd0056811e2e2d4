"""Sampled loop transfers at the reference rate, phases in TDC LSB."""

from dataclasses import dataclass

import numpy

from .parameters import F_REF, T_REF, ParameterError

# The window of reference edge k closes at its divider edge and is in the sample
# at edge k + 1, and the logic moves fine at edge k + 4.
WINDOW_DELAY = 1
LOGIC_DELAY = 3

# The new code runs for the set-point (T_ref / 64) before the next divider edge,
# so that edge already moves by 1/64 of a full period's drift.
OVERLAP = 1.0 / 64

LOW_HZ = 1e3
GRID = 20000


@dataclass(frozen=True)
class Transfer:
    plant: float
    kp: float
    ki: float
    delay: int = WINDOW_DELAY + LOGIC_DELAY
    overlap: float = OVERLAP

    def __post_init__(self):
        for name in ("plant", "kp"):
            if not getattr(self, name) > 0:
                raise ParameterError(f"{name} gain must be positive, got {getattr(self, name)}")
        if self.ki < 0:
            raise ParameterError(f"ki must not be negative, got {self.ki}")
        if not isinstance(self.delay, int) or self.delay < 0:
            raise ParameterError(f"delay must be a whole number of cycles, got {self.delay}")
        if not 0 <= self.overlap < 1:
            raise ParameterError(f"overlap must lie within 0 to 1, got {self.overlap}")

    @classmethod
    def of(cls, corner, **options):
        return cls(corner.plant_gain, corner.kp.value, corner.kp.integral, **options)

    def scaled(self, factor):
        """The same codes with the plant gain off by a factor, as a calibration error gives."""
        return Transfer(self.plant * factor, self.kp, self.ki, self.delay, self.overlap)

    # z-domain pieces

    def filter(self, z):
        # RTL: fine(k) = I(k-1) + kp e(k)
        return self.kp + self.ki / (z - 1)

    def oscillator(self, z):
        """Divider phase a fine code, LSB."""
        return self.plant * ((1 - self.overlap) + self.overlap * z) / (z - 1)

    def open_loop(self, f):
        z = numpy.exp(2j * numpy.pi * numpy.asarray(f) * T_REF)
        return self.filter(z) * self.oscillator(z) * z ** -self.delay

    def closed_loop(self, f):
        """Reference phase, and TDC error, to divider phase."""
        loop = self.open_loop(f)
        return loop / (1 + loop)

    def dco_to_output(self, f):
        return 1 / (1 + self.open_loop(f))

    def fine_to_output(self, f):
        """Divider phase in LSB for each code of fine-code error."""
        z = numpy.exp(2j * numpy.pi * numpy.asarray(f) * T_REF)
        return self.oscillator(z) / (1 + self.open_loop(f))

    # stability and figures

    def poles(self):
        """Roots of 1 + L(z) = 0, with L = g F(z) ((1 - a) + a z) / ((z - 1) z^d)."""
        a, g = self.overlap, self.plant
        if self.ki:
            numerator, denominator = [self.kp, self.ki - self.kp], [1.0, -1.0]
        else:
            numerator, denominator = [self.kp], [1.0]
        left = numpy.polymul(numpy.polymul(denominator, [1.0, -1.0]), [1.0] + [0.0] * self.delay)
        right = g * numpy.polymul(numerator, [a, 1 - a])
        right = numpy.concatenate([numpy.zeros(len(left) - len(right)), right])
        return numpy.roots(left + right)

    def stable(self):
        return bool(numpy.all(numpy.abs(self.poles()) < 1 - 1e-12))

    def _grid(self):
        return numpy.logspace(numpy.log10(LOW_HZ), numpy.log10(F_REF / 2), GRID)

    def bandwidth(self):
        """-3 dB frequency of the closed-loop phase transfer, Hz."""
        self._require_stable()
        f = self._grid()
        magnitude = numpy.abs(self.closed_loop(f))
        below = numpy.nonzero(magnitude < 2 ** -0.5)[0]
        if len(below) == 0 or below[0] == 0:
            raise ParameterError("the closed loop does not fall 3 dB below half the reference rate")
        i = below[0]
        level = numpy.log(2 ** -0.5)
        m0, m1 = numpy.log(magnitude[i - 1]), numpy.log(magnitude[i])
        lf0, lf1 = numpy.log(f[i - 1]), numpy.log(f[i])
        return float(numpy.exp(lf0 + (level - m0) * (lf1 - lf0) / (m1 - m0)))

    def peaking_db(self):
        self._require_stable()
        f = self._grid()
        return float(max(0.0, 20 * numpy.log10(numpy.abs(self.closed_loop(f)).max())))

    def crossover(self):
        f = self._grid()
        magnitude = numpy.abs(self.open_loop(f))
        below = numpy.nonzero(magnitude < 1)[0]
        if len(below) == 0 or below[0] == 0:
            raise ParameterError("the open loop has no unity-gain crossing below half the reference rate")
        i = below[0]
        m0, m1 = numpy.log(magnitude[i - 1]), numpy.log(magnitude[i])
        lf0, lf1 = numpy.log(f[i - 1]), numpy.log(f[i])
        return float(numpy.exp(lf0 - m0 * (lf1 - lf0) / (m1 - m0)))

    def phase_margin_deg(self):
        phase = numpy.degrees(numpy.angle(self.open_loop(self.crossover())))
        # the loop's phase lies within -360 to 0 degrees
        return float(180 + (phase + 360) % 360 - 360)

    def _require_stable(self):
        if not self.stable():
            worst = numpy.abs(self.poles()).max()
            raise ParameterError(f"the closed loop is unstable (pole at radius {worst:.3f})")
