"""cocotb cases for mayro_logic."""

import math
import os
import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from closed_loop import (CORNER_NAMES, SETPOINT as TARGET_DELAY, Bands, ClosedLoop, Converter, Corner,
                         settle_cycle, starting_phases)
from measure.tdc_decode import Decoder, Reader
from model import sequencer
from model.parameters import F_REF, T_REF
from model.simulate import dither
from tdc_model import FAST_GAIN, LSB_PS, SLOW_COUNT, STATES, T_REF_PS, Plant, Ring, phase_word

# register addresses
CONTROL = 0x0
DIVIDER = 0x1
BAND = 0x2
FINE_SET = 0x3
SLOW = 0x4
FAST = 0x5
KP = 0x6
KI = 0x7
SETPOINT = 0x8
STATUS = 0x9
FINE_NOW = 0xA
INCREMENT = 0xB
ERROR = 0xC

RESET_VALUES = {
    CONTROL: 0b11,
    DIVIDER: 16,
    BAND: 16,
    FINE_SET: 512,
    SLOW: 16 * SLOW_COUNT,
    FAST: FAST_GAIN,
    KP: (9 << 4) | 12,
    KI: (5 << 4) | 12,
    SETPOINT: FAST_GAIN // 4,
}


async def start(dut):
    cocotb.start_soon(Clock(dut.clk_ref, 20, unit="ns").start())
    dut.rst_n.value = 0
    dut.clk_div.value = 0
    for name in ("tdc_cnta", "tdc_cntb", "tdc_ph", "tdc_sgn", "psel", "penable", "pwrite",
                 "paddr", "pwdata"):
        getattr(dut, name).value = 0
    await restart(dut)


async def restart(dut):
    dut.rst_n.value = 0
    for _ in range(3):
        await RisingEdge(dut.clk_ref)
    await Timer(1, unit="ns")
    dut.rst_n.value = 1
    for _ in range(3):
        await RisingEdge(dut.clk_ref)


async def write(dut, address, value):
    await Timer(1, unit="ns")
    dut.psel.value = 1
    dut.pwrite.value = 1
    dut.paddr.value = address
    dut.pwdata.value = value & 0xFFFF
    await RisingEdge(dut.clk_ref)
    await Timer(1, unit="ns")
    dut.penable.value = 1
    await RisingEdge(dut.clk_ref)
    await Timer(1, unit="ns")
    dut.psel.value = 0
    dut.penable.value = 0
    dut.pwrite.value = 0


async def read(dut, address):
    await Timer(1, unit="ns")
    dut.psel.value = 1
    dut.pwrite.value = 0
    dut.paddr.value = address
    await RisingEdge(dut.clk_ref)
    await Timer(1, unit="ns")
    dut.penable.value = 1
    await RisingEdge(dut.clk_ref)
    value = int(dut.prdata.value)
    await Timer(1, unit="ns")
    dut.psel.value = 0
    dut.penable.value = 0
    return value


def drive(dut, word):
    ph, count_a, count_b, sgn = word
    dut.tdc_ph.value = ph
    dut.tdc_cnta.value = count_a
    dut.tdc_cntb.value = count_b
    dut.tdc_sgn.value = sgn


async def sample_edge(dut, word):
    """Drive a word just after a rising edge, and return what the logic made of the word before it.

    The word of edge k is captured on the falling edge after it and decoded by the
    falling edge a cycle later, so each call reads the previous word's results.
    """
    await RisingEdge(dut.clk_ref)
    await Timer(1, unit="ns")
    drive(dut, word)
    await FallingEdge(dut.clk_ref)
    await Timer(1, unit="ns")
    return decoded(dut)


async def read_words(dut, words):
    """Feed the words one a cycle and return the logic's view of each of them.

    Entry k holds the decode of word k, and the integrator and the error read-back
    as they stood before the filter took word k.
    """
    results = []
    for word in words:
        results.append(await sample_edge(dut, word))
    for _ in range(2):
        results.append(await sample_edge(dut, words[-1]))
    return results[1:-1]


def decoded(dut):
    decode = dut.decode
    phase = STATES * int(decode.count_previous.value) + int(decode.state_previous.value)
    valid = int(dut.increment_valid.value)
    return {
        "phase": phase if int(decode.phase_valid.value) else None,
        "increment": int(dut.increment.value) if valid else None,
        "valid": valid,
        "good": int(dut.good.value),
        "error": dut.error.value.to_signed(),
        "integrator": int(dut.filter.integrator.value),
        "residue": int(dut.filter.proportional.value) & 0x3FFF,
        "fine": int(dut.fine_filtered.value),
        "readback": signed16(int(dut.error_readback.value)),
    }


def word_at(position, bank_a, bank_b):
    ring = Ring(start=position, bank_a=bank_a, bank_b=bank_b, lag_ps=0.0)
    return (*ring.word(0.0), 0)


def signed16(value):
    return value - 0x10000 if value & 0x8000 else value


@cocotb.test()
async def decode_matches_reference(dut):
    """Random ring phases in both banks against measure.tdc_decode.

    The steps span the whole modulus, so some of them end below the last phase
    with the same count, a whole counter turn on.
    """
    await start(dut)
    rng = random.Random(11)
    reference = Decoder()
    position = rng.uniform(0, 1792)
    bank_a = rng.randrange(128)
    bank_b = rng.randrange(128)
    words = []
    states = set()
    for index in range(400):
        position += rng.uniform(1779, 1792) if index % 10 == 9 else rng.uniform(1, 1792)
        words.append(word_at(position, bank_a, bank_b))
        states.add(math.floor(position - 1) % STATES)

    mismatches = 0
    for word, got in zip(words, await read_words(dut, words)):
        expected_increment = reference.step(*word[:3])
        if got["phase"] != reference.phase or got["increment"] != expected_increment:
            mismatches += 1
            dut._log.error("word %s: rtl %s, reference P %s D %s", word, got, reference.phase,
                           expected_increment)

    assert mismatches == 0
    assert len(states) == STATES
    assert reference.offset_valid and int(dut.decode.offset_learned.value) == 1


@cocotb.test()
async def lagging_count_reads_clean(dut):
    """Counter bit i lags the phase by 50 ps x (i + 1) and every increment is still right."""
    await start(dut)
    rng = random.Random(12)
    ring = Ring(start=rng.uniform(0, 1792), bank_a=rng.randrange(128), bank_b=rng.randrange(128))
    words = []
    truths = []
    for index in range(300):
        time = index * T_REF_PS
        words.append((*ring.word(time), 0))
        truths.append(ring.true_phase(time))

        # window after the reference edge, ending well before the next sample
        width = rng.uniform(0, T_REF_PS - 1000)
        ring.add_window(time, time + width)

    reference = Decoder()
    checked = 0
    wrong = 0
    naive_wrong = 0
    bad = 0
    previous = None
    results = await read_words(dut, words)
    for index, (word, truth, got) in enumerate(zip(words, truths, results)):
        state = (phase_word_state(word[0]) - 1) % STATES
        if (STATES * word[1] + state) % 1792 != truth:
            naive_wrong += 1

        # the reference decode and the RTL must both read the true increment
        expected = reference.step(*word[:3])
        if expected is not None:
            checked += 1
            if not got["good"]:
                bad += 1
                dut._log.error("sample %d rejected: %s", index, got)
            elif got["increment"] != expected or expected != (truth - previous) % 1792:
                wrong += 1
                dut._log.error("sample %d: rtl %s, reference %d, truth %d", index, got,
                               expected, (truth - previous) % 1792)
        previous = truth

    dut._log.info("bank A alone would misread %d of 300 samples", naive_wrong)
    assert naive_wrong > 0
    assert checked > 250
    assert bad == 0 and wrong == 0


def ring_stream(rng, slow, gain, lag_ps, count):
    """Words of a ring with windows of 0 to 2 ns on either side of each edge and a few corrupt bits."""
    ring = Ring(start=rng.uniform(0, 1792), bank_a=rng.randrange(128), bank_b=rng.randrange(128),
                slow=slow, gain=gain, lag_ps=lag_ps)
    words = []
    lead = False
    for index in range(count):
        time = index * T_REF_PS
        ph, count_a, count_b = ring.word(time)
        if rng.random() < 0.03:
            ph ^= 1 << rng.randrange(7)
        if rng.random() < 0.03:
            if rng.random() < 0.5:
                count_a ^= 1 << rng.randrange(7)
            else:
                count_b ^= 1 << rng.randrange(7)
        words.append((ph, count_a, count_b, int(lead)))

        # a leading divider's window closes at the next sampling edge
        width = rng.uniform(0, 2000)
        lead = rng.random() < 0.3
        if lead:
            ring.add_window(time + T_REF_PS - width, time + T_REF_PS)
        else:
            ring.add_window(time, time + width)
    return words


@cocotb.test()
async def random_stream_matches_reference(dut):
    """Ring words at B = 58.3 and B = 20 against measure.tdc_decode, read for read.

    Counter bit i settles (i + 1) lag after its edge, with bit 6 within two slow states.
    """
    await start(dut)
    rng = random.Random(17)
    setpoint = FAST_GAIN // 4
    mismatches = 0
    for slow, gain, lag_ps in ((58.3, 230, 95.0), (20.0, 375, 280.0)):
        # a bubble word keeps the last stream's phase and offset out of this one
        drive(dut, (0b0101010, 0, 0, 0))
        await restart(dut)
        await write(dut, SLOW, round(16 * slow))
        await write(dut, FAST, gain)
        words = ring_stream(rng, slow, gain, lag_ps, 400)
        reader = Reader(round(16 * slow) / 16, gain)
        valid = 0
        rejected = 0
        for index, (word, got) in enumerate(zip(words, await read_words(dut, words))):
            read = reader.read(*word[:3])
            expected = {"increment": read.increment, "valid": int(read.valid), "good": int(read.good)}
            if read.good:
                lag = 16 * read.increment - round(16 * slow)
                expected["error"] = (-lag if word[3] else lag) - setpoint
            if any(got[key] != value for key, value in expected.items()):
                mismatches += 1
                dut._log.error("B %.1f read %d %s: rtl %s, reference %s", slow, index, word,
                               got, expected)
            valid += read.valid
            rejected += read.valid and not read.good
        dut._log.info("B %.1f: %d valid reads, %d of them rejected", slow, valid, rejected)
        assert valid > 350 and rejected > 10

    assert mismatches == 0


def phase_word_state(ph):
    return next(state for state in range(STATES) if phase_word(state) == ph)


def lock_like_words(ring, count, rng, start_index=0):
    words = []
    for index in range(start_index, start_index + count):
        time = index * T_REF_PS
        words.append((*ring.word(time), 0))
        ring.add_window(time, time + 300 + rng.uniform(0, 60))
    return words


@cocotb.test()
async def bad_reads_hold_error(dut):
    """A non-thermometer word and a corrupted count each hold the error for two increments."""
    await start(dut)
    rng = random.Random(13)
    ring = Ring(start=100.5, bank_a=rng.randrange(128), bank_b=rng.randrange(128))

    words = lock_like_words(ring, 60, rng)

    # A bank A read 56 states low, at a state that does not learn the offset. The read
    # after it is 56 states high and inside the range, so only the follower rule rejects it.
    corrupted = next(k for k in range(40, 56)
                     if 6 <= (phase_word_state(words[k][0]) - 1) % STATES <= 8)
    ph, count_a, count_b, sgn = words[corrupted]
    words[corrupted] = (ph, (count_a - 4) % 128, count_b, sgn)
    words[20] = (0b0101010, *words[20][1:])

    results = await read_words(dut, words)
    for index in (20, corrupted):
        before = results[index]
        assert results[index - 1]["good"] == 1
        assert results[index]["good"] == 0 and results[index + 1]["good"] == 0
        assert results[index + 2]["good"] == 1
        for after in results[index + 1:index + 3]:
            assert after["integrator"] == before["integrator"]
            assert after["readback"] == before["readback"]
        assert results[index + 3]["integrator"] != before["integrator"]
    rejected = sum(1 for entry in results[10:] if not entry["good"])
    assert rejected == 4
    first_good = next(k for k, entry in enumerate(results) if entry["good"])
    counted = sum(1 for entry in results[first_good:] if not entry["good"])
    assert int(dut.registers.bad_count.value) == counted


@cocotb.test()
async def register_block(dut):
    """Reset values, write and read back every register, read-only fields and the count clear."""
    await start(dut)
    for address, value in RESET_VALUES.items():
        got = await read(dut, address)
        assert got == value, f"register {address:#x} resets to {got:#x}, expected {value:#x}"

    await write(dut, CONTROL, 0b00)
    rng = random.Random(14)
    widths = {DIVIDER: 5, BAND: 5, FINE_SET: 10, SLOW: 11, FAST: 11, KP: 8, KI: 8, SETPOINT: 16}
    written = {}
    for address, width in widths.items():
        written[address] = rng.randrange(1 << width)
        await write(dut, address, written[address] | (0xFFFF << width) & 0xFFFF)
    for address, value in written.items():
        got = await read(dut, address)
        assert got == value, f"register {address:#x} reads {got:#x}, expected {value:#x}"
    assert int(dut.n.value) == written[DIVIDER]
    assert int(dut.band.value) == written[BAND]
    assert await read(dut, CONTROL) == 0b00

    # read-only registers ignore writes
    await write(dut, FINE_NOW, 0x155)
    assert await read(dut, FINE_NOW) == int(dut.fine.value) == 512
    for address in (0xD, 0xE, 0xF):
        await write(dut, address, 0xFFFF)
        assert await read(dut, address) == 0

    # bad reads counted while words fail, cleared by a write
    await write(dut, CONTROL, 0b11)
    await write(dut, SLOW, 16 * SLOW_COUNT)
    await write(dut, FAST, FAST_GAIN)
    ring = Ring(start=40.5, bank_a=3, bank_b=90)
    for word in lock_like_words(ring, 20, rng):
        await sample_edge(dut, word)
    for _ in range(300):
        await sample_edge(dut, (0b1010101, 0, 0, 0))
    status = await read(dut, STATUS)
    assert status >> 8 == 255, f"status {status:#06x}"
    assert status & 0b100, "offset not learned"

    # the last good increment and its error stay readable through the bad words
    last = (ring.true_phase(19 * T_REF_PS) - ring.true_phase(18 * T_REF_PS)) % 1792
    assert await read(dut, INCREMENT) == last
    error = 16 * (last - SLOW_COUNT) - signed16(written[SETPOINT])
    error = max(-32768, min(32767, error))
    assert await read(dut, ERROR) == error & 0xFFFF
    await write(dut, STATUS, 0)
    status = await read(dut, STATUS)
    assert status >> 8 <= 3, f"status {status:#06x} after clear"
    assert int(dut.lock.value) == 0 and int(dut.cal_fail.value) == 0


@cocotb.test()
async def preset_codes_after_reset(dut):
    """band, fine and n carry the preset codes in reset and from the first cycle after it."""
    expected_band = int(os.environ.get("EXPECT_BAND", 16))
    expected_fine = int(os.environ.get("EXPECT_FINE", 512))
    expected_n = int(os.environ.get("EXPECT_N", 16))

    def check_codes():
        assert int(dut.band.value) == expected_band
        assert int(dut.fine.value) == expected_fine
        assert int(dut.n.value) == expected_n
        assert int(dut.cal_fast.value) == 0 and int(dut.cal_slow.value) == 0

    dut.rst_n.value = 0
    await Timer(1, unit="ns")
    check_codes()
    await start(dut)
    for _ in range(8):
        await RisingEdge(dut.clk_ref)
        await Timer(1, unit="ns")
        check_codes()
    assert await read(dut, FINE_SET) == expected_fine

    # a new preset reaches the outputs through a load
    await write(dut, CONTROL, 0b01)
    await write(dut, FINE_SET, 77)
    await write(dut, BAND, 3)
    await write(dut, DIVIDER, 12)
    await write(dut, CONTROL, 0b101)
    await RisingEdge(dut.clk_ref)
    await Timer(1, unit="ns")
    assert (int(dut.band.value), int(dut.fine.value), int(dut.n.value)) == (3, 77, 12)


@cocotb.test()
async def fine_clamps(dut):
    """A large error drives fine to 0 and then to 1023, where it stops, and it leaves at once.

    The window that edge k samples moves fine on edge k + 3.
    """
    await start(dut)
    await write(dut, CONTROL, 0b01)
    await write(dut, FINE_SET, 40)
    await write(dut, CONTROL, 0b111)
    rng = random.Random(15)
    ring = Ring(start=60.5, bank_a=rng.randrange(128), bank_b=rng.randrange(128), lag_ps=0.0)
    codes = []

    def window(index, early):
        time = index * T_REF_PS
        if early:
            ring.add_window(time + T_REF_PS - 4000, time + T_REF_PS)
        else:
            ring.add_window(time, time + 4000)

    plan = [True] * 40 + [False] * 120 + [True] * 10
    for index, early in enumerate(plan):
        time = index * T_REF_PS
        ph, count_a, count_b = ring.word(time)
        sign = 1 if index > 0 and plan[index - 1] else 0
        await sample_edge(dut, (ph, count_a, count_b, sign))
        codes.append(int(dut.fine.value))
        window(index, early)

    dut._log.info("fine %s", codes)
    assert min(codes) == 0 and max(codes) == 1023
    down = codes[:40]
    assert all(b <= a for a, b in zip(down, down[1:])) and codes[39] == 0
    # the window after reference edge 40 is sampled at edge 41 and moves fine at edge 44
    assert codes[43] == 0 and codes[44] > 0
    up = codes[40:160]
    assert all(b >= a for a, b in zip(up, up[1:])) and codes[159] == 1023
    assert codes[164] < 1023, "integrator wound up at the top"


def filter_step(integrator, error, gain):
    """One PI term on the integrator in 2^-14 codes, clamped to the fine range."""
    total = integrator + (gain & 0xF) * error * 2 ** (gain >> 4)
    return min(max(total, 0), 2 ** 24 - 1)


@cocotb.test()
async def filter_matches_model(dut):
    """fine and the integrator against an exact model of the filter, fed with the RTL's own errors.

    The gain settings take in shifts 0 and 15, a zero mantissa and both clamps.
    """
    await start(dut)
    rng = random.Random(18)
    ring = Ring(start=rng.uniform(0, 1792), bank_a=rng.randrange(128), bank_b=rng.randrange(128),
                lag_ps=0.0)
    settings = [(0x9C, 0x5C, 93), (0x0F, 0x0F, 93), (0xFF, 0xF1, 93), (0x30, 0x00, -20000),
                (0x01, 0xF0, 30000)]
    settings += [(rng.randrange(256), rng.randrange(256), rng.randrange(-32768, 32768))
                 for _ in range(5)]
    index = 0
    updates = 0
    mismatches = 0
    for kp, ki, setpoint in settings:
        await write(dut, KP, kp)
        await write(dut, KI, ki)
        await write(dut, SETPOINT, setpoint)

        words = []
        lead = False
        for _ in range(60):
            time = index * T_REF_PS
            words.append((*ring.word(time), int(lead)))
            width = rng.uniform(0, 15000)
            lead = rng.random() < 0.5
            if lead:
                ring.add_window(time + T_REF_PS - width, time + T_REF_PS)
            else:
                ring.add_window(time, time + width)
            index += 1

        results = await read_words(dut, words)
        integrator = results[0]["integrator"]
        fine = results[0]["fine"]
        residue = results[0]["residue"]
        for entry, after in zip(results, results[1:]):
            if entry["good"]:
                fine, residue = dither(integrator, residue, entry["error"], kp & 0xF, kp >> 4)
                integrator = filter_step(integrator, entry["error"], ki)
                updates += 1
            if (after["integrator"], after["fine"]) != (integrator, fine):
                mismatches += 1
                dut._log.error("kp %#04x ki %#04x error %d: rtl I %d fine %d, model I %d fine %d",
                               kp, ki, entry["error"], after["integrator"], after["fine"],
                               integrator, fine)
                integrator, fine, residue = after["integrator"], after["fine"], after["residue"]

    assert mismatches == 0
    assert updates > 400


@cocotb.test()
async def closed_loop_settles(dut):
    """A 1 ns step from the set-point settles within 20 ps by cycle 200 with the reset gains.

    The reset gains leave little phase margin with the three-cycle loop delay, so the
    step rings for about 120 cycles before the error stays small. Settled means the lock
    rule's 16-cycle mean, as in the model and loop benches; a single cycle still carries the
    TDC's quantisation through kp and the fine code's dither, so it is held to one LSB.
    """
    await start(dut)
    rng = random.Random(16)
    ring = Ring(start=rng.uniform(0, 1792), bank_a=rng.randrange(128), bank_b=rng.randrange(128))
    setpoint_ps = (FAST_GAIN // 4) / 16 * LSB_PS
    plant = Plant(ring, first_edge_ps=setpoint_ps + 1000)
    cycles = 400
    fine_codes = []

    for index in range(cycles):
        await RisingEdge(dut.clk_ref)
        await Timer(1, unit="ns")
        drive(dut, plant.sample(index))
        fine = int(dut.fine.value)
        fine_codes.append(fine)
        plant.advance(fine)

    errors = [plant.phase_error_ps(k) - setpoint_ps for k in range(cycles - 1)]
    dut._log.info("phase error ps %s", [round(e) for e in errors[::5]])
    dut._log.info("fine %s", fine_codes[::5])
    settled = errors[200:]
    mean = sum(settled) / len(settled)
    worst = max(abs(e) for e in settled)
    means = [sum(errors[k:k + 16]) / 16 for k in range(200, len(errors) - 15)]
    worst_mean = max(abs(value) for value in means)
    dut._log.info("after 200 cycles: mean %.1f ps, worst %.1f ps, worst 16-cycle mean %.1f ps, fine %d",
                  mean, worst, worst_mean, fine_codes[-1])
    assert abs(errors[0] - 1000) < 1
    assert worst_mean < 20.0
    assert worst < LSB_PS


# Closed-loop cases around the model's plant, from reset

LOCK_HOLD = 64
START_LIMIT = 2600
SETTLE_LIMIT = 2000
FINE_MARGIN = 128


def gain_in_use(dut):
    """The proportional gain code at the filter, as (mantissa, shift)."""
    return int(dut.filter.kp_mantissa.value), int(dut.filter.kp_shift.value)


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


def first_lock(loop):
    return next((k for k, value in enumerate(loop.locks) if value), None)


def expected_gain(dco, band, converter):
    kp, _ = sequencer.calibrated_gains(round(65536 * dco.plant_gain(band, converter.fast_gain)))
    return kp.value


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
    if settle is None or settle > SETTLE_LIMIT:
        problems.append(f"16-cycle mean settles at cycle {settle}")
    if abs(final - TARGET_DELAY) > 0.5 * T_REF / converter.fast_gain:
        problems.append(f"lock point {final * 1e12:.1f} ps")
    summary = (f"lock at cycle {locked}, band {band}, fine {fine}, kp {gain:.4g} (model {target:.4g}), "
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
    """G_full below its accepted range, then a plant gain below its own: cal_fail set, gain code held."""
    corner = Corner("tt")
    narrow = Converter(corner.converter.slow_count, 100.0)
    weak = corner.dco(gain_scale=0.17)
    failed = []
    for label, dco, converter in (("G_full 100", corner.dco(), narrow),
                                  (f"g_p {weak.plant_gain(weak.lock_band, corner.converter.fast_gain):.4f}", weak,
                                   corner.converter)):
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
    """In lock, every band steps down until fine would need code 1103, so lock drops; stepped back, it locks again."""
    corner = Corner("tt")
    dco = corner.dco()
    loop = await start_up(dut, dco, corner.converter)
    await loop.run(START_LIMIT, until=locked_for(LOCK_HOLD))
    assert all(loop.locks[-LOCK_HOLD:]), "no lock before the step"

    band = loop.bands[-1]
    dco.scale = dco.divide * F_REF / dco.frequency(band, 1023 + 80)
    stepped = loop.k
    await loop.run(400, until=lambda loop: not loop.locks[-1])
    dropped = loop.k - stepped
    dut._log.info("step of %.2f%% at cycle %d: lock dropped after %d cycles", 100 * (dco.scale - 1),
                  stepped, dropped)
    assert not loop.locks[-1], "lock held with fine past its end"
    await loop.run(1500)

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

    The fine gain (72 kHz a code) puts band 21's lock code in its top eighth, so a search that
    ends on band 21 must step up to band 22.
    """
    corner = Corner("tt")
    step = 72e3
    dco = Bands(22, 512 - 0.002 * 16 * F_REF / step, step, 1.035 * 1.002)
    loop = await start_up(dut, dco, corner.converter, start=(0.725, 0.37, 21, 99))
    await loop.run(START_LIMIT, until=locked_for(LOCK_HOLD))
    changes = [(k, band) for k, band in enumerate(loop.bands) if k and band != loop.bands[k - 1]]
    dut._log.info("band 21 lock code %.0f, band 22 %.0f; band changes %s; fine %d, lock %d",
                  dco.fine_for(21), dco.fine_for(22), changes[-6:], loop.fines[-1], loop.locks[-1])
    assert len(changes) >= 2 and changes[-2][1] == 21 and changes[-1][1] == 22, "no step from band 21 to 22"
    assert changes[-1][0] - changes[-2][0] >= 200, "band 21 held too briefly for a first lock"
    assert all(loop.locks[-LOCK_HOLD:]) and not any(loop.fails)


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


@cocotb.test()
async def largest_plant_gain_on_reset_gains(dut):
    """ff's plant gain, the largest of the corners, with the reset gain codes from a preset 1 ns off lock."""
    corner = Corner("ff")
    figures = corner.figures
    converter = corner.converter
    loop = ClosedLoop(dut, corner.dco(), converter, divider_phase=1 - 1e-9 * F_REF, ring_start=0.61,
                      bank_a=44, bank_b=3)
    loop.probe("gain", gain_in_use)
    await loop.reset()
    for address, value in ((SLOW, converter.slow_code), (FAST, converter.fast_code),
                           (SETPOINT, converter.setpoint_code), (BAND, figures.band),
                           (FINE_SET, figures.fine), (CONTROL, 0b111)):
        await loop.write(address, value)
    await loop.run(800)
    errors = loop.errors()
    final = loop.lock_point()
    settle = settle_cycle(errors, final)
    gain = loop.probed["gain"][-1]
    dut._log.info("g_p %.4f, kp %s (kp g_p %.3f): settled at cycle %s, lock point %.1f ps, lock %d",
                  corner.plant_gain, gain, gain_value(gain) * corner.plant_gain, settle, final * 1e12,
                  loop.locks[-1])
    assert settle is not None and settle < 600
    assert abs(final - TARGET_DELAY) < 0.5 * T_REF / converter.fast_gain
    assert all(loop.locks[-128:]), "no lock"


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
    """0.5 and 2 times each corner's fine gain from 8 starting phases: cal_fail stays 0 and the loop locks."""
    failed = []
    for name in CORNER_NAMES:
        corner = Corner(name)
        for scale in (0.5, 2.0):
            results = []
            for index, start in enumerate(starting_phases(8, seed=len(name) + int(4 * scale))):
                dco = corner.dco(gain_scale=scale)
                loop = await start_up(dut, dco, corner.converter, start=start)
                await loop.run(START_LIMIT, until=locked_for(LOCK_HOLD))
                good = all(loop.locks[-LOCK_HOLD:]) and not any(loop.fails)
                results.append(f"{first_lock(loop)}" if good else "MISS")
                if not good:
                    failed.append(f"{name} x {scale} start {index}")
            dut._log.info("%s at %.1f times the fine gain (g_p %.4f): lock cycles %s", name, scale,
                          corner.plant_gain * scale, ", ".join(results))
    assert not failed, f"{len(failed)} starts missed: {failed}"
