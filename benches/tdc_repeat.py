"""TDC fast calibration repeated from different ring phases, with cal_fast timed as the sequencer times it."""
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

BENCHES = pathlib.Path(__file__).resolve().parent
ROOT = BENCHES.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(BENCHES))
import front_end  # noqa: E402
from measure.tdc_decode import BANK_A_FIRST, BANK_A_LAST, STATES, Decoder, ring_state  # noqa: E402
from benches.shared import SPICEINIT, BenchError  # noqa: E402

WORD = [f"ph{i}" for i in range(7)] + [f"cnta{i}" for i in range(7)] + [f"cntb{i}" for i in range(7)]

# Reference in ns: 1 ns ramps from 5 ns on, so the logic's falling edge starts at 15 ns. The divider
# lands 312.5 ps after the reference at the PFD, as in the tdc bench.
T_REF = 20.0
REF_START = 5.0
DIV_START = 5.2725
CAPTURE = 14.5

# The sequencer raises cal_fast on the falling edge after sample a and lowers it on the falling edge
# after sample a + 32, so the 33 reads a + 1 to a + 33 hold the whole fast stretch and both end
# points are read slow. cal_slow drops over each fast stretch, on the same edges, as the
# sequencer drops it; --at slow_held=1 holds it high throughout for comparison. The first
# stretch follows eight slow cycles, and 3, 4 and 5 slow cycles part the later ones, which
# changes the ring phase at which each starts.
FAST_CYCLES = 32
FIRST = 8
GAPS = [3, 4, 5]

# the sequencer's read checks: a slow D under 128 states, a fast one under 1024
SLOW_LIMIT, FAST_LIMIT = 128, 1024


def starts():
    first = [FIRST]
    for gap in GAPS:
        first.append(first[-1] + FAST_CYCLES + gap)
    return first


def corner():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not run by the sign-off simulator: " + ", ".join(missing) + " unset")
    return {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
            "dir": pathlib.Path(os.environ["SIGNOFF_DIR"]), "vdd": float(os.environ["SIGNOFF_VDD"]),
            "slow_held": float(os.environ.get("SIGNOFF_SLOW_HELD", "0")) != 0}


def pwl(points):
    items = [f"{time:.4f}n {level}" for time, level in points]
    return ["+ " + " ".join(items[i:i + 8]) for i in range(0, len(items), 8)]


def fast_control(first, low="0", high="{vdd}"):
    points = [(0.0, low)]
    for start in first:
        rise = REF_START + T_REF * start + T_REF / 2
        fall = rise + T_REF * FAST_CYCLES
        points += [(rise, low), (rise + 0.1, high), (fall, high), (fall + 0.1, low)]
    return points


def deck(run, samples):
    stop = REF_START + T_REF * (samples - 1) + T_REF / 2
    lines = ["* TDC fast calibration, repeated", f".include {run['header']}", f".include {run['netlist']}"]
    lines += front_end.includes()
    lines += [f".param vdd={run['vdd']}", "Vdd vdd 0 {vdd}", "Vss vss 0 0"]
    lines += [
        f"Vref ref_src 0 pulse(0 {{vdd}} {REF_START}n 1n 1n 9n {T_REF}n)",
        "Rref ref_src ref_in 50", "Cpad ref_in vss 2p",
        f"Vdiv div_src 0 pulse(0 {{vdd}} {DIV_START}n 0.1n 0.1n 4.9n {T_REF}n)",
        "Xdiv div_src vss vss vdd vdd div sky130_fd_sc_hd__buf_2",
    ]
    if run["slow_held"]:
        lines += ["Vslow slow_src 0 {vdd}"]
    else:
        lines += ["Vslow slow_src 0 pwl("] + pwl(fast_control(starts(), low="{vdd}", high="0"))
        lines[-1] += ")"
    lines += [
        "Xslow slow_src vss vss vdd vdd cal_slow sky130_fd_sc_hd__buf_2",
    ]
    lines += ["Vfast fast_src 0 pwl("] + pwl(fast_control(starts()))
    lines[-1] += ")"
    lines += ["Xfast fast_src vss vss vdd vdd cal_fast sky130_fd_sc_hd__buf_2"]
    lines += front_end.front_end()
    lines += [".option klu", ".control", "set num_threads=1",
              "save v(ref) v(xfront.win) " + " ".join(f"v({net})" for net in WORD),
              front_end.transient("10p", f"{stop:.4f}n")]

    # each word at the logic's capture, just before the falling reference edge
    for k in range(samples):
        at = REF_START + T_REF * k + CAPTURE - REF_START
        for net in WORD:
            lines.append(f"meas tran w{k}{net} find v({net}) at={at:.4f}n")
        lines.append(f"meas tran win{k} find v(xfront.win) at={at - T_REF / 2 - 0.5:.4f}n")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


VALUE = re.compile(r"^\s*(w\d+\w+|win\d+)\s*=\s*([-+0-9.eE]+)")


def simulate(run, samples):
    folder = run["dir"] / "repeat"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "repeat.sp").write_text(deck(run, samples))
    (folder / ".spiceinit").write_text(SPICEINIT)
    with open(folder / "repeat.log", "w") as output:
        process = subprocess.Popen(["ngspice", "-b", "repeat.sp"], cwd=folder, stdout=output,
                                   stderr=subprocess.STDOUT)
    _, status, usage = os.wait4(process.pid, 0)
    text = (folder / "repeat.log").read_text()
    if os.waitstatus_to_exitcode(status) != 0 or "simulation interrupted" in text.lower():
        raise BenchError(f"ngspice failed in {folder}: see repeat.log")
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values, usage.ru_utime + usage.ru_stime


def words(values, samples, vdd):
    result = []
    for k in range(samples):
        bits = []
        for net in WORD:
            key = f"w{k}{net}"
            if key not in values:
                raise BenchError(f"word bit {key} was not measured")
            bits.append(int(values[key] > vdd / 2))
        result.append(tuple(sum(bits[7 * part + i] << i for i in range(7)) for part in range(3)))
    return result


def decode(captured):
    """Increments, phases and states of every read, as the logic decodes them."""
    decoder = Decoder()
    increments, phases, states = [], [], []
    for word in captured:
        try:
            states.append(ring_state(word[0]))
            increments.append(decoder.step(*word))
        except ValueError:
            decoder.phase = None
            states.append(None)
            increments.append(None)
        phases.append(decoder.phase)
    return increments, phases, states


def bank(state):
    if state is None:
        return "-"
    return "a" if BANK_A_FIRST <= (state - 1) % STATES <= BANK_A_LAST else "b"


def analyse(captured, window):
    increments, phases, states = decode(captured)
    first = starts()

    # B from every increment with no fast time in it
    mixed = set()
    for start in first:
        mixed.update(range(start + 1, start + FAST_CYCLES + 2))
    slow_values = [increments[k] for k in range(1, len(captured)) if k not in mixed and increments[k] is not None]
    if len(slow_values) < 6:
        raise BenchError(f"{len(slow_values)} slow reads decoded")
    if any(value >= SLOW_LIMIT for value in slow_values):
        raise BenchError(f"a slow read of {max(slow_values)} states")
    count_b = float(np.mean(slow_values))

    figures = {"b_counts": count_b, "b_spread_states": float(np.ptp(slow_values))}
    gains, ends = [], []
    for number, start in enumerate(first, 1):
        span = increments[start + 1:start + FAST_CYCLES + 2]
        if any(value is None or value >= FAST_LIMIT for value in span):
            raise BenchError(f"calibration {number} has a read the logic would reject: {span}")
        gain = (sum(span) - (FAST_CYCLES + 1) * count_b) / FAST_CYCLES
        gains.append(gain)
        figures[f"g_full_{number}"] = gain
        for end, k in (("start", start), ("end", start + FAST_CYCLES + 1)):
            phases_word, count_a, count_b_word = captured[k]
            ends.append(f"calibration {number} {end}: sample {k}, state {states[k]}, bank {bank(states[k])}, "
                        f"count a {count_a}, count b {count_b_word}, P {phases[k]}")
    mean = float(np.mean(gains))
    figures["g_full_mean"] = mean
    figures["g_full_spread_pct"] = float(np.ptp(gains)) / mean * 100
    figures["start_states"] = len({states[start] for start in first})
    figures["fast_window_least_v"] = min(window[k] for start in first for k in range(start + 1, start + FAST_CYCLES + 1))
    return figures, ends


def main():
    try:
        run = corner()
        samples = starts()[-1] + FAST_CYCLES + 2
        values, cpu = simulate(run, samples)
        window = [values.get(f"win{k}") for k in range(samples)]
        if any(level is None for level in window):
            raise BenchError("the window was not measured at every cycle")
        figures, ends = analyse(words(values, samples, run["vdd"]), window)
    except BenchError as error:
        print(f"tdc_repeat: {error}", file=sys.stderr)
        sys.exit(1)
    for line in ends:
        print(line)
    figures["cpu_s"] = cpu
    figures["slow_held"] = int(run["slow_held"])
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
