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
from measure.waveform import edges, read_wrdata  # noqa: E402

OFFSET_HZ = 1e6
# two points a decade, as ngspice's noise sweep places them
NOISE_OFFSETS = [10 ** (4 + k / 2) for k in range(7)]
AT_OFFSET = int(np.argmin([abs(np.log(offset / OFFSET_HZ)) for offset in NOISE_OFFSETS]))
STEP = 5e-12
SETTLE = 8e-9

# Nodes that take kicks and whose noise current is read. Stage 1 stands for all three, which are
# the same circuit, so its devices' noise counts three times.
STAGE_NODES = {"out": "xdco.ring1"}
BIAS_NODES = {"vring": "xdco.vring"}
STAGES = 3
# The ring nodes and the ring's current-fed rail are held at their transient levels for .noise, so
# every device of stage 1 and of the current source sits at its bias point of the cycle. The filtered
# gate pgate is slow and is not held: its noise reaches the held rail through the source's gm.
HELD = {"ring1": "xdco.ring1", "ring2": "xdco.ring2", "ring3": "xdco.ring3", "vring": "xdco.vring"}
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
# Crossings this soon after a kick are left out of the phase fit. The bias nodes recover over
# several cycles through their own diodes.
RING_SETTLE = 1.5
BIAS_SETTLE = 6
PHASES = 24
DRIFT = 10

# without ng_nomodcheck ngspice spends about 30 s checking the kit's models
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"


class BenchError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class DcoNoise(Mapping):
    """Free-running DCO phase noise at offset_hz, flicker included, with its parts.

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
    cpu: dict

    @property
    def cpu_seconds(self):
        return sum(self.cpu.values())

    MODEL_KEYS = ("dco_dbc_hz", "offset_hz", "flicker_corner_hz")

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


def dco_circuit(header, netlist, vdd, band, fine):
    """The DCO fed by the bias block, with the dco bench's load and static codes."""
    lines = [f".include {header}", f".include {netlist}",
             f".include {ROOT / 'spice' / 'bias.spice'}", f".include {ROOT / 'spice' / 'dco.spice'}",
             f"vdd vdd 0 {vdd}", "vss vss 0 0",
             "xbias ibias_dco ibias_tdc vdd vss bias", "xtdcbias ibias_tdc vbn_tdc vdd vss tdc_bias",
             "xdco " + " ".join(f"b{i}" for i in reversed(range(5))) + " "
             + " ".join(f"f{i}" for i in reversed(range(10))) + " vss ibias_dco dco_out vdd vss dco"]
    # five kit inverters take what mmd and div2 draw from dco_out
    lines += [f"xload{i} dco_out vss vss vdd vdd load{i} sky130_fd_sc_hd__inv_2" for i in range(5)]
    lines += [f"rb{i} b{i} {'vdd' if (band >> i) & 1 else 'vss'} 1k" for i in range(5)]
    lines += [f"rf{i} f{i} {'vdd' if (fine >> i) & 1 else 'vss'} 1k" for i in range(10)]
    return lines


def crossings(time, value, level):
    return [edges(time, value, level, "rising"), edges(time, value, level, "falling")]


# free-running cycle

def waveform_run(folder, circuit, vdd):
    """Period, one cycle of the held nodes' levels and q_max of stage 1's output."""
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
    rises = edges(time, values[0], vdd / 2, "rising")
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
    return period, levels, float(charge.max() - charge.min()), cpu


# impulse sensitivity

def kick_schedule(period):
    """(node, time, settle) of every kick, stage nodes first."""
    kicks = []
    moment = SETTLE + 2 * period
    for node in STAGE_NODES:
        for index in range(RING_KICKS):
            kicks.append((node, moment + period * index / RING_KICKS, RING_SETTLE * period))
            moment += RING_SPACING * period
    for node in BIAS_NODES:
        for index in range(BIAS_KICKS):
            kicks.append((node, moment + period * index / BIAS_KICKS, BIAS_SETTLE * period))
            moment += BIAS_SPACING * period
    return kicks, moment + 2 * period


def kick_run(folder, circuit, vdd, period):
    kicks, stop = kick_schedule(period)
    peak = 2 * KICK_CHARGE / KICK_WIDTH
    lines = ["* DCO charge kicks"] + circuit
    for node, target in {**STAGE_NODES, **BIAS_NODES}.items():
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
        kinds += crossings(time[settled], value[settled], vdd / 2)
    times = np.array([moment for _, moment, _ in kicks])
    settles = np.array([settle for _, _, settle in kicks])
    fitted, phases, shifts = phase_noise.kick_sensitivity(kinds, times, KICK_CHARGE, settles, DRIFT)
    grid = {}
    for node in {**STAGE_NODES, **BIAS_NODES}:
        mine = np.array([kicked == node for kicked, _, _ in kicks])
        grid[node] = phase_noise.on_grid(phases[mine], shifts[mine], PHASES)
    return fitted, grid, cpu


# device noise at the cycle's bias points

NOISE_VECTOR = re.compile(r"^onoise[._](.+?)(?:[._](1overf))?$")


def noise_run(folder, circuit, levels):
    """Noise current of every source into each kicked node at each phase, thermal and flicker."""
    lines = ["* DCO device noise at bias points around the cycle"] + circuit
    for name, node in HELD.items():
        lines.append(f"vhold_{name} {node} 0 dc {levels[name][0]:.6f}")
    sensed = {**STAGE_NODES, **BIAS_NODES}
    holds = {"out": "ring1", "vring": "vring"}
    for node in sensed:
        lines.append(f"hsense_{node} sense_{node} 0 vhold_{holds[node]} 1")
    # noise needs an input with an AC value; this one drives nothing
    lines += ["vinput input 0 dc 0 ac 1", "rinput input 0 1k"]
    decades = np.log10(NOISE_OFFSETS[-1] / NOISE_OFFSETS[0])
    points = round((len(NOISE_OFFSETS) - 1) / decades)
    # KLU gives wrong noise, so .noise runs on the sparse solver
    lines += [".option sparse", ".control", "set wr_vecnames", "set wr_singlescale"]
    for phase in range(PHASES):
        for name in HELD:
            lines.append(f"alter vhold_{name} dc = {levels[name][phase]:.6f}")
        for node in sensed:
            lines += [f"noise v(sense_{node}) vinput dec {points} {NOISE_OFFSETS[0]:g} {NOISE_OFFSETS[-1]:g} 1",
                      "setplot noise1", f"wrdata noise_{phase}_{node}.txt all", "destroy all"]
    lines += [".endc"]
    _, cpu = run_deck(folder, "noise", lines)

    # amplitude densities by source: {source: {node: (thermal[phase], flicker[phase, offset])}}
    sources = {}
    for phase in range(PHASES):
        for node in sensed:
            frequency, columns = read_noise(folder / f"noise_{phase}_{node}.txt")
            picks = [int(np.argmin(np.abs(np.log(frequency / offset)))) for offset in NOISE_OFFSETS]
            if not np.allclose(frequency[picks], NOISE_OFFSETS, rtol=1e-3):
                raise BenchError(f"noise sweep missed the offsets: {frequency}")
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
    if data.shape[1] != len(names) or names[0] != "frequency":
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
    total = np.sqrt(sum(parts[0] ** 2 for parts in result.values()))
    if not np.allclose(total, columns["onoise_spectrum"], rtol=1e-3):
        raise BenchError(f"{path}: the sources do not add up to the output noise")
    return data[:, 0], result


# phase noise

def header_vdd(header):
    match = re.search(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", pathlib.Path(header).read_text(), re.MULTILINE)
    if not match:
        raise BenchError(f"{header} sets no vdd")
    return float(match.group(1))


def measure_dco_noise(header, netlist, band, fine, folder):
    """Free-running phase noise of the transistor DCO at (band, fine), fed by the bias block.

    header and netlist are the sign-off simulator's corner header and cell netlist. Every run
    goes in folder.
    """
    folder = pathlib.Path(folder)
    vdd = header_vdd(header)
    circuit = dco_circuit(header, netlist, vdd, band, fine)
    period, levels, q_max, cpu_cycle = waveform_run(folder, circuit, vdd)
    fitted, sensitivity, cpu_kicks = kick_run(folder, circuit, vdd, period)
    sources, cpu_noise = noise_run(folder, circuit, levels)

    # Each source leaves the node it feeds most and enters the others, which holds for a
    # device between two held nodes and costs nothing where the second transfer is near zero.
    nodes = list(sensitivity)
    names, thermal, flicker, weights = [], [], [], []
    for source, by_node in sources.items():
        if source.startswith("m.xdco.xstage") and not source.startswith(STAGE_DEVICES):
            continue
        size = {node: float(np.mean(by_node[node][0] ** 2 + by_node[node][1][:, AT_OFFSET] ** 2))
                for node in nodes}
        largest = max(size, key=size.get)
        signs = {node: 1.0 if node == largest else -1.0 for node in nodes}
        names.append(source)
        thermal.append([signs[node] * by_node[node][0] for node in nodes])
        flicker.append([signs[node] * by_node[node][1] for node in nodes])
        weights.append(STAGES if source.startswith(STAGE_DEVICES) else 1)
    offsets = np.array(NOISE_OFFSETS)
    thermal_parts, flicker_parts = phase_noise.ssb_phase_noise(
        np.array([sensitivity[node] for node in nodes]), np.array(thermal), np.array(flicker), offsets)
    weights = np.array(weights, dtype=float)[:, None]
    thermal_parts *= weights
    flicker_parts *= weights
    thermal_total = thermal_parts.sum(axis=0)
    flicker_total = flicker_parts.sum(axis=0)
    at = AT_OFFSET
    isf_rms, isf_dc = phase_noise.isf_figures(sensitivity["out"], q_max)
    by_source = {name: (float(thermal_parts[i, at]), float(flicker_parts[i, at])) for i, name in enumerate(names)}
    return DcoNoise(
        dco_dbc_hz=float(phase_noise.dbc(thermal_total[at] + flicker_total[at])),
        offset_hz=OFFSET_HZ,
        flicker_corner_hz=phase_noise.flicker_corner(offsets, thermal_total, flicker_total),
        thermal_dbc_hz=float(phase_noise.dbc(thermal_total[at])),
        flicker_dbc_hz=float(phase_noise.dbc(flicker_total[at])),
        isf_rms=isf_rms, isf_dc=isf_dc, frequency_hz=float(1 / fitted), q_max=q_max,
        sources=by_source, cpu={"cycle": cpu_cycle, "kicks": cpu_kicks, "noise": cpu_noise})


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
    try:
        result = measure_dco_noise(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], band, fine,
                                   pathlib.Path(os.environ["SIGNOFF_DIR"]) / "dco_noise")
    except (BenchError, phase_noise.PhaseNoiseError) as error:
        sys.exit(f"dco_noise: {error}")

    print(f"DCO at band {band}, fine {fine}: {result.frequency_hz / 1e6:.2f} MHz, q_max {result.q_max * 1e15:.0f} fC")
    print("phase noise at 1 MHz by block (thermal, flicker, dBc/Hz):")
    for block, (thermal, flicker) in by_block(result.sources).items():
        print(f"  {block}: {phase_noise.dbc(thermal):.1f}, {phase_noise.dbc(flicker):.1f}")
    print("largest sources (stage devices count for all three stages):")
    ranked = sorted(result.sources.items(), key=lambda item: -sum(item[1]))
    for name, (thermal, flicker) in ranked[:8]:
        print(f"  {name}: {phase_noise.dbc(thermal):.1f}, {phase_noise.dbc(flicker):.1f}")
    print("phase noise is an estimate from the impulse sensitivity and .noise, not a noise simulation")
    print(f"dco_dbc_hz = {result.dco_dbc_hz:.2f}")
    print(f"thermal_dbc_hz = {result.thermal_dbc_hz:.2f}")
    print(f"flicker_dbc_hz = {result.flicker_dbc_hz:.2f}")
    print(f"flicker_corner_khz = {result.flicker_corner_hz / 1e3:.1f}")
    print(f"isf_rms = {result.isf_rms:.4f}")
    print(f"isf_dc = {result.isf_dc:.4f}")
    print(f"f_mhz = {result.frequency_hz / 1e6:.2f}")
    print(f"cpu_s = {result.cpu_seconds:.1f}")
    print(f"ngspice CPU: free-running cycle {result.cpu['cycle']:.1f} s, kicks {result.cpu['kicks']:.1f} s, "
          f".noise {result.cpu['noise']:.1f} s")


if __name__ == "__main__":
    main()
