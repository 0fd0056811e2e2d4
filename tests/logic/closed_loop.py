"""The model's plant around mayro_logic, one reference cycle at a time, for the cocotb cases."""

import heapq
import itertools
from collections import deque
from pathlib import Path

from cocotb.triggers import Timer
from cocotb.utils import get_sim_time

from model import parameters, sequencer
from model.parameters import F_REF, T_REF
from tdc_model import COUNT_MODULUS, STATES, phase_word

CASES = Path(__file__).resolve().parent.parent / "cases"
CORNER_NAMES = ("tt", "ss", "ff")

# Band ratios as the model's sequencer tests use them, because the corner files hold one band
# only.
BAND_RATIO = {"ss": 1.053, "tt": 1.040, "ff": 1.031}

# The calibration flops switch this long after their clock edge, so a window that is open at
# the edge runs fast for this long.
CLOCK_TO_OUTPUT = 350e-12

PS = 1e-12


class Bands:
    """DCO bands in equal ratios, each a straight fine line, with lock_band at N f_ref at lock_fine.

    scale moves every band at once (a supply or temperature step) and can be changed mid-run,
    and so can step, the fine gain in the lock band.
    """

    def __init__(self, lock_band, lock_fine, step, ratio, divide=16):
        self.divide = divide
        self.lock_band = lock_band
        self.lock_fine = lock_fine
        self.step = step
        self.ratio = ratio
        self.scale = 1.0

    def frequency(self, band, fine):
        ratio = self.ratio ** (band - self.lock_band)
        return self.scale * ratio * (self.divide * F_REF + self.step * (fine - self.lock_fine))

    def fine_gain(self, band):
        return self.scale * self.step * self.ratio ** (band - self.lock_band)

    def plant_gain(self, band, fast_gain):
        """g_p in LSB a cycle for each fine code."""
        return fast_gain * self.fine_gain(band) / (self.divide * F_REF)

    def fine_for(self, band, frequency=None):
        """Fractional fine code where this band runs at frequency (N f_ref unless given)."""
        frequency = self.divide * F_REF if frequency is None else frequency
        base = self.scale * self.ratio ** (band - self.lock_band)
        return self.lock_fine + (frequency / base - self.divide * F_REF) / self.step

    def best_band(self):
        """The band whose lock code lies nearest mid-range."""
        return min(range(32), key=lambda band: abs(self.fine_for(band) - 511.5))


class Corner:
    """A corner's DCO and TDC figures from tests/cases/dco_cut2_NAME.toml."""

    def __init__(self, name):
        self.name = name
        self.figures = parameters.load(CASES / f"dco_cut2_{name}.toml")
        self.converter = self.figures.converter

    def dco(self, gain_scale=1.0):
        figures = self.figures
        return Bands(figures.band, figures.fine, figures.fine_gain * gain_scale, BAND_RATIO[self.name],
                     figures.oscillator.divide)

    @property
    def plant_gain(self):
        return self.figures.plant_gain


def tdc_word(sample, bank_a, bank_b):
    """(ph, cnta, cntb) for ring position sample, with both banks settled."""
    count_a = ((sample - 1) // STATES + bank_a) % COUNT_MODULUS
    count_b = ((sample - 8) // STATES + bank_b) % COUNT_MODULUS
    return phase_word(sample % STATES), count_a, count_b


def starting_phases(count, seed):
    """Divider phases spread over a reference period, each with a ring start and banks."""
    phases = []
    for index in range(count):
        mix = (seed * 7919 + index * 104729) % 1000
        phases.append(((index + 0.5) / count, 0.05 + 0.9 * mix / 1000, (seed + 37 * index) % 128,
                       (3 * seed + 91 * index) % 128))
    return phases


class ClosedLoop:
    """Drives clk_ref and clk_div itself and closes the loop through sequencer.Plant.

    Each cycle the TDC word of rising edge k is driven just after that edge, band and fine are
    taken as they stand after it, and cal_fast and cal_slow are read after both clock edges and
    reach the ring CLOCK_TO_OUTPUT later. count_offset, when set, is added to both banks of the
    next word.
    """

    def __init__(self, dut, dco, converter, divider_phase=0.5, ring_start=0.37, bank_a=0,
                 bank_b=0):
        self.dut = dut
        self.dco = dco
        self.plant = sequencer.Plant(dco, converter, divider_phase, ring_start)
        self.bank_a = bank_a
        self.bank_b = bank_b
        self.k = 0
        self.now = 0
        self.origin = None
        self.events = []
        self.order = itertools.count()
        self.calibration = (False, False)
        self.bus = deque()
        self.captured = []
        self.count_offset = 0
        self.hooks = []
        self.probes = {}
        self.probed = {}

        # per cycle, as the logic left them after rising edge k
        self.reference = []
        self.bands = []
        self.fines = []
        self.locks = []
        self.fails = []
        self.cal_fast = []
        self.cal_slow = []

    def probe(self, name, function):
        """Record function(dut) every cycle in probed[name]."""
        self.probes[name] = function
        self.probed[name] = []

    # time

    async def _until(self, time_ps):
        while self.events and self.events[0][0] <= time_ps:
            when, _, name, value = heapq.heappop(self.events)
            if when > self.now:
                await Timer(when - self.now, unit="ps")
                self.now = when
            getattr(self.dut, name).value = value
        if time_ps > self.now:
            await Timer(time_ps - self.now, unit="ps")
            self.now = time_ps

    def _schedule(self, time, name, value):
        time_ps = max(self.origin + round(time / PS), self.now + 1)
        heapq.heappush(self.events, (time_ps, next(self.order), name, value))

    def _half(self, start, end, frequency, change):
        """Divider edges through start to end, with the calibration change at its time."""
        plant = self.plant
        now = start
        while True:
            edge = now + plant.remaining / frequency
            if change is not None and change[0] <= min(edge, end):
                plant.calibration(*change)
                change = None
            if edge >= end:
                break
            plant.divider(edge)
            self._schedule(edge, "clk_div", 1)
            self._schedule(edge + self.dco.divide / (2 * frequency), "clk_div", 0)
            now = edge
            plant.remaining = float(self.dco.divide)
        plant.remaining -= (end - now) * frequency

    def _calibration_change(self, time):
        levels = (bool(self.dut.cal_fast.value), bool(self.dut.cal_slow.value))
        if levels == self.calibration:
            return None
        self.calibration = levels
        return (time + CLOCK_TO_OUTPUT, *levels)

    # one reference cycle

    async def cycle(self):
        dut = self.dut
        if self.origin is None:
            self.now = self.origin = int(get_sim_time(unit="ps"))
        k = self.k
        start = k * T_REF

        await self._until(self.origin + round(start / PS))
        dut.clk_ref.value = 1
        await Timer(1, unit="ps")
        self.now += 1

        sample, sign = self.plant.reference(start)
        ph, count_a, count_b = tdc_word(sample, self.bank_a, self.bank_b)
        if self.count_offset:
            count_a = (count_a + self.count_offset) % COUNT_MODULUS
            count_b = (count_b + self.count_offset) % COUNT_MODULUS
            self.count_offset = 0
        dut.tdc_ph.value = ph
        dut.tdc_cnta.value = count_a
        dut.tdc_cntb.value = count_b
        dut.tdc_sgn.value = int(sign)
        self._bus_step()

        band = int(dut.band.value)
        fine = int(dut.fine.value)
        self.reference.append(start)
        self.bands.append(band)
        self.fines.append(fine)
        self.locks.append(int(dut.lock.value))
        self.fails.append(int(dut.cal_fail.value))
        self.cal_fast.append(int(dut.cal_fast.value))
        self.cal_slow.append(int(dut.cal_slow.value))
        for name, probe in self.probes.items():
            self.probed[name].append(probe(dut))

        # a hook sees this cycle's codes and may change the plant from this edge on
        for hook in self.hooks:
            hook(self, k)

        frequency = self.dco.frequency(band, fine)
        middle = start + T_REF / 2
        self._half(start, middle, frequency, self._calibration_change(start))

        await self._until(self.origin + round(middle / PS))
        dut.clk_ref.value = 0
        await Timer(1, unit="ps")
        self.now += 1
        self._half(middle, start + T_REF, frequency, self._calibration_change(middle))
        self.k += 1

    async def run(self, cycles, until=None):
        """Up to cycles reference cycles, or until until(self) holds after a cycle."""
        for _ in range(cycles):
            await self.cycle()
            if until is not None and until(self):
                break

    # register bus, one phase a cycle

    def _bus_step(self):
        if not self.bus:
            return
        values, capture = self.bus.popleft()
        if capture:
            self.captured.append(int(self.dut.prdata.value))
        for name, value in values.items():
            getattr(self.dut, name).value = value

    async def write(self, address, value):
        self.bus.extend([
            ({"psel": 1, "pwrite": 1, "penable": 0, "paddr": address, "pwdata": value & 0xFFFF}, False),
            ({"penable": 1}, False),
            ({"psel": 0, "penable": 0, "pwrite": 0}, False),
        ])
        while self.bus:
            await self.cycle()

    async def read(self, address):
        self.bus.extend([
            ({"psel": 1, "pwrite": 0, "penable": 0, "paddr": address}, False),
            ({"penable": 1}, True),
            ({"psel": 0, "penable": 0}, False),
        ])
        while self.bus:
            await self.cycle()
        return self.captured.pop()

    # reset

    async def reset(self, cycles=3):
        """rst_n low through the first cycles, with the plant running, then released."""
        dut = self.dut
        dut.rst_n.value = 0
        for name in ("clk_ref", "clk_div", "psel", "penable", "pwrite", "paddr", "pwdata"):
            getattr(dut, name).value = 0
        await self.run(cycles)
        await Timer(5, unit="ns")
        self.now += 5000
        dut.rst_n.value = 1

    # results

    def errors(self):
        """Divider minus reference edge at every reference edge so far, in seconds."""
        return sequencer.nearest_errors(self.reference, self.plant.divider_edges)

    def lock_point(self, cycles=256, end=None):
        """Mean phase error over the cycles up to end."""
        errors = self.errors()
        end = len(errors) if end is None else end
        window = errors[max(0, end - cycles):end]
        return sum(window) / len(window)


def mean_errors(errors, window=16):
    """Running means over window cycles, entry k ending at cycle k + window - 1."""
    return [sum(errors[k:k + window]) / window for k in range(len(errors) - window + 1)]


def settle_cycle(errors, final, band=20e-12, window=16):
    """The first cycle after which every window mean stays within band of final, or None."""
    means = mean_errors(errors, window)
    last_out = None
    for k, mean in enumerate(means):
        if abs(mean - final) > band:
            last_out = k
    if last_out is None:
        return window - 1
    if last_out == len(means) - 1:
        return None
    return last_out + window


# the lock point, divider edge after reference edge
TARGET_DELAY = T_REF / 64
