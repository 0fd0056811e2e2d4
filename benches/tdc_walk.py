"""TDC walk: reads at every ring state in slow and in fast mode, and inside a carry through bits 0 to 6.

A first run finds where the ring and the counter banks are. A second run, identical up to the
long fast window, then places its reads: slow reads at the centre of each state and 2.5 states
after a bank's carry from 63 to 64 (or 127 to 0), and divider-lead reads 5.5 fast states after
such a carry and at each state centre. Slow reads hold the window shut through cal_slow, so they
leave the ring where the first run found it.
"""
import os
import pathlib
import subprocess
import sys

import numpy as np

BENCHES = pathlib.Path(__file__).resolve().parent
ROOT = BENCHES.parent
sys.path.insert(0, str(BENCHES))
sys.path.insert(0, str(ROOT))
import front_end  # noqa: E402
import tdc_post as post  # noqa: E402
from tdc_post import STATES, BenchError  # noqa: E402
from measure.tdc_decode import BANK_A_FIRST, BANK_A_LAST, COUNT_MODULUS  # noqa: E402
from measure.waveform import edges  # noqa: E402
from benches.shared import SPICEINIT  # noqa: E402

COLUMNS = (["ref", "div"] + [f"ph{i}" for i in range(7)] + [f"cnta{i}" for i in range(7)]
           + [f"cntb{i}" for i in range(7)] + [f"b{i}" for i in range(7)] + ["qa6", "qb6"])
VECTORS = (["v(ref)", "v(div)"] + [f"v(ph{i})" for i in range(7)] + [f"v(cnta{i})" for i in range(7)]
           + [f"v(cntb{i})" for i in range(7)] + [f"v(xfront.xcore.b{i})" for i in range(7)]
           + ["v(xfront.xcount.qa6)", "v(xfront.xcount.qb6)"])

# Schedule in ns, as the start of each source ramp. The lead-in reads learn the bank offset as in
# the tdc bench; slow reads go between SLOW_FIRST and SLOW_LAST.
LEAD_IN = [44.5, 49.5, 55.0, 60.0, 70.0]
SLOW_FIRST, SLOW_LAST = 50.0, 140.0
CLEAR, RELEASE, OPEN, CLOSE = 143.0, 146.0, 149.0, 163.0
CYCLE, WINDOW, PROBES = 4.0, 1.0, 4
SHORTEST, LONGEST = 0.45, 1.9
GAP = 3.5

# Fast reads step on by 0.8 of a state, so that an error of a few tenths of a state in the ring
# model can repeat a state but never skip one, and 19 of them cover 15 states.
STEP, FAST_READS = 0.8, 19

# Counts at power-up, bit 0 set. From the p0 edges before each span at tt, ss and ff, bank B
# then carries among the slow reads and bank A in the long fast window.
PRESET = {"a": 47, "b": 59}

# carry reads, in states after the bank's edge
SLOW_CARRY, FAST_CARRY = 2.5, 5.5


def corner():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not run by the sign-off simulator: " + ", ".join(missing) + " unset")
    return {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
            "dir": pathlib.Path(os.environ["SIGNOFF_DIR"]), "vdd": float(os.environ["SIGNOFF_VDD"])}


def pwl(points):
    items = [f"{time:.4f}n {level}" for time, level in points]
    return ["+ " + " ".join(items[i:i + 8]) for i in range(0, len(items), 8)]


def reference(reads, stop):
    """Pulses with 1 ns edges; each stays high up to 9 ns and low at least 1 ns."""
    points = [(0.0, "0")]
    for k, start in enumerate(reads):
        following = reads[k + 1] if k + 1 < len(reads) else stop
        high = min(9.0, following - start - 3.0)
        points += [(start, "0"), (start + 1, "{vdd}"), (start + 1 + high, "{vdd}"), (start + 2 + high, "0")]
    return points


def divider(starts):
    points = [(0.0, "0")]
    for start in starts:
        points += [(start, "0"), (start + 0.1, "{vdd}"), (start + 1.1, "{vdd}"), (start + 1.2, "0")]
    return points


def presets(vdd):
    """Initial conditions that load both counter banks with PRESET.

    Stage i holds its bit on s1 and the complement on qn. Its master holds the bit while its
    clock (the complement of bit i - 1) is low, and the complement while it is high.
    """
    lines = [".ic v(xfront.qa0)=0 v(xfront.qb0)=0"]
    for bank, value in PRESET.items():
        for i in range(1, 7):
            bit, below = (value >> i) & 1, (value >> (i - 1)) & 1
            master = bit if below else 1 - bit
            stage = f"xfront.xcount.x{bank}{i}"
            nodes = {f"{stage}.s1": bit, f"xfront.xcount.q{bank}{i}": 1 - bit, f"{stage}.m1": master,
                     f"{stage}.m2": 1 - master, f"{stage}.ckb": below}
            lines.append(".ic " + " ".join(f"v({node})={level * vdd:g}" for node, level in nodes.items()))
    return lines


def deck(run, name, plan):
    reads = sorted(plan["slow"] + plan["fast"])
    stop = reads[-1] + 5.0
    lines = [f"* TDC walk, {name}", f".include {run['header']}", f".include {run['netlist']}"]
    lines += front_end.includes()
    lines += [f".param vdd={run['vdd']}", "Vdd vdd 0 {vdd}", "Vss vss 0 0"]
    lines += ["Vref ref_src 0 pwl("] + pwl(reference(reads, stop))
    lines[-1] += ")"
    lines += ["Rref ref_src ref_in 50", "Cpad ref_in vss 2p"]
    lines += ["Vdiv div_src 0 pwl("] + pwl(divider(plan["div"]))
    lines[-1] += ")"
    lines += [
        "Xdiv div_src vss vss vdd vdd div sky130_fd_sc_hd__buf_2",
        f"Vslow slow_src 0 pwl(0 {{vdd}} {RELEASE:.4f}n {{vdd}} {RELEASE + 0.1:.4f}n 0)",
        "Xslow slow_src vss vss vdd vdd cal_slow sky130_fd_sc_hd__buf_2",
        "Xfast vss vss vss vdd vdd cal_fast sky130_fd_sc_hd__buf_2",
    ]
    lines += front_end.front_end()
    lines += presets(run["vdd"])
    lines += [".option klu", ".control", "set num_threads=1", "save " + " ".join(VECTORS),
              front_end.transient("10p", f"{stop:.4f}n", "uic"), "wrdata walk.txt " + " ".join(VECTORS),
              ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(run, name, plan):
    folder = run["dir"] / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "walk.sp").write_text(deck(run, name, plan))
    (folder / ".spiceinit").write_text(SPICEINIT)
    with open(folder / "walk.log", "w") as output:
        process = subprocess.Popen(["ngspice", "-b", "walk.sp"], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    _, status, usage = os.wait4(process.pid, 0)
    if os.waitstatus_to_exitcode(status) != 0:
        raise BenchError(f"ngspice failed in {folder}: see walk.log")
    run["cpu_s"] = run.get("cpu_s", 0.0) + usage.ru_utime + usage.ru_stime
    time, waves = post.load(folder / "walk.txt", COLUMNS)
    return Run(time, waves, run["vdd"] / 2, plan)


class Run:
    """One simulation: its reads decoded, and the ring's phase P at any instant."""

    def __init__(self, time, waves, half, plan):
        self.time, self.waves, self.half, self.plan = time, waves, half, plan
        self.reads = post.Reads(time, waves, half)
        ramps = np.array(sorted(plan["slow"] + plan["fast"])) * 1e-9
        if len(self.reads.samples) != len(ramps):
            raise BenchError(f"{len(self.reads.samples)} sample edges of {len(ramps)}: the run is truncated")
        self.ramps = ramps
        self.rising, self.falling = post.ring_edges(time, waves, half, self.reads.samples[0] - 20e-9, time[-1])
        phase = post.ring_phase(self.rising, self.falling, self.reads.samples)
        self.reads.decode(phase)

        # P of the ring at any instant, tied to the decoded P of the last good lead-in read
        good = [k for k in range(len(LEAD_IN)) if k >= self.reads.learned_at and k not in self.reads.bad]
        if not good:
            raise BenchError("no good read in the lead-in")
        k = good[-1]
        whole = round((self.reads.phases[k] - np.floor(phase[k]) + 1) / STATES)
        self.anchor = STATES * whole - 1
        self.offset = self.reads.offsets[k]

    def phase(self, instants):
        return post.ring_phase(self.rising, self.falling, np.atleast_1d(instants)) + self.anchor

    def time_at(self, target):
        """The instant at which P reaches target, between the ring's transitions."""
        times = np.sort(np.concatenate(list(self.rising) + list(self.falling)))
        times = times[times >= self.rising[0][0]]
        # transition n starts state n + 1
        return float(np.interp(target - self.anchor - 1, np.arange(len(times)), times))

    def carries(self, start, stop):
        """Carries from 63 to 64 or 127 to 0 between two instants, as (P of the edge, bank)."""
        first, last = self.phase([start, stop])
        found = []
        for count in range(int(np.floor(first / STATES)), int(np.ceil(last / STATES)) + 1):
            if count % 64 == 0 and first < STATES * count < last:
                found.append((STATES * count, "a"))
            if (count + self.offset) % 64 == 0 and first < STATES * count + 7 < last:
                found.append((STATES * count + 7, "b"))
        return sorted(found)

    def delay(self):
        """From a reference ramp's start to the sample edge."""
        return float(np.median(self.reads.samples - self.ramps))


def first_plan():
    probes = [CLOSE + CYCLE * (n + 1) for n in range(PROBES)]
    return {"slow": list(LEAD_IN), "fast": [CLOSE] + probes,
            "div": [CLEAR, OPEN] + [probe - WINDOW for probe in probes]}


class Model:
    """The ring's phase through divider-lead cycles, from the first run.

    Slow states differ in width, so slow running follows the first run's own phase over time
    rather than a mean rate. The ring goes fast LAG after the divider edge and stays fast LAG +
    extra after the reference edge, where extra is fitted to the first run's probe cycles.
    """

    LAG = 0.15e-9

    def __init__(self, first):
        ns = 1e-9
        rising = first.rising[0]
        self.fast = np.median(np.diff(rising[(rising > (OPEN + 1) * ns) & (rising < (CLOSE - 0.5) * ns)])) / STATES
        span = rising[(rising > (CLEAR - 40) * ns) & (rising < CLEAR * ns)]
        self.times = np.linspace(span[0], span[-1], 4001)
        self.phases = first.phase(self.times)
        self.period = (span[-1] - span[0]) / (len(span) - 1)
        self.delay = first.delay()
        self.div_delay = float(np.median(edges(first.time, first.waves["div"], first.half, "rising")
                                         - np.array(first.plan["div"]) * ns))

        # extra fast time after each reference edge, from the probes
        reads = [(CLOSE + CYCLE * n) * ns + self.delay for n in range(PROBES + 1)]
        phases = first.phase(reads)
        windows = [(CLOSE + CYCLE * (n + 1) - WINDOW) * ns + self.div_delay for n in range(PROBES)]
        errors = lambda extra: [self.cycle(phases[n], reads[n], windows[n], reads[n + 1], extra) - phases[n + 1]
                                for n in range(PROBES)]
        low, high = -0.3e-9, 0.8e-9
        for _ in range(40):
            middle = (low + high) / 2
            low, high = (middle, high) if np.mean(errors(middle)) < 0 else (low, middle)
        self.extra = (low + high) / 2
        self.residual = max(abs(error) for error in errors(self.extra))

    def slow(self, phase, duration):
        """Phase after running slow for duration from phase."""
        turns = np.floor((phase - self.phases[0]) / STATES)
        start = phase - STATES * turns
        at = np.interp(start, self.phases, self.times) + duration
        whole = np.floor((at - self.times[0]) / self.period)
        shift = STATES * whole + STATES * turns
        return float(np.interp(at - whole * self.period, self.times, self.phases)) + shift

    def cycle(self, phase, read, opening, next_read, extra):
        """Phase at next_read, from phase at read, with the window opening at opening."""
        closed = read + self.LAG + extra
        phase += (closed - read) / self.fast
        phase = self.slow(phase, opening + self.LAG - closed)
        return phase + (next_read - opening - self.LAG) / self.fast


def second_plan(first):
    ns = 1e-9
    delay = first.delay()

    # the carry in the long window, read 5.5 fast states after its edge
    fast_carries = first.carries((OPEN + 2) * ns, (CLOSE - 1) * ns)
    if not fast_carries:
        raise BenchError("no carry through bits 0 to 6 in the long fast window; move PRESET")
    fast_carry = fast_carries[0][0] + FAST_CARRY
    close = first.time_at(fast_carry) / ns - delay / ns
    if close > CLOSE - 0.5:
        raise BenchError("the fast carry comes too late in the long window; move PRESET")

    # the carry among the slow reads, read 2.5 slow states after its edge
    slow_carries = first.carries(first.reads.samples[first.reads.learned_at] + 1e-9, (SLOW_LAST - 3) * ns)
    if not slow_carries:
        raise BenchError("no carry through bits 0 to 6 among the slow reads; move PRESET")
    slow_carry = slow_carries[0][0] + SLOW_CARRY
    chosen = [first.time_at(slow_carry) / ns - delay / ns]
    visited = {int(np.floor(slow_carry)) % STATES}

    # slow reads at the centre of each state, clear of the lead-in reads and of each other
    first_state = int(np.ceil(first.phase(SLOW_FIRST * ns + delay)[0]))
    last_state = int(np.floor(first.phase(SLOW_LAST * ns + delay)[0]))
    candidates = {}
    for state in range(first_state, last_state):
        at = first.time_at(state + 0.5) / ns - delay / ns
        if state % STATES not in visited and all(abs(at - other) >= GAP for other in chosen + LEAD_IN):
            candidates.setdefault(state % STATES, []).append(at)
    picked = spread_reads(candidates, chosen)
    if picked is None:
        reached = len(visited) + len(candidates)
        raise BenchError(f"the slow reads reach only {reached} states, or can't be spaced {GAP} ns apart; "
                         "lengthen their span")
    chosen += picked
    visited.update(candidates)
    if len(visited) < STATES:
        raise BenchError(f"the slow reads reach only {len(visited)} states; lengthen their span")

    # divider-lead reads every CYCLE, each window set for a step of STEP states
    model = Model(first)
    phase, reads, windows = fast_carry, [close], []
    for n in range(FAST_READS):
        read, following = (close + CYCLE * n) * ns + delay, (close + CYCLE * (n + 1)) * ns + delay
        opening = lambda window: following - window * ns + model.div_delay - delay
        natural = model.cycle(phase, read, opening(WINDOW), following, model.extra)
        target = phase + STEP + STATES * round((natural - phase - STEP) / STATES)
        low, high = SHORTEST, LONGEST
        for _ in range(40):
            middle = (low + high) / 2
            if model.cycle(phase, read, opening(middle), following, model.extra) < target:
                low = middle
            else:
                high = middle
        if not SHORTEST < low < LONGEST:
            raise BenchError(f"no window from {SHORTEST} to {LONGEST} ns steps the fast read on by {STEP} states")
        phase = target
        reads.append(close + CYCLE * (n + 1))
        windows.append(reads[-1] - low)

    return {"slow": sorted(LEAD_IN + chosen), "fast": reads, "div": [CLEAR, OPEN] + windows,
            "fast_carry": fast_carry, "slow_carry": slow_carry,
            "fast_bank": fast_carries[0][1], "slow_bank": slow_carries[0][1], "residual": model.residual}


def judge(second):
    """Bad reads, states reached in each mode, and the two carry reads."""
    reads, ns = second.reads, 1e-9
    good = [k for k in range(len(reads.samples)) if k >= reads.learned_at and k not in reads.bad]
    slow = set(np.round(np.array(second.plan["slow"]) * 1000).astype(int))
    modes = ["slow" if value in slow else "fast" for value in np.round(second.ramps / ns * 1000).astype(int)]
    states = {"slow": set(), "fast": set()}
    for k in good:
        states[modes[k]].add(reads.states[k])

    figures = {"bad_reads": len(reads.bad), "walk_states_slow": len(states["slow"]),
               "walk_states_fast": len(states["fast"])}

    # each carry read must come after its bank's edge and use that bank
    for mode, target, bank in (("fast", second.plan["fast_carry"], second.plan["fast_bank"]),
                               ("slow", second.plan["slow_carry"], second.plan["slow_bank"])):
        phase = second.phase(reads.samples)
        k = int(np.argmin(np.abs(phase - target)))
        edge = target - (FAST_CARRY if mode == "fast" else SLOW_CARRY)
        after = phase[k] - edge
        shifted = (reads.states[k] - 1) % STATES if reads.states[k] is not None else None
        uses = "a" if shifted is not None and BANK_A_FIRST <= shifted <= BANK_A_LAST else "b"
        if k in reads.bad or not 0 < after < 7 or (mode == "fast" and uses != bank):
            raise BenchError(f"the {mode} carry read landed {after:.2f} states after its edge")

        # the bank's bit 6 settles after the fast read, and before the slow one
        settle = np.concatenate([edges(second.time, second.waves[f"q{bank}6"], second.half, direction)
                                 for direction in ("rising", "falling")])
        settle = settle[settle > second.time_at(edge)]
        if not len(settle):
            raise BenchError(f"bank {bank} bit 6 never changed after the {mode} carry")
        figures[f"carry_{mode}_settle_ps"] = (settle.min() - reads.samples[k]) / 1e-12
        figures[f"carry_{mode}_states"] = after
    if figures["carry_fast_settle_ps"] <= 0:
        raise BenchError("bit 6 had settled before the fast carry read, so the read missed the ripple")
    return figures


def spread_reads(candidates, fixed):
    """One read time for every state in candidates, each at least GAP from the others and from fixed.

    A greedy earliest-first pick can block a state whose few chances fall near a read already
    taken, so the states with the fewest chances are placed first and a dead end backs up.
    """
    order = sorted(candidates, key=lambda state: len(candidates[state]))

    def place(index, taken):
        if index == len(order):
            return []
        for at in candidates[order[index]]:
            if all(abs(at - other) >= GAP for other in taken):
                rest = place(index + 1, taken + [at])
                if rest is not None:
                    return [at] + rest
        return None

    return place(0, list(fixed))


def main():
    try:
        run = corner()
        first = simulate(run, "locate", first_plan())
        second = simulate(run, "walk", second_plan(first))
        figures = judge(second)
    except BenchError as error:
        print(f"tdc_walk: {error}", file=sys.stderr)
        sys.exit(1)
    figures["cpu_s"] = run["cpu_s"]
    post.show(figures)


if __name__ == "__main__":
    main()
