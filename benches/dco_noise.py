#!/usr/bin/env python3
"""DCO device noise for the loop model's jitter estimate: impulse sensitivity from charge kicks in
one transient, device noise from .noise at bias points taken around the cycle."""

import dataclasses
import os
import pathlib
import re
import subprocess
import sys
from collections.abc import Mapping

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import phase_noise  # noqa: E402
from measure.waveform import WaveformError, edges, read_wrdata  # noqa: E402
from benches.shared import BenchError  # noqa: E402

OFFSET_HZ = 1e6
# two points a decade, as ngspice's noise sweep places them
NOISE_OFFSETS = [10 ** (4 + k / 2) for k in range(7)]
AT_OFFSET = int(np.argmin([abs(np.log(offset / OFFSET_HZ)) for offset in NOISE_OFFSETS]))
STEP = 5e-12
SETTLE = 8e-9

# Nodes that take kicks and whose noise current is read. Stage 1 stands for all three, which are
# the same circuit, so its devices' noise counts three times.
STAGE_NODES = {"out": "xdco.ring1"}
STAGES = 3
# The ring's current-fed rail, shared by the three stages, takes the fewer and wider kicks of a node
# that recovers over several cycles.
BIAS_NODES = {"vring": "xdco.vring"}
# Nodes that recover too slowly for a kick to read, here the source units' filtered gate. Each gets
# its frequency gain from small steps of its level, and .noise of the gain-weighted sum gives their
# frequency noise.
SLOW_NODES = {"pgate": "xdco.pgate"}
RINGS = {"ring1": "xdco.ring1", "ring2": "xdco.ring2", "ring3": "xdco.ring3"}
# The ring nodes, the rail and the slow nodes are held at their transient levels for the kicks'
# .noise, so every device of stage 1 and of the ring's current source sits at its bias point of the
# cycle and the slow nodes' own noise is left to the frequency path.
FAST_HELD = {**RINGS, **BIAS_NODES}
HELD = {**FAST_HELD, **SLOW_NODES}
STAGE_DEVICES = "m.xdco.xstage1."

# kicks: count, charge and cycles apart for each node. Twelve kicks a ring node, three cycles
# apart, and five a bias node, eight apart, gave the phase noise at tt within 0.03 dB of 24 and 6
# kicks four and ten cycles apart, in half the CPU time (band 21, fine 482, 33 s against 69 s).
RING_KICKS = 12
BIAS_KICKS = 5
KICK_CHARGE = 10e-15
KICK_WIDTH = 2e-12
RING_SPACING = 3
BIAS_SPACING = 8
# Crossings this soon after a kick are left out of the phase fit. The rail, and a slow node that
# takes kicks for the check, recover over several cycles.
RING_SETTLE = 1.5
BIAS_SETTLE = 6
PHASES = 24
DRIFT = 10

# slow nodes' steps: size, cycles a level, cycles left out after each step, ramp
GAIN_STEP = 4e-3
GAIN_CYCLES = 6
GAIN_SETTLE = 2
GAIN_RAMP = 20e-12

# without ng_nomodcheck ngspice spends about 30 s checking the kit's models
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"


@dataclasses.dataclass(frozen=True)
class DcoNoise(Mapping):
    """Free-running DCO phase noise at offset_hz, flicker included, with its parts.

    sources holds every source's part at offset_hz (thermal, flicker) through both paths, and
    slow_sources the part through the slow nodes' frequency gain alone. Where the slow nodes took
    kicks as well, kicked_slow is the kick path's total from them.

    As a mapping it holds only the loop model's noise parameters, so Noise(**result) takes it.
    """

    dco_dbc_hz: float
    offset_hz: float
    flicker_corner_hz: float
    thermal_dbc_hz: float
    flicker_dbc_hz: float
    isf_rms: float
    isf_dc: float
    frequency_hz: float
    q_max: float
    sources: dict
    slow_sources: dict
    gains: dict
    bodies: dict
    kicked_slow: float | None
    cpu: dict
    points: tuple = ()

    @property
    def slow_dbc_hz(self):
        return float(phase_noise.dbc(sum(sum(parts) for parts in self.slow_sources.values())))

    @property
    def cpu_seconds(self):
        return sum(self.cpu.values())

    MODEL_KEYS = ("dco_dbc_hz", "offset_hz", "flicker_corner_hz", "points")

    def __getitem__(self, key):
        if key not in self.MODEL_KEYS:
            raise KeyError(key)
        return getattr(self, key)

    def __iter__(self):
        return iter(self.MODEL_KEYS)

    def __len__(self):
        return len(self.MODEL_KEYS)


def run_deck(folder, name, lines):
    """Runs one ngspice deck in folder and returns its log text and CPU seconds."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines + [".end", ""]))
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    _, status, usage = os.wait4(process.pid, 0)
    text = log.read_text()
    if os.waitstatus_to_exitcode(status) != 0 or "simulation interrupted" in text.lower():
        raise BenchError(f"ngspice failed in {deck}: see {log}")
    return text, usage.ru_utime + usage.ru_stime


def dco_ports(path=ROOT / "spice" / "dco.spice"):
    match = re.search(r"^\.subckt\s+dco\s+(.+)$", pathlib.Path(path).read_text(), re.MULTILINE)
    if not match:
        raise BenchError(f"{path} holds no dco subcircuit")
    return match.group(1).split()


def dco_connections(ports):
    """The bench's net for each port of the dco subcircuit, by the port's name."""
    nets = {"ibias": "ibias_dco", "dco_out": "dco_out", "vdd": "vdd", "vss": "vss",
            # the loop runs with the filter's fast switch open
            "filt_fast": "vss"}
    nets.update({f"band{i}": f"b{i}" for i in range(5)})
    nets.update({f"fine{i}": f"f{i}" for i in range(10)})
    unknown = [port for port in ports if port not in nets]
    if unknown:
        raise BenchError("dco port " + ", ".join(unknown) + " has no net in this bench")
    return [nets[port] for port in ports]


def dco_circuit(header, netlist, vdd, band, fine):
    """The DCO fed by the bias block, with the dco bench's load and static codes."""
    lines = [f".include {header}", f".include {netlist}",
             f".include {ROOT / 'spice' / 'bias.spice'}", f".include {ROOT / 'spice' / 'dco.spice'}",
             f"vdd vdd 0 {vdd}", "vss vss 0 0",
             "xbias ibias_dco ibias_tdc vdd vss bias", "xtdcbias ibias_tdc vbn_tdc vdd vss tdc_bias",
             "xdco " + " ".join(dco_connections(dco_ports())) + " dco"]
    # five kit inverters take what mmd and div2 draw from dco_out
    lines += [f"xload{i} dco_out vss vss vdd vdd load{i} sky130_fd_sc_hd__inv_2" for i in range(5)]
    lines += [f"rb{i} b{i} {'vdd' if (band >> i) & 1 else 'vss'} 1k" for i in range(5)]
    lines += [f"rf{i} f{i} {'vdd' if (fine >> i) & 1 else 'vss'} 1k" for i in range(10)]
    return lines


# A kick that lands on an edge can push the node back across the level for a picosecond or two, so
# the edges are taken with hysteresis about the middle of the ring's swing.
HYSTERESIS = 0.1


def crossings(time, value, level):
    return [edges(time, value, level, "rising", HYSTERESIS), edges(time, value, level, "falling", HYSTERESIS)]


# free-running cycle

def waveform_run(folder, circuit):
    """Period, the middle of the ring's swing, one cycle of the held nodes' levels and q_max of stage 1's output."""
    probes = [f"v({node})" for node in HELD.values()]
    currents = ["@m.xdco.xstage1.xm2.msky130_fd_pr__pfet_01v8[id]", "@m.xdco.xstage1.xm3.msky130_fd_pr__nfet_01v8[id]"]
    stop = SETTLE + 8e-9
    lines = ["* DCO free-running cycle"] + circuit + [
        ".ic v(xdco.ring1)=0", ".option method=trap", ".save " + " ".join(probes + currents),
        ".control", f"tran {STEP:g} {stop:g} 0 {STEP:g}", "wrdata cycle.txt " + " ".join(probes + currents),
        ".endc"]
    _, cpu = run_deck(folder, "cycle", lines)
    time, values = read_wrdata(folder / "cycle.txt", vectors=len(probes) + 2)
    settled = time >= SETTLE
    time, values = time[settled], values[:, settled]
    middle = float(values[0].max() + values[0].min()) / 2
    rises = edges(time, values[0], middle, "rising", HYSTERESIS)
    if len(rises) < 4:
        raise BenchError(f"the DCO made {len(rises)} rising edges in {stop * 1e9:.0f} ns")
    period = float(np.mean(np.diff(rises[-4:])))

    # levels at equally spaced phases of the last whole cycle, phase 0 at ring1's rising edge
    start = rises[-2]
    moments = start + period * np.arange(PHASES) / PHASES
    levels = {name: np.interp(moments, time, values[index]) for index, name in enumerate(HELD)}

    # q_max: the charge swing of stage 1's output over that cycle
    window = (time >= start) & (time <= start + period)
    net = values[-2][window] - values[-1][window]
    charge = np.concatenate([[0.0], np.cumsum(0.5 * (net[1:] + net[:-1]) * np.diff(time[window]))])
    return period, middle, levels, float(charge.max() - charge.min()), cpu


# impulse sensitivity

def kick_schedule(period, kicked):
    """(node, time, settle) of every kick, stage nodes first, then the other nodes in kicked."""
    kicks = []
    moment = SETTLE + 2 * period
    for node in STAGE_NODES:
        for index in range(RING_KICKS):
            kicks.append((node, moment + period * index / RING_KICKS, RING_SETTLE * period))
            moment += RING_SPACING * period
    for node in kicked:
        if node in STAGE_NODES:
            continue
        for index in range(BIAS_KICKS):
            kicks.append((node, moment + period * index / BIAS_KICKS, BIAS_SETTLE * period))
            moment += BIAS_SPACING * period
    return kicks, moment + 2 * period


def kick_run(folder, circuit, middle, period, targets):
    kicks, stop = kick_schedule(period, targets)
    peak = 2 * KICK_CHARGE / KICK_WIDTH
    lines = ["* DCO charge kicks"] + circuit
    for node, target in targets.items():
        points = ["0 0"]
        for kicked, moment, _ in kicks:
            if kicked == node:
                half = KICK_WIDTH / 2
                points += [f"{moment - half:.6e} 0", f"{moment:.6e} {peak:.6e}", f"{moment + half:.6e} 0"]
        lines.append(f"ikick_{node} 0 {target} pwl({' '.join(points)})")
    rings = ["v(xdco.ring1)", "v(xdco.ring2)", "v(xdco.ring3)"]
    lines += [".ic v(xdco.ring1)=0", ".option method=trap", ".save " + " ".join(rings),
              ".control", f"tran {STEP:g} {stop:g} 0 {STEP:g}", "wrdata kicks.txt " + " ".join(rings), ".endc"]
    _, cpu = run_deck(folder, "kicks", lines)
    time, values = read_wrdata(folder / "kicks.txt", vectors=3)
    settled = time >= SETTLE
    # ring1's rising edge first, so phases count from it as in the waveform run
    kinds = []
    for value in values:
        kinds += crossings(time[settled], value[settled], middle)
    times = np.array([moment for _, moment, _ in kicks])
    settles = np.array([settle for _, _, settle in kicks])
    fitted, phases, shifts = phase_noise.kick_sensitivity(kinds, times, KICK_CHARGE, settles, DRIFT)
    grid = {}
    for node in targets:
        mine = np.array([kicked == node for kicked, _, _ in kicks])
        grid[node] = phase_noise.on_grid(phases[mine], shifts[mine], PHASES)
    return fitted, grid, cpu


# device noise at the cycle's bias points

NOISE_VECTOR = re.compile(r"^onoise[._](.+?)(?:[._](1overf))?$")


def noise_run(folder, circuit, levels, sensed):
    """Noise current of every source into each kicked node at each phase, thermal and flicker."""
    lines = ["* DCO device noise at bias points around the cycle"] + circuit
    for name, node in HELD.items():
        lines.append(f"vhold_{name} {node} 0 dc {levels[name][0]:.6f}")
    for node in sensed:
        lines.append(f"hsense_{node} sense_{node} 0 vhold_{'ring1' if node == 'out' else node} 1")
    # noise needs an input with an AC value; this one drives nothing
    lines += ["vinput input 0 dc 0 ac 1", "rinput input 0 1k"]
    # KLU gives wrong noise, so .noise runs on the sparse solver
    lines += [".option sparse", ".control", "set wr_vecnames", "set wr_singlescale"]
    for phase in range(PHASES):
        for name in HELD:
            lines.append(f"alter vhold_{name} dc = {levels[name][phase]:.6f}")
        for node in sensed:
            lines += [f"noise v(sense_{node}) vinput {noise_sweep()} 1",
                      "setplot noise1", f"wrdata noise_{phase}_{node}.txt all", "destroy all"]
    lines += [".endc"]
    _, cpu = run_deck(folder, "noise", lines)

    # amplitude densities by source: {source: {node: (thermal[phase], flicker[phase, offset])}}
    sources = {}
    for phase in range(PHASES):
        for node in sensed:
            path = folder / f"noise_{phase}_{node}.txt"
            frequency, columns = read_noise(path)
            picks = offset_picks(path, frequency)
            for source, (total, flicker) in columns.items():
                entry = sources.setdefault(source, {}).setdefault(
                    node, (np.zeros(PHASES), np.zeros((PHASES, len(NOISE_OFFSETS)))))
                at = picks[AT_OFFSET]
                entry[0][phase] = np.sqrt(max(total[at] ** 2 - flicker[at] ** 2, 0.0))
                entry[1][phase] = flicker[picks]
    return sources, cpu


def read_noise(path):
    """Frequency and, for each noise source, its total and flicker output densities."""
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names) or names[0] != "frequency" or "onoise_spectrum" not in names:
        raise BenchError(f"{path}: unreadable noise table")
    columns = dict(zip(names, data.T))
    # a source's total is the vector whose name the parts of that source extend
    parents = {name.rsplit(separator, 1)[0] for name in names for separator in "._"}
    sources = {}
    for name in names:
        match = NOISE_VECTOR.match(name)
        if not match or name in ("onoise_spectrum", "onoise_total"):
            continue
        source, kind = match.groups()
        if kind:
            sources.setdefault(source, {})["flicker"] = columns[name]
        elif name in parents:
            sources.setdefault(source, {})["total"] = columns[name]
    result = {}
    for source, parts in sources.items():
        if "total" in parts and "flicker" in parts:
            result[source] = (parts["total"], parts["flicker"])
    if not result or not np.all(columns["onoise_spectrum"] > 0):
        raise BenchError(f"{path}: no noise at the output")
    total = np.sqrt(sum(parts[0] ** 2 for parts in result.values()))
    if not np.allclose(total, columns["onoise_spectrum"], rtol=1e-3):
        raise BenchError(f"{path}: the sources do not add up to the output noise")
    return data[:, 0], result


def noise_sweep():
    decades = np.log10(NOISE_OFFSETS[-1] / NOISE_OFFSETS[0])
    points = round((len(NOISE_OFFSETS) - 1) / decades)
    return f"dec {points} {NOISE_OFFSETS[0]:g} {NOISE_OFFSETS[-1]:g}"


def offset_picks(path, frequency):
    picks = [int(np.argmin(np.abs(np.log(frequency / offset)))) for offset in NOISE_OFFSETS]
    if not np.allclose(frequency[picks], NOISE_OFFSETS, rtol=1e-3):
        raise BenchError(f"{path}: noise sweep missed the offsets: {frequency}")
    return picks


# slow nodes: frequency gain and frequency noise

def gain_pattern(names):
    """Step on each slow node in each part of the gain run, each node up and then down, with no step between."""
    steps = [[0.0] * len(names)]
    for index in range(len(names)):
        for sign in (1, -1):
            steps.append([sign * GAIN_STEP if node == index else 0.0 for node in range(len(names))])
            steps.append([0.0] * len(names))
    return steps


def gain_run(folder, circuit, middle, period, levels):
    """Frequency gain in Hz/V of each slow node, its level stepped by a source that holds it.

    The source holds the node at its mean level of the free-running cycle, so the gain is the
    partial one with every other slow node held, as the gain-weighted sum of .noise needs.
    """
    names = list(SLOW_NODES)
    steps = np.array(gain_pattern(names))
    length = GAIN_CYCLES * period
    segments = [(SETTLE + part * length, SETTLE + (part + 1) * length) for part in range(len(steps))]
    stop = segments[-1][1]
    lines = ["* DCO slow nodes stepped for their frequency gain"] + circuit
    for column, name in enumerate(names):
        level = float(np.mean(levels[name]))
        points = [f"0 {level:.6f}"]
        for (start, _), previous, step in zip(segments[1:], steps[:-1, column], steps[1:, column]):
            points += [f"{start:.6e} {level + previous:.6f}", f"{start + GAIN_RAMP:.6e} {level + step:.6f}"]
        lines.append(f"vstep_{name} {SLOW_NODES[name]} 0 pwl({' '.join(points)})")
    rings = [f"v({node})" for node in RINGS.values()]
    lines += [".ic v(xdco.ring1)=0", ".option method=trap", ".save " + " ".join(rings),
              ".control", f"tran {STEP:g} {stop:g} 0 {STEP:g}", "wrdata gain.txt " + " ".join(rings), ".endc"]
    _, cpu = run_deck(folder, "gain", lines)
    time, values = read_wrdata(folder / "gain.txt", vectors=len(rings))
    settled = time >= SETTLE
    kinds = []
    for value in values:
        kinds += crossings(time[settled], value[settled], middle)
    _, gains = phase_noise.frequency_gain(kinds, segments, steps, GAIN_SETTLE * period)
    return dict(zip(names, gains)), cpu


# The kit's poly resistors have a behavioural body, which .noise leaves silent, so only their heads
# (rend1, rend2) show in the table. Each such body gets a noise current of its own resistance across
# its inner nodes t1 and t2, the resistance read from a copy of the resistor at 1 mV.
SILENT_BODY = re.compile(r"^r\.(.+)\.rend1$")
BODY_TEST = 1e-3


def silent_bodies(sources):
    """Paths of the kit resistors whose heads are among the noise sources and whose body is not."""
    found = [SILENT_BODY.match(source) for source in sources]
    return sorted(match.group(1) for match in found if match and f"r.{match.group(1)}.rbody" not in sources)


def reaches_nothing(sources, body):
    """True when a kit resistor's heads give no noise at all at the output, as with a resistor whose
    far end sits on a held node (the band bank's plate holds). Its body then gives none either."""
    heads = [sources.get(f"r.{body}.rend{end}") for end in (1, 2)]
    if any(head is None for head in heads):
        return False
    return all(not np.any(np.asarray(head[0]) > 0) for head in heads)


def subcircuits(circuit):
    """Element lines of every subcircuit in the files that the circuit includes, and of the circuit as ''."""
    bodies = {"": [line for line in circuit if line and line[0] not in ".*"]}
    for line in circuit:
        if not line.startswith(".include "):
            continue
        text = re.sub(r"\n\+", " ", pathlib.Path(line.split(None, 1)[1]).read_text())
        cell = None
        for row in text.splitlines():
            words = row.split()
            if not words or row.startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                cell = words[1].lower()
                bodies[cell] = []
            elif words[0].lower() == ".ends":
                cell = None
            elif cell is not None:
                bodies[cell].append(row)
    return bodies


def kit_instance(path, bodies):
    """The element line of the kit cell that a hierarchical path (xdco.xbias.xr1.x0) runs into."""
    cell = ""
    for name in path.split("."):
        line = next((row for row in bodies.get(cell, []) if row.split()[0].lower() == name), None)
        if line is None:
            raise BenchError(f"no instance {name} on the way to {path}")
        cell = [word for word in line.split() if "=" not in word][-1].lower()
        if cell not in bodies:
            return line
    raise BenchError(f"{path} ends inside the project's own subcircuits")


def frequency_noise_deck(circuit, levels, gains, bodies):
    lines = ["* DCO frequency noise of the slow bias nodes"] + circuit
    for name, node in FAST_HELD.items():
        lines.append(f"vhold_{name} {node} 0 dc {levels[name][0]:.6f}")
    total = "0"
    for name, gain in gains.items():
        lines.append(f"egain_{name} fm_{name} {total} {SLOW_NODES[name]} 0 {gain:.6e}")
        total = f"fm_{name}"
    lines += ["vinput input 0 dc 0 ac 1", "rinput input 0 1k"]

    # a copy of each silent resistor from 1 mV to ground, and its body's noise through a copying source
    cells = subcircuits(circuit)
    control = []
    for index, path in enumerate(bodies):
        words = kit_instance(path, cells).split()
        nodes = [word for word in words[1:] if "=" not in word][:-1]
        if len(nodes) != 3:
            raise BenchError(f"{path}: expected a resistor with r0, r1 and sub, found {' '.join(words)}")
        lines += [f"xbodytest_{index} bodytest_{index} 0 0 " + " ".join(words[1 + len(nodes):]),
                  f"vbodytest_{index} bodytest_{index} 0 dc {BODY_TEST:g}",
                  f"rbody_{index} bodynoise_{index} 0 1", f"vbody_{index} bodynoise_{index} 0 0",
                  f"fbody_{index} {path}.t1 {path}.t2 vbody_{index} 1"]
        control += [f"let body = {BODY_TEST:g} / abs(i(vbodytest_{index}))", f"set body_{index} = \"$&body\"",
                    f'echo "body {index} = $body_{index}"']
    if bodies:
        control = ["op"] + control + ["destroy all"]
        control += [f"alter rbody_{index} resistance = $body_{index}" for index in range(len(bodies))]
    lines += [".option sparse", ".control", "set wr_vecnames", "set wr_singlescale"] + control + [
        f"noise v({total}) vinput {noise_sweep()} 1", "setplot noise1", "wrdata frequency_noise.txt all", ".endc"]
    return lines


def frequency_noise_run(folder, circuit, levels, gains):
    """Frequency noise of the slow nodes by source, Hz/sqrt(Hz) at each offset, total and flicker, and
    the resistance of each silent resistor body that was added.

    .noise reads the gain-weighted sum of the slow nodes, which keeps their correlation, with the
    fast nodes held at their levels of phase 0. Where the table shows a silent body, the run is
    made again with that body's noise.
    """
    # One bias point is enough, because no device at a slow node sees the ring: at tt the 24
    # phases of the cycle gave the same densities to four digits.
    path = folder / "frequency_noise.txt"
    bodies, cpu = [], 0.0
    while True:
        text, seconds = run_deck(folder, "frequency_noise", frequency_noise_deck(circuit, levels, gains, bodies))
        cpu += seconds
        if not path.exists():
            raise BenchError(f"{path} was not written: see {folder / 'frequency_noise.log'}")
        frequency, columns = read_noise(path)
        silent = silent_bodies(columns)
        if not silent or bodies:
            break
        bodies = silent
        path.unlink()

    resistance = {}
    for index, body in enumerate(bodies):
        match = re.search(rf"^body {index} = ([0-9.eE+-]+)$", text, re.MULTILINE)
        density = columns.get(f"rbody_{index}", (np.zeros(1),))[0]
        if not match or not (np.all(density > 0) or reaches_nothing(columns, body)):
            raise BenchError(f"{body}: its body's noise was not added, see {folder / 'frequency_noise.log'}")
        resistance[body] = float(match.group(1))
        columns[f"r.{body}.rbody"] = columns.pop(f"rbody_{index}")
    # the copies sit on nets of their own, so their noise reaches nothing
    columns = {source: parts for source, parts in columns.items() if "xbodytest_" not in source}
    if silent_bodies(columns):
        raise BenchError(f"{path}: resistor bodies still silent: {', '.join(silent_bodies(columns))}")
    picks = offset_picks(path, frequency)
    noise = {source: (density[picks], flicker[picks]) for source, (density, flicker) in columns.items()}
    return noise, resistance, cpu


# phase noise

def header_vdd(header):
    match = re.search(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", pathlib.Path(header).read_text(), re.MULTILINE)
    if not match:
        raise BenchError(f"{header} sets no vdd")
    return float(match.group(1))


def kick_parts(sensitivity, sources, nodes):
    """Phase noise of each source through the kicked nodes in nodes, thermal and flicker at every offset.

    Each source leaves the node it feeds most and enters the others, which holds for a device
    between two held nodes and costs nothing where the second transfer is near zero.
    """
    names, thermal, flicker, weights = [], [], [], []
    for source, by_node in sources.items():
        if source.startswith("m.xdco.xstage") and not source.startswith(STAGE_DEVICES):
            continue
        size = {node: float(np.mean(by_node[node][0] ** 2 + by_node[node][1][:, AT_OFFSET] ** 2))
                for node in sensitivity}
        largest = max(size, key=size.get)
        signs = {node: 1.0 if node == largest else -1.0 for node in nodes}
        names.append(source)
        thermal.append([signs[node] * by_node[node][0] for node in nodes])
        flicker.append([signs[node] * by_node[node][1] for node in nodes])
        weights.append(STAGES if source.startswith(STAGE_DEVICES) else 1)
    thermal_parts, flicker_parts = phase_noise.ssb_phase_noise(
        np.array([sensitivity[node] for node in nodes]), np.array(thermal), np.array(flicker), NOISE_OFFSETS)
    weights = np.array(weights, dtype=float)[:, None]
    return names, thermal_parts * weights, flicker_parts * weights


def measure_dco_noise(header, netlist, band, fine, folder, kick_slow=False):
    """Free-running phase noise of the transistor DCO at (band, fine), fed by the bias block.

    header and netlist are the sign-off simulator's corner header and cell netlist. Every run
    goes in folder. With kick_slow the slow nodes take kicks too, and the kick path's part from
    them is returned beside the frequency path's, as a check that holds only where those nodes
    recover within a few cycles.
    """
    folder = pathlib.Path(folder)
    vdd = header_vdd(header)
    circuit = dco_circuit(header, netlist, vdd, band, fine)
    period, middle, levels, q_max, cpu_cycle = waveform_run(folder, circuit)
    kicked = {**STAGE_NODES, **BIAS_NODES, **(SLOW_NODES if kick_slow else {})}
    fitted, sensitivity, cpu_kicks = kick_run(folder, circuit, middle, period, kicked)
    sources, cpu_noise = noise_run(folder, circuit, levels, kicked)
    gains, cpu_gain = gain_run(folder, circuit, middle, period, levels)
    slow_noise, bodies, cpu_slow = frequency_noise_run(folder, circuit, levels, gains)

    # fast nodes by their kicks
    at = AT_OFFSET
    names, thermal_parts, flicker_parts = kick_parts(sensitivity, sources, list(STAGE_NODES) + list(BIAS_NODES))
    by_source = {name: [thermal_parts[i], flicker_parts[i]] for i, name in enumerate(names)}
    kicked_slow = None
    if kick_slow:
        _, thermal_kicked, flicker_kicked = kick_parts(sensitivity, sources, list(SLOW_NODES))
        kicked_slow = float(thermal_kicked[:, at].sum() + flicker_kicked[:, at].sum())

    # slow nodes by their frequency noise
    slow_sources = {}
    for source, (density, flicker) in slow_noise.items():
        white = np.sqrt(np.maximum(density ** 2 - flicker ** 2, 0.0))
        thermal_part, flicker_part = phase_noise.fm_phase_noise(np.array([white, flicker]), NOISE_OFFSETS)
        slow_sources[source] = (float(thermal_part[at]), float(flicker_part[at]))
        parts = by_source.setdefault(source, [np.zeros(len(NOISE_OFFSETS)), np.zeros(len(NOISE_OFFSETS))])
        parts[0] = parts[0] + thermal_part
        parts[1] = parts[1] + flicker_part

    thermal_total = sum(parts[0] for parts in by_source.values())
    flicker_total = sum(parts[1] for parts in by_source.values())
    isf_rms, isf_dc = phase_noise.isf_figures(sensitivity["out"], q_max)
    return DcoNoise(
        dco_dbc_hz=float(phase_noise.dbc(thermal_total[at] + flicker_total[at])),
        offset_hz=OFFSET_HZ,
        flicker_corner_hz=phase_noise.flicker_corner(NOISE_OFFSETS, thermal_total, flicker_total),
        thermal_dbc_hz=float(phase_noise.dbc(thermal_total[at])),
        flicker_dbc_hz=float(phase_noise.dbc(flicker_total[at])),
        isf_rms=isf_rms, isf_dc=isf_dc, frequency_hz=float(1 / fitted), q_max=q_max,
        sources={name: (float(parts[0][at]), float(parts[1][at])) for name, parts in by_source.items()},
        slow_sources=slow_sources, gains=gains, bodies=bodies, kicked_slow=kicked_slow,
        cpu={"cycle": cpu_cycle, "kicks": cpu_kicks, "noise": cpu_noise, "gain": cpu_gain, "slow": cpu_slow},
        points=tuple((offset, float(phase_noise.dbc(thermal + flicker)))
                     for offset, thermal, flicker in zip(NOISE_OFFSETS, thermal_total, flicker_total)))


BLOCKS = [("ring stages", "m.xdco.xstage"), ("DCO bias and gate filter", "xdco.xbias."),
          ("ring current and fine DAC", "m.xdco.xsource."), ("bias block", ".xbias.x")]


def by_block(sources):
    """Phase noise parts summed over the blocks that hold their sources."""
    blocks = {name: [0.0, 0.0] for name, _ in BLOCKS + [("other", "")]}
    for source, parts in sources.items():
        block = next(name for name, key in BLOCKS + [("other", "")] if key in source)
        blocks[block][0] += parts[0]
        blocks[block][1] += parts[1]
    return {name: tuple(parts) for name, parts in blocks.items() if sum(parts) > 0}


def main():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_BAND", "SIGNOFF_FINE"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        sys.exit("dco_noise: " + ", ".join(missing) + " unset (run it by signoff sim with --at band=B --at fine=F)")
    band = round(float(os.environ["SIGNOFF_BAND"]))
    fine = round(float(os.environ["SIGNOFF_FINE"]))
    kick_slow = os.environ.get("SIGNOFF_KICK_SLOW", "0") not in ("0", "0.0")
    try:
        result = measure_dco_noise(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], band, fine,
                                   pathlib.Path(os.environ["SIGNOFF_DIR"]) / "dco_noise", kick_slow)
    except (BenchError, phase_noise.PhaseNoiseError, WaveformError) as error:
        sys.exit(f"dco_noise: {error}")

    slow = ", ".join(SLOW_NODES)
    print(f"DCO at band {band}, fine {fine}: {result.frequency_hz / 1e6:.2f} MHz, q_max {result.q_max * 1e15:.0f} fC")
    print(f"slow nodes' frequency gain from {GAIN_STEP * 1e3:g} mV steps of each sign: "
          + ", ".join(f"{name} {gain / 1e9:+.3f} GHz/V" for name, gain in result.gains.items()))
    for body, resistance in result.bodies.items():
        print(f"resistor body {body}, silent in .noise, given the noise of its {resistance / 1e6:.3f} MOhm")
    print("phase noise at 1 MHz by block (thermal, flicker, dBc/Hz):")
    for block, (thermal, flicker) in by_block(result.sources).items():
        print(f"  {block}: {phase_noise.dbc(thermal):.1f}, {phase_noise.dbc(flicker):.1f}")
    thermal = sum(parts[0] for parts in result.slow_sources.values())
    flicker = sum(parts[1] for parts in result.slow_sources.values())
    print(f"  of which through the slow nodes ({slow}): {phase_noise.dbc(thermal):.1f}, "
          f"{phase_noise.dbc(flicker):.1f}, {result.slow_dbc_hz:.1f} in all")
    print("largest sources (stage devices count for all three stages):")
    ranked = sorted(result.sources.items(), key=lambda item: -sum(item[1]))
    for name, (thermal, flicker) in ranked[:8]:
        print(f"  {name}: {phase_noise.dbc(thermal):.1f}, {phase_noise.dbc(flicker):.1f}")
    if result.kicked_slow is not None:
        difference = phase_noise.dbc(result.kicked_slow) - result.slow_dbc_hz
        print(f"slow nodes ({slow}) at 1 MHz by their kicks {phase_noise.dbc(result.kicked_slow):.2f} dBc/Hz, "
              f"by their frequency gain {result.slow_dbc_hz:.2f} dBc/Hz ({difference:+.2f} dB); the total "
              "counts the frequency gain's")
    print("phase noise is an estimate from the impulse sensitivity, the slow nodes' frequency gain and .noise, "
          "not a noise simulation")
    print(f"dco_dbc_hz = {result.dco_dbc_hz:.2f}")
    print(f"thermal_dbc_hz = {result.thermal_dbc_hz:.2f}")
    print(f"flicker_dbc_hz = {result.flicker_dbc_hz:.2f}")
    print(f"slow_dbc_hz = {result.slow_dbc_hz:.2f}")
    if result.kicked_slow is not None:
        print(f"kicked_slow_dbc_hz = {phase_noise.dbc(result.kicked_slow):.2f}")
    print(f"flicker_corner_khz = {result.flicker_corner_hz / 1e3:.1f}")
    print(f"isf_rms = {result.isf_rms:.4f}")
    print(f"isf_dc = {result.isf_dc:.4f}")
    print(f"f_mhz = {result.frequency_hz / 1e6:.2f}")
    print(f"cpu_s = {result.cpu_seconds:.1f}")
    print(f"ngspice CPU: free-running cycle {result.cpu['cycle']:.1f} s, kicks {result.cpu['kicks']:.1f} s, "
          f".noise {result.cpu['noise']:.1f} s, slow nodes' steps {result.cpu['gain']:.1f} s and .noise "
          f"{result.cpu['slow']:.1f} s")


if __name__ == "__main__":
    main()
