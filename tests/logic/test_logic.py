"""cocotb cases for mayro_logic."""

import math
import os
import random

from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

from measure.tdc_decode import Decoder, Reader
from model import parameters, sequencer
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

    await write(dut, CONTROL, 0b01)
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
    assert await read(dut, CONTROL) == 0b01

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


CASES = Path(__file__).resolve().parent.parent / "cases"


class Bands:
    """A DCO with bands 4% apart and a straight fine line through a corner's lock point."""

    divide = 16
    ratio = 1.04

    def __init__(self, corner):
        self.band = corner.band
        self.fine = corner.fine
        self.step = corner.fine_gain
        self.centre = corner.oscillator.frequency(corner.band, corner.fine)

    def frequency(self, band, fine):
        return self.ratio ** (band - self.band) * (self.centre + self.step * (fine - self.fine))


async def divider_pulses(dut, times_ps):
    for time_ps in times_ps:
        await Timer(time_ps - get_sim_time("ps"), unit="ps")
        dut.clk_div.value = 1
        await Timer(2, unit="ns")
        dut.clk_div.value = 0


@cocotb.test()
async def start_up_follows_model(dut):
    """From reset to track at each corner, the sequencer beside model.sequencer.Logic, cycle by cycle.

    The model's plant gives the ring phase and the divider edges, which reach the RTL as TDC
    words and clk_div pulses. After every falling edge the state, band, fine and gain code must
    agree, and so must lock, cal_fail and the calibration outputs.
    """
    cocotb.start_soon(Clock(dut.clk_ref, 20, unit="ns").start())
    cycles = 2500
    names = ("state", "band", "fine", "gain", "lock", "cal_fail", "cal_fast", "cal_slow", "filt_fast")
    for name, divider_phase, ring_start in (("ss", 0.35, 0.8), ("tt", 0.6, 0.1), ("ff", 0.1, 0.37)):
        corner = parameters.load(CASES / f"dco_cut2_{name}.toml")
        startup = sequencer.Startup(Bands(corner), corner.converter, divider_phase, ring_start)
        logic = startup.logic

        dut.rst_n.value = 0
        dut.clk_div.value = 0
        for signal in ("tdc_cnta", "tdc_cntb", "tdc_ph", "tdc_sgn", "psel", "penable", "pwrite", "paddr",
                       "pwdata"):
            getattr(dut, signal).value = 0
        for _ in range(3):
            await RisingEdge(dut.clk_ref)
        await Timer(1, unit="ns")
        dut.rst_n.value = 1
        while True:
            await RisingEdge(dut.clk_ref)
            await Timer(1, unit="ps")
            if int(dut.reset_n.value):
                break
        origin_ps = get_sim_time("ps") - 1

        # The words and divider edges of cycle k + 1 are set up just after falling edge k.
        async def next_cycle():
            edges = len(startup.plant.divider_edges)
            startup.step()
            phase, sign = logic.word
            ring = Ring(start=phase + 1.5, bank_a=0, bank_b=77, lag_ps=0.0)
            drive(dut, (*ring.word(0.0), int(sign)))
            times = [origin_ps + round(t * 1e12) for t in startup.plant.divider_edges[edges:]]
            cocotb.start_soon(divider_pulses(dut, times))

        mismatches = 0
        await next_cycle()
        for k in range(cycles):
            await FallingEdge(dut.clk_ref)
            await Timer(1, unit="ns")
            rtl = {
                "state": int(dut.sequencer.state.value), "band": int(dut.sequencer.band.value),
                "fine": int(dut.fine_filtered.value), "gain": int(dut.sequencer.gain.value),
                "lock": int(dut.lock.value), "cal_fail": int(dut.cal_fail.value),
                "cal_fast": int(dut.cal_fast.value), "cal_slow": int(dut.cal_slow.value),
                "filt_fast": int(dut.filt_fast.value),
            }
            model = {key: int(getattr(logic, key)) for key in names}
            if rtl != model:
                mismatches += 1
                if mismatches <= 5:
                    dut._log.error("%s cycle %d: rtl %s, model %s", name, k, rtl, model)
            if k < cycles - 1:
                await next_cycle()

        trace = startup.trace
        entered = {sequencer.STATE_NAMES[state]: trace.entered(state) for state in sequencer.STATE_NAMES}
        dut._log.info("%s: steps entered at %s, lock at cycle %s, band %d, gain code %#04x, cal_fail %d",
                      name, entered, logic.lock_cycle, logic.band, logic.gain_good, logic.cal_fail)
        assert mismatches == 0, f"{name}: {mismatches} cycles differ"
        assert logic.lock_cycle is not None and not logic.cal_fail
