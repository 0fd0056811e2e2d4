"""Closed-loop cocotb cases for mayro_logic from reset, around the model's plant at each corner."""

import cocotb

from closed_loop import (CORNER_NAMES, TARGET_DELAY, Bands, ClosedLoop, Corner, settle_cycle,
                         starting_phases)
from model import sequencer
from model.parameters import F_REF, T_REF, Converter

# register addresses
CONTROL = 0x0
KP = 0x6

LOCK_HOLD = 64
START_LIMIT = 2600
SPREAD_LIMIT = 4000
BAND_STEP_PHASES = (0.0, 0.25, 0.5, 0.95)
STEP_DELAY = 300e-12
STEP_CYCLES = 300
SETTLE_LIMIT = 2000
FINE_MARGIN = 128

# kp g_p that the gain calibration aims at with the four-cycle loop delay
KP_TARGET = 0.11


def gain_in_use(dut):
    """The proportional gain code at the filter, as (mantissa, shift)."""
    return int(dut.filter.mantissa.value), int(dut.filter.shift.value)


def gain_value(code):
    mantissa, shift = code
    return mantissa * 2.0 ** (shift - 10)


def locked_for(cycles):
    def held(loop):
        return len(loop.locks) >= cycles and all(loop.locks[-cycles:])
    return held


async def start_up(dut, dco, converter, start=(0.5, 0.37, 21, 99)):
    phase, ring, bank_a, bank_b = start
    loop = ClosedLoop(dut, dco, converter, phase, ring, bank_a, bank_b)
    loop.probe("gain", gain_in_use)
    await loop.reset()
    return loop


def first_lock(loop, start=0):
    return next((k for k in range(start, len(loop.locks)) if loop.locks[k]), None)


def expected_gain(dco, band, converter):
    """kp of the code that the model's sequencer calibrates for this band's g_p."""
    plant_sum = round(65536 * dco.plant_gain(band, converter.fast_gain))
    return sequencer.code_gain(sequencer.calibrated_gain(plant_sum)).value


def outcome(loop, dco, converter):
    """Lock, cal_fail, band and fine reach, gain against the model's code and the settling, as text."""
    band, fine = loop.bands[-1], loop.fines[-1]
    locked = first_lock(loop)
    errors = loop.errors()
    final = loop.lock_point()
    settle = settle_cycle(errors, final)
    gain = gain_value(loop.probed["gain"][-1])
    target = expected_gain(dco, band, converter)
    problems = []
    if locked is None or not all(loop.locks[locked:]):
        problems.append("lock not asserted and held")
    if any(loop.fails):
        problems.append("cal_fail asserted")
    if not FINE_MARGIN <= fine <= 1023 - FINE_MARGIN or abs(fine - dco.fine_for(band)) > 12:
        problems.append(f"fine {fine} in band {band} away from its lock code {dco.fine_for(band):.0f}")
    if abs(gain / target - 1) > 0.15:
        problems.append(f"kp {gain:.4g} against the model's {target:.4g}")
    product = gain * dco.plant_gain(band, converter.fast_gain)
    if abs(product / KP_TARGET - 1) > 0.15:
        problems.append(f"kp g_p {product:.3f} against {KP_TARGET}")
    if settle is None or settle > SETTLE_LIMIT:
        problems.append(f"16-cycle mean settles at cycle {settle}")
    if abs(final - TARGET_DELAY) > 0.5 * T_REF / converter.fast_gain:
        problems.append(f"lock point {final * 1e12:.1f} ps")
    summary = (f"lock at cycle {locked}, band {band}, fine {fine}, kp {gain:.4g} (model {target:.4g}, "
               f"kp g_p {product:.3f}), "
               f"settled at cycle {settle}, lock point {final * 1e12:.1f} ps")
    return summary, problems


@cocotb.test()
async def start_up_locks_at_each_corner(dut):
    """From reset to lock at the tt, ss and ff figures: lock held, cal_fail low, band, gain, settling."""
    failed = []
    for name in CORNER_NAMES:
        corner = Corner(name)
        dco = corner.dco()
        loop = await start_up(dut, dco, corner.converter)
        await loop.run(START_LIMIT)
        summary, problems = outcome(loop, dco, corner.converter)
        dut._log.info("%s: %s", name, summary)
        if problems:
            dut._log.error("%s: %s", name, "; ".join(problems))
            failed.append(name)
    assert not failed, f"start-up missed at {failed}"


@cocotb.test()
async def calibration_that_cannot_succeed(dut):
    """G_full below its accepted range, then a plant gain below and one above its own.

    cal_fail must be set and held, and the gain code after it must be the one before.
    """
    tt = Corner("tt")
    ff = Corner("ff")
    weak = tt.dco(gain_scale=0.17)
    strong = ff.dco(gain_scale=2.6)
    runs = [("G_full 100", tt.dco(), Converter(tt.converter.slow_count, 100.0))]
    for dco, converter in ((weak, tt.converter), (strong, ff.converter)):
        plant_gain = dco.plant_gain(dco.best_band(), converter.fast_gain)
        runs.append((f"g_p {plant_gain:.4f}", dco, converter))
    failed = []
    for label, dco, converter in runs:
        loop = await start_up(dut, dco, converter)
        await loop.run(START_LIMIT, until=lambda loop: len(loop.fails) > 300 and all(loop.fails[-300:]))
        raised = next((k for k, value in enumerate(loop.fails) if value), None)
        gains = loop.probed["gain"]
        dut._log.info("%s: cal_fail at cycle %s, gain codes %s", label, raised, sorted(set(gains)))
        if raised is None or not all(loop.fails[raised:]):
            failed.append(f"{label}: cal_fail not set and held")
            continue
        if gains[-1] != gains[raised - 1] or len(set(gains[raised:])) != 1:
            failed.append(f"{label}: gain code {gains[-1]} after cal_fail, {gains[raised - 1]} before")
    assert not failed, "; ".join(failed)


@cocotb.test()
async def lock_lost_and_regained(dut):
    """In lock, every band steps down until fine would need code 1103, and later steps back.

    Lock must drop, one band step up must bring it back during the step, and the loop must lock
    again after the step back.
    """
    corner = Corner("tt")
    dco = corner.dco()
    loop = await start_up(dut, dco, corner.converter)
    await loop.run(START_LIMIT, until=locked_for(LOCK_HOLD))
    assert all(loop.locks[-LOCK_HOLD:]), "no lock before the step"

    band = loop.bands[-1]
    dco.scale = dco.divide * F_REF / dco.frequency(band, 1023 + 80)
    stepped = loop.k
    await loop.run(400, until=lambda loop: not loop.locks[-1])
    dropped = loop.k
    assert not loop.locks[-1], "lock held with fine past its end"
    await loop.run(2000, until=locked_for(LOCK_HOLD))
    regained = first_lock(loop, dropped)
    changes = [(k, loop.bands[k]) for k in range(dropped, loop.k) if loop.bands[k] != loop.bands[k - 1]]
    dut._log.info("band %d stepped by %.2f%% at cycle %d: lock dropped at cycle %d and came back at "
                  "cycle %s, band changes %s", band, 100 * (dco.scale - 1), stepped, dropped, regained,
                  changes)
    assert regained is not None, "no lock during the step"
    assert [value for _, value in changes] == [band + 1], f"band changes {changes} for one step up"

    dco.scale = 1.0
    back = loop.k
    await loop.run(600)
    await loop.run(2400, until=locked_for(LOCK_HOLD))
    dut._log.info("stepped back at cycle %d: band %d, fine %d, lock %d at cycle %d", back,
                  loop.bands[-1], loop.fines[-1], loop.locks[-1], loop.k)
    assert all(loop.locks[-LOCK_HOLD:]), "no lock after the step back"
    assert FINE_MARGIN <= loop.fines[-1] <= 1023 - FINE_MARGIN
    assert not any(loop.fails)


@cocotb.test()
async def slow_rate_drift_in_lock(dut):
    """B rises 20% over 2,000 cycles after lock and holds for 2,000 more: lock held, B follows."""
    corner = Corner("tt")
    dco = corner.dco()
    loop = await start_up(dut, dco, corner.converter)
    loop.probe("slow_count", lambda dut: int(dut.decode.slow_count.value))
    await loop.run(START_LIMIT, until=locked_for(256))
    assert all(loop.locks[-256:]), "no lock before the drift"

    before = loop.lock_point()
    slow_before = loop.probed["slow_count"][-1]
    base = loop.plant.slow_rate
    drift_start = loop.k

    def drift(loop, k):
        loop.plant.slow_rate = base * (1 + 0.2 * min(1.0, (k - drift_start) / 2000))

    loop.hooks.append(drift)
    await loop.run(4000)
    after = loop.lock_point()
    slow_after = loop.probed["slow_count"][-1]
    dut._log.info("lock point %.1f ps before the drift and %.1f ps after it; B %.3f to %.3f states "
                  "for a ring at %.3f to %.3f", before * 1e12, after * 1e12, slow_before / 16,
                  slow_after / 16, base * T_REF, loop.plant.slow_rate * T_REF)
    assert all(loop.locks[drift_start:]), f"lock dropped at cycle {loop.locks.index(0, drift_start)}"
    assert slow_after > slow_before, "the refresh did not follow B"


@cocotb.test()
async def fine_at_an_end_steps_the_band(dut):
    """The target lies 3.5% above band 21's centre and band 22 runs at 1.002 of it.

    Band 22's 64-cycle count reads 64 or 65 by the divider's phase, so the search ends on band 22
    or on band 21, whose lock code the fine gain (72 kHz a code) puts in its top eighth. From
    each of four phases the loop must lock in band 22, and at least one start must reach it by
    a band step up from a first lock in band 21.
    """
    corner = Corner("tt")
    step = 72e3
    failed = []
    stepped = 0
    for phase in BAND_STEP_PHASES:
        dco = Bands(22, 512 - 0.002 * 16 * F_REF / step, step, 1.035 * 1.002)
        loop = await start_up(dut, dco, corner.converter, start=(phase, 0.37, 21, 99))
        await loop.run(START_LIMIT, until=locked_for(LOCK_HOLD))
        changes = [(k, band) for k, band in enumerate(loop.bands) if k and band != loop.bands[k - 1]]
        held = [index for index, (k, band) in enumerate(changes[:-1])
                if band == 21 and changes[index + 1][0] - k >= 200]
        dut._log.info("phase %.3f: band changes %s, fine %d, lock %d", phase, changes, loop.fines[-1],
                      loop.locks[-1])
        if held:
            stepped += 1
            if changes[held[0] + 1][1] != 22:
                failed.append(f"phase {phase}: band 21 stepped to {changes[held[0] + 1][1]}")
        if loop.bands[-1] != 22 or not all(loop.locks[-LOCK_HOLD:]) or any(loop.fails):
            failed.append(f"phase {phase}: band {loop.bands[-1]}, lock {loop.locks[-1]}, "
                          f"cal_fail {loop.fails[-1]}")
    assert stepped, "no start locked first in band 21, so no band step was tested"
    assert not failed, "; ".join(failed)


@cocotb.test()
async def misreads_in_lock(dut):
    """A word 224 states low and later one 224 states high, in lock: fine moves no more than in a normal cycle."""
    corner = Corner("tt")
    loop = await start_up(dut, corner.dco(), corner.converter)
    await loop.run(START_LIMIT, until=locked_for(256))
    assert all(loop.locks[-256:]), "no lock before the misreads"

    normal = max(abs(b - a) for a, b in zip(loop.fines[-200:], loop.fines[-199:]))
    moves = []
    for offset in (-16, 16):
        loop.count_offset = offset
        start = loop.k
        await loop.run(60)
        fines = loop.fines[start:]
        moves.append(max(abs(b - a) for a, b in zip(fines, fines[1:])))
    dut._log.info("fine moves at most %d codes a cycle in lock, %d after the low misread and %d after "
                  "the high one", normal, *moves)
    assert max(moves) <= normal
    assert all(loop.locks[-120:])


def reset_gain_code(plant_gain):
    """The reset gain code that the coarse count picks for this g_p, as (mantissa, shift)."""
    code, _ = sequencer.coarse_pick(98304 * plant_gain)
    return code & 0xF, code >> 4


@cocotb.test()
async def largest_plant_gain_on_reset_gains(dut):
    """ff's plant gain, the largest of the corners, and twice it, held on the reset gain code from reset.

    The gain override keeps the code that the coarse count picks through settle and track. Once
    locked, the divider edge is delayed by 300 ps (inside the track range), and lock must hold
    while the error settles within 250 cycles with an undershoot of at most half the step.
    """
    corner = Corner("ff")
    converter = corner.converter
    failed = []
    for scale in (1.0, 2.0):
        dco = corner.dco(gain_scale=scale)
        plant_gain = dco.plant_gain(dco.best_band(), converter.fast_gain)
        code = reset_gain_code(plant_gain)
        loop = await start_up(dut, dco, converter)
        await loop.write(KP, (code[1] << 4) | code[0])
        await loop.write(CONTROL, 0b10010)
        await loop.run(START_LIMIT, until=locked_for(256))
        locked = first_lock(loop)
        before = loop.lock_point()
        stepped = loop.k
        loop.plant.remaining += STEP_DELAY * dco.frequency(loop.bands[-1], loop.fines[-1])
        await loop.run(STEP_CYCLES)
        errors = loop.errors()[stepped:]
        final = loop.lock_point(64)
        settle = settle_cycle(errors, final)
        undershoot = max(final - error for error in errors) / STEP_DELAY
        gain = loop.probed["gain"][-1]
        plant_gain = dco.plant_gain(loop.bands[-1], converter.fast_gain)
        dut._log.info("g_p %.4f on kp %s (kp g_p %.3f): lock at cycle %s, lock point %.1f ps; a 300 ps step "
                      "settles in %s cycles with %.0f%% undershoot", plant_gain, gain,
                      gain_value(gain) * plant_gain, locked, before * 1e12, settle, 100 * undershoot)
        if gain != code or any(loop.fails) or locked is None or not all(loop.locks[locked:]):
            failed.append(f"x {scale}: kp {gain} for the reset code {code}, cal_fail {loop.fails[-1]}, "
                          f"lock at {locked}")
        elif settle is None or settle > 250 or undershoot > 0.5:
            failed.append(f"x {scale}: step settles in {settle} cycles, undershoot {undershoot:.2f}")
        elif abs(before - TARGET_DELAY) > 0.5 * T_REF / converter.fast_gain:
            failed.append(f"x {scale}: lock point {before * 1e12:.1f} ps")
    assert not failed, "; ".join(failed)


@cocotb.test()
async def gain_check_catches_a_changed_plant(dut):
    """The plant gain doubles, and in a second run halves, once the first gain measurement ends.

    The check must miss, so the calibration measures again and its gain code suits the new plant.
    """
    corner = Corner("tt")
    failed = []
    for factor in (2.0, 0.5):
        dco = corner.dco()
        loop = await start_up(dut, dco, corner.converter)
        ends = []

        # a measurement ends when fine returns from 16 open cycles 32 codes above its centre
        def watch(loop, k):
            fines = loop.fines
            if k > 17 and fines[k] - fines[k - 1] == -32 and len(set(fines[k - 16:k])) == 1:
                ends.append(k)
                if len(ends) == 1:
                    dco.step *= factor

        loop.hooks.append(watch)
        await loop.run(START_LIMIT + 400, until=locked_for(LOCK_HOLD))
        band = loop.bands[-1]
        gain = gain_value(loop.probed["gain"][-1])
        target = expected_gain(dco, band, corner.converter)
        dut._log.info("plant gain x %.1f: measurements ended at cycles %s, kp %.4g against %.4g for "
                      "the new plant, cal_fail %d, lock %d", factor, ends, gain, target,
                      loop.fails[-1], loop.locks[-1])
        if len(ends) < 4:
            failed.append(f"x {factor}: {len(ends)} measurements, so the check did not miss")
        if abs(gain / target - 1) > 0.15 or any(loop.fails) or not loop.locks[-1]:
            failed.append(f"x {factor}: kp {gain:.4g} for {target:.4g}, cal_fail {loop.fails[-1]}, "
                          f"lock {loop.locks[-1]}")
    assert not failed, "; ".join(failed)


@cocotb.test()
async def half_and_double_fine_gain(dut):
    """0.5 and 2 times each corner's fine gain from 8 starting phases: cal_fail stays 0 and the loop locks.

    A start may take up to 80 us to lock, and those past 40 us are counted in the log.
    """
    failed = []
    late = 0
    for name in CORNER_NAMES:
        corner = Corner(name)
        for scale in (0.5, 2.0):
            results = []
            for index, start in enumerate(starting_phases(8, seed=len(name) + int(4 * scale))):
                dco = corner.dco(gain_scale=scale)
                loop = await start_up(dut, dco, corner.converter, start=start)
                await loop.run(SPREAD_LIMIT, until=locked_for(LOCK_HOLD))
                good = all(loop.locks[-LOCK_HOLD:]) and not any(loop.fails)
                results.append(f"{first_lock(loop)}" if good else "MISS")
                late += good and first_lock(loop) > SETTLE_LIMIT
                if not good:
                    failed.append(f"{name} x {scale} start {index}")
            dut._log.info("%s at %.1f times the fine gain (g_p %.4f): lock cycles %s", name, scale,
                          corner.plant_gain * scale, ", ".join(results))
    dut._log.info("%d starts locked after cycle %d (40 us)", late, SETTLE_LIMIT)
    assert not failed, f"{len(failed)} starts missed: {failed}"
