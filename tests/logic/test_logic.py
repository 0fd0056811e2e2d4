"""cocotb cases for mayro_logic."""

import math
import os
import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from measure.tdc_decode import Decoder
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
    SLOW: SLOW_COUNT,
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
    """Drive a word just after a rising edge and return once it is captured and decoded."""
    await RisingEdge(dut.clk_ref)
    await Timer(1, unit="ns")
    drive(dut, word)
    await FallingEdge(dut.clk_ref)
    await Timer(1, unit="ns")


def decoded(dut):
    decode = dut.decode
    phase = STATES * int(decode.count.value) + int(decode.state.value)
    return {
        "phase": phase if int(decode.phase_valid.value) else None,
        "increment": int(decode.increment.value) if int(decode.increment_valid.value) else None,
        "good": int(decode.good.value),
        "error": dut.error_next.value.to_signed(),
    }


def word_at(position, bank_a, bank_b):
    ring = Ring(start=position, bank_a=bank_a, bank_b=bank_b, lag_ps=0.0)
    return (*ring.word(0.0), 0)


def signed16(value):
    return value - 0x10000 if value & 0x8000 else value


@cocotb.test()
async def decode_matches_reference(dut):
    """Random ring phases in both banks against measure.tdc_decode."""
    await start(dut)
    rng = random.Random(11)
    reference = Decoder()
    position = rng.uniform(0, 1792)
    bank_a = rng.randrange(128)
    bank_b = rng.randrange(128)
    states = set()
    mismatches = 0

    for _ in range(400):
        position += rng.uniform(1, 900)
        word = word_at(position, bank_a, bank_b)
        await sample_edge(dut, word)
        expected_increment = reference.step(*word[:3])
        got = decoded(dut)
        states.add(math.floor(position - 1) % STATES)
        if got["phase"] != reference.phase or got["increment"] != expected_increment:
            mismatches += 1
            dut._log.error("position %.2f word %s: rtl %s, reference P %s D %s", position, word,
                           got, reference.phase, expected_increment)

    assert mismatches == 0
    assert len(states) == STATES
    assert reference.offset_valid and int(dut.decode.offset_learned.value) == 1


@cocotb.test()
async def lagging_count_reads_clean(dut):
    """Counter bit i lags the phase by 50 ps x (i + 1) and every increment is still right."""
    await start(dut)
    rng = random.Random(12)
    ring = Ring(start=rng.uniform(0, 1792), bank_a=rng.randrange(128), bank_b=rng.randrange(128))
    reference = Decoder()
    checked = 0
    wrong = 0
    naive_wrong = 0
    bad = 0
    previous = None

    for index in range(300):
        time = index * T_REF_PS
        word = (*ring.word(time), 0)
        await sample_edge(dut, word)
        truth = ring.true_phase(time)
        state = (phase_word_state(word[0]) - 1) % STATES
        if (STATES * word[1] + state) % 1792 != truth:
            naive_wrong += 1

        # the reference decode and the RTL must both read the true increment
        expected = reference.step(*word[:3])
        got = decoded(dut)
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

        # window after the reference edge, ending well before the next sample
        width = rng.uniform(0, T_REF_PS - 1000)
        ring.add_window(time, time + width)

    dut._log.info("bank A alone would misread %d of 300 samples", naive_wrong)
    assert naive_wrong > 0
    assert checked > 250
    assert bad == 0 and wrong == 0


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
    await write(dut, CONTROL, 0b01)
    rng = random.Random(13)
    ring = Ring(start=100.5, bank_a=rng.randrange(128), bank_b=rng.randrange(128))
    words = lock_like_words(ring, 60, rng)

    # corrupt a bank A read with bank A chosen and not an offset state
    corrupted = next(k for k in range(40, 60)
                     if 4 <= (phase_word_state(words[k][0]) - 1) % STATES <= 9)
    ph, count_a, count_b, sgn = words[corrupted]
    words[corrupted] = (ph, count_a ^ 0x20, count_b, sgn)
    words[20] = (0b0101010, *words[20][1:])

    history = []
    for word in words:
        await sample_edge(dut, word)
        history.append(decoded(dut))

    for index in (20, corrupted):
        held = history[index - 1]["error"]
        assert history[index - 1]["good"] == 1
        assert history[index]["good"] == 0 and history[index]["error"] == held
        assert history[index + 1]["good"] == 0 and history[index + 1]["error"] == held
        assert history[index + 2]["good"] == 1
    rejected = sum(1 for entry in history[10:] if not entry["good"])
    assert rejected == 4
    first_good = next(k for k, entry in enumerate(history) if entry["good"])
    counted = sum(1 for entry in history[first_good:] if not entry["good"])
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
    await write(dut, SLOW, SLOW_COUNT)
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
    """band, fine and n carry the preset codes from the first cycle after reset."""
    expected_band = int(os.environ.get("EXPECT_BAND", 16))
    expected_fine = int(os.environ.get("EXPECT_FINE", 512))
    expected_n = int(os.environ.get("EXPECT_N", 16))
    await start(dut)
    for _ in range(8):
        await RisingEdge(dut.clk_ref)
        await Timer(1, unit="ns")
        assert int(dut.band.value) == expected_band
        assert int(dut.fine.value) == expected_fine
        assert int(dut.n.value) == expected_n
        assert int(dut.cal_fast.value) == 0 and int(dut.cal_slow.value) == 0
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
    """A large error drives fine to 0 and then to 1023, where it stops, and it leaves at once."""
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
    # the window after reference edge 40 is sampled at edge 41 and moves fine at edge 42
    assert codes[41] == 0 and codes[42] > 0
    up = codes[40:160]
    assert all(b >= a for a, b in zip(up, up[1:])) and codes[159] == 1023
    assert codes[164] < 1023, "integrator wound up at the top"


@cocotb.test()
async def closed_loop_settles(dut):
    """A 1 ns step from the set-point settles within 20 ps in 100 reference cycles."""
    await start(dut)
    rng = random.Random(16)
    ring = Ring(start=rng.uniform(0, 1792), bank_a=rng.randrange(128), bank_b=rng.randrange(128))
    setpoint_ps = (FAST_GAIN // 4) / 16 * LSB_PS
    plant = Plant(ring, first_edge_ps=setpoint_ps + 1000)
    cycles = 260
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
    settled = errors[100:]
    mean = sum(settled) / len(settled)
    worst = max(abs(e) for e in settled)
    dut._log.info("after 100 cycles: mean %.1f ps, worst %.1f ps, fine %d", mean, worst,
                  fine_codes[-1])
    assert abs(errors[0] - 1000) < 1
    assert worst < 20.0
