#!/usr/bin/env python3
"""Loop and model benches: block fits at the corner, the loop model, the settling run and the ten-cycle run."""

import math
import os
import pathlib
import shutil
import subprocess
import sys
import threading
import time
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import run_values, settling as settling_measure, spur, waveform  # noqa: E402
from measure.tdc_decode import Decoder  # noqa: E402
from model import noise, parameters, reset, sequencer, simulate  # noqa: E402
from model.transfer import Transfer  # noqa: E402
from benches.dco_noise import measure_dco_noise  # noqa: E402

T_REF = 20e-9
SET_POINT = T_REF / 64
N_DIV = 16
F_TARGET_MHZ = 800.0
SETTLE_CYCLES = 200
TEN_CYCLES = 10
# Cycles of the ten-cycle run before the judged ones. The operating point holds the preset codes,
# so the DCO runs at its steady rate from the start. But after reset the logic has neither a
# previous word nor the bank offset, and its first valid read was of the increment ending at the
# third reference edge at tt and the fourth at ss. The bench's decode read 32 to 33 for the first
# increment against 24 to 28 after it, so the first cycles are not judged either way.
WARM_CYCLES = 3
STEP_SETTLING = 1e-9
STEP_TEN = 200e-12
SETTLE_BAND = 20e-12
LOCK_BAND = 50e-12
HOLD_CYCLES = 32
COUNT_TOLERANCE = 3
# the RTL registers, and logs, the read of reference edge j at the falling edge after edge j + 1
RTL_LAG = 1.5
# divider edges of the DCO alone before the ten-cycle run, the last two for the steady period
ALIGN_EDGES = 5

# loop gain against the plant gain g_p, in LSB of drift a cycle for each fine code
KP_TARGET = 0.11
# Every run that holds the TDC ring uses the same time-step control, so calibration and loop
# agree. With the default truncation tolerance the fast ring read 5% slow at a 40 ps maximum
# step against a 10 ps one; trtol=1 holds it within 0.5% at any maximum step.
MAX_STEP = "100p"
# A 1 Tohm shunt on every node (under 2 pA) gives the floating nodes of the dynamic flops a DC
# path. Without it the operating point of the whole loop at ff failed gmin and source stepping,
# and the transient fallback started the bias block near zero current, so the DCO ran 12% slow for
# the first 100 ns.
TRAN_OPTIONS = ".option method=trap klu trtol=1 rshunt=1e12"
# Device bypass saves about a third of the CPU of the runs without the transistor DCO and moved
# no TDC read in the calibration run at tt, but it slowed the 800 MHz DCO by about 9%.
FRONT_END_OPTIONS = TRAN_OPTIONS + " bypass=1"
# Where gmin and source stepping both fail (the whole loop at ff), ngspice falls back to a
# transient operating point that by default runs 10 us of the oscillating loop. 2 ns is enough.
OPERATING_POINT = "optran 1 1 1 100p 2n 0"

HAND_SPICE = ["refrx", "bias", "pfd", "tdc_core", "tdc_count", "dco", "mmd", "div2", "outbuf"]


SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class BenchError(RuntimeError):
    pass


def corner():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not run by the sign-off simulator: " + ", ".join(missing) + " unset")
    return {
        "header": pathlib.Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": pathlib.Path(os.environ["SIGNOFF_NETLIST"]),
        "dir": pathlib.Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "name": os.environ["SIGNOFF_CORNER"],
    }


def deck_head(run, title):
    # the leaves come from the sign-off netlist, the levels above from spice/
    lines = [f"* {title}", f".include {run['header']}", f".include {run['netlist']}"]
    lines += [f".include {ROOT / 'spice' / (name + '.spice')}" for name in HAND_SPICE]
    lines += [f".param vdd={run['vdd']}", "vdd vdd 0 {vdd}", "vss vss 0 0"]
    return lines


def plain_deck(run, name, deck, parameters, includes=()):
    """Runs a deck from benches/ in its own folder, beside the loop_fit.spice that it includes:
    the kit and cells, the hand SPICE, the given includes and the fitted values as .param lines."""
    folder = run["dir"] / name
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f".include {run['header']}", f".include {run['netlist']}"]
    lines += [f".include {ROOT / 'spice' / (block + '.spice')}" for block in HAND_SPICE]
    lines += [f".param vdd={run['vdd']}"]
    lines += [f".param {key}={value}" for key, value in parameters.items()]
    lines += list(includes)
    (folder / "loop_fit.spice").write_text("\n".join(lines) + "\n")
    text = (ROOT / "benches" / deck).read_text().rstrip()
    if not text.endswith(".end"):
        raise BenchError(f"benches/{deck} does not end with .end")
    return ngspice(run, name, text[:-len(".end")].rstrip().splitlines())


CPU_SECONDS = {}
RUNNING = set()
GUARD = threading.Lock()
STOPPING = threading.Event()


def ngspice(run, name, lines, account=None):
    """Runs one deck in its own folder and returns the `name = value` lines it printed."""
    folder = run["dir"] / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines + [".end", ""]))
    # without these ngspice spends about 30 s checking the kit's models
    (folder / ".spiceinit").write_text(SPICEINIT)
    log = folder / f"{name}.log"
    with GUARD:
        if STOPPING.is_set():
            raise BenchError(f"{name} not started, another run failed")
        with open(log, "w") as output:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                                       stderr=subprocess.STDOUT)
        RUNNING.add(process)
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    with GUARD:
        RUNNING.discard(process)
    account = account or name
    CPU_SECONDS[account] = CPU_SECONDS.get(account, 0.0) + usage.ru_utime + usage.ru_stime
    text = log.read_text()
    if process.returncode != 0 or "simulation interrupted" in text.lower():
        raise BenchError(f"ngspice failed in {deck} (exit {process.returncode}): see {log.name}")
    return folder, run_values.read_values(text)


def stop_all():
    """Ends every ngspice run still going, so that a failure costs no more CPU."""
    with GUARD:
        STOPPING.set()
        for process in RUNNING:
            process.kill()


def bits(prefix, width, value):
    return [(f"{prefix}{i}", (value >> i) & 1) for i in reversed(range(width))]


# DCO fit

def dco_deck(run, codes, dividers=False, deck=None, ratio=False):
    """Frequency of the transistor DCO for each (band, fine) pair.

    The band search and the fit load dco_out with five kit inverters, which draw what mmd and div2
    draw, because the dividers make each point about four times slower. One point with the real
    dividers then scales the fit.
    """
    lines = deck_head(run, "DCO frequency at chosen codes")
    lines += [
        "xbias ibias_dco ibias_tdc vdd vss bias",
        "xtdcload ibias_tdc ibias_tdc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5",
        "xdco " + " ".join(f"b{i}" for i in reversed(range(5))) + " "
        + " ".join(f"f{i}" for i in reversed(range(10))) + " vss ibias_dco dco_out vdd vss dco",
    ]
    if dividers:
        lines += ["xmmd dco_out n4 n3 n2 n1 n0 div vdd vss mmd",
                  "xdiv2 dco_out clk2 vdd vss div2", "cclk2 clk2 vss 20f"]
        # the divider drives the PFD and the logic's clock buffer, as in the loop
        lines += ["xpfd vss div vss vss win sgn_raw vdd vss pfd", kit_buffer("div", "clk_div_a")]
    else:
        lines += [f"xload{i} dco_out vss vss vdd vdd load{i} sky130_fd_sc_hd__inv_2" for i in range(5)]
    for name, value in bits("n", 5, N_DIV):
        lines.append(f"r{name} {name} {'vdd' if value else 'vss'} 1k")
    for i in range(5):
        lines.append(f"vb{i} b{i}s 0 0")
        lines.append(f"rb{i} b{i}s b{i} 1k")
    for i in range(10):
        lines.append(f"vf{i} f{i}s 0 0")
        lines.append(f"rf{i} f{i}s f{i} 1k")
    # kick the ring off its balance point
    lines += [".ic v(xdco.ring1)=0", ".option method=trap klu", ".control", "set num_threads=1"]
    for index, (band, fine) in enumerate(codes):
        for i in range(5):
            lines.append(f"alter vb{i} dc={run['vdd'] if (band >> i) & 1 else 0}")
        for i in range(10):
            lines.append(f"alter vf{i} dc={run['vdd'] if (fine >> i) & 1 else 0}")
        lines += [
            f"tran 10p {'80n' if ratio else '40n'} 0 10p",
            "meas tran t_first when v(dco_out)={vdd/2} rise=10",
            "meas tran t_last when v(dco_out)={vdd/2} rise=20",
            f"let f_{index} = 10 / (t_last - t_first) / 1e6",
            f"echo \"f_{index} = $&f_{index}\"",
        ]
        # The divider's period against the DCO's, from its first two edges. The edges are taken at
        # a quarter of the supply and the lowest level of the second high phase is reported
        # beside them, so a runt on the high phase shows without moving the count.
        if ratio:
            lines += [
                "meas tran t_div1 when v(div)={vdd/4} rise=1",
                "meas tran t_div2 when v(div)={vdd/4} rise=2",
                "meas tran t_fall2 when v(div)={vdd/4} fall=2",
                "meas tran t_dco1 when v(dco_out)={vdd/2} rise=10",
                "meas tran t_dco2 when v(dco_out)={vdd/2} rise=26",
                f"let ratio_{index} = 16 * (t_div2 - t_div1) / (t_dco2 - t_dco1)",
                f"echo \"ratio_{index} = $&ratio_{index}\"",
                "let high_from = t_div2 + 300e-12",
                "let high_to = t_fall2 - 300e-12",
                "meas tran high_low min v(div) from=$&high_from to=$&high_to",
                f"let high_low_{index} = high_low / {run['vdd']}",
                f"echo \"high_low_{index} = $&high_low_{index}\"",
            ]
    lines += [".endc"]
    deck = deck or ("dco_dividers" if dividers else "dco_fit")
    folder, values = ngspice(run, deck, lines, account="dco_dividers" if dividers else "dco_fit")
    if ratio:
        for index in range(len(codes)):
            key = f"ratio_{index}"
            if key not in values or abs(values[key] - N_DIV) > 0.05:
                raise BenchError(f"the divider does not divide by {N_DIV} in {deck}: {values.get(key)}")
            DIVIDER_RATIOS.append(values[key])
            if f"high_low_{index}" not in values:
                raise BenchError(f"the divider's high level was not measured in {deck}")
            DIVIDER_HIGH_LOWS.append(values[f"high_low_{index}"])
    result = []
    for index in range(len(codes)):
        key = f"f_{index}"
        if key not in values or not (100 < values[key] < 3000):
            raise BenchError(f"DCO did not oscillate at band {codes[index][0]}, fine {codes[index][1]}")
        result.append(values[key])
    return result


DIVIDER_RATIOS = []
DIVIDER_HIGH_LOWS = []


def fit_dco(run):
    """Picks the band that puts 800 MHz nearest mid fine, and fits f(fine) there."""
    low, high = 0, 31
    while low < high:
        middle = (low + high + 1) // 2
        (f_mid,) = dco_deck(run, [(middle, 512)])
        if f_mid <= F_TARGET_MHZ:
            low = middle
        else:
            high = middle - 1
    candidates = [b for b in (low, low + 1) if b <= 31]
    spans = dco_deck(run, [(b, fine) for b in candidates for fine in (0, 1023)])
    best = None
    for i, band in enumerate(candidates):
        f_low, f_high = spans[2 * i], spans[2 * i + 1]
        if f_low <= F_TARGET_MHZ <= f_high:
            margin = min(F_TARGET_MHZ - f_low, f_high - F_TARGET_MHZ)
            if best is None or margin > best[1]:
                best = (band, margin)
    if best is None:
        raise BenchError(f"no band reaches {F_TARGET_MHZ} MHz at this corner")
    band = best[0]
    fines = [0, 256, 512, 768, 1023]
    freqs = dco_deck(run, [(band, fine) for fine in fines])
    xs = [fine / 1023 for fine in fines]
    coefficients = polyfit(xs, freqs, 3)
    fine = solve_fine(coefficients, F_TARGET_MHZ)
    (loaded,) = dco_deck(run, [(band, fine)], dividers=True)
    scale = loaded / model_frequency(coefficients, fine)
    coefficients = [c * scale for c in coefficients]
    fine = solve_fine(coefficients, F_TARGET_MHZ)
    return {"band": band, "coefficients": coefficients, "fine": fine, "points": list(zip(fines, freqs))}


def polyfit(xs, ys, degree):
    import numpy
    return list(reversed(numpy.polyfit(xs, ys, degree).tolist()))


def model_frequency(coefficients, fine):
    x = fine / 1023
    return sum(c * x ** i for i, c in enumerate(coefficients))


def solve_fine(coefficients, f_mhz):
    best = min(range(1024), key=lambda code: abs(model_frequency(coefficients, code) - f_mhz))
    return best


# Shared front end: reference, receiver, bias, PFD and TDC on transistors

WORD = ([f"cnta{i}" for i in reversed(range(7))] + [f"cntb{i}" for i in reversed(range(7))]
        + [f"ph{i}" for i in reversed(range(7))] + ["sgn"])


def front_end(ref_start):
    return [f".param ref_start={ref_start:.6e}", f".include {ROOT / 'benches' / 'loop_front_end.spice'}"]


def kit_buffer(source, target, cell="sky130_fd_sc_hd__buf_2"):
    return f"xbuf_{target} {source} vss vss vdd vdd {target} {cell}"


def word_measures(capture_times):
    """meas lines that read every word bit at each capture instant."""
    lines = []
    for k, instant in enumerate(capture_times):
        for name in WORD:
            lines.append(f"meas tran w{k}{name} find v({name}) at={instant:.6e}")
            lines.append(f"echo \"w{k}{name} = $&w{k}{name}\"")
    return lines


def words_from(values, count, vdd):
    return run_values.read_words(values, count, vdd, WORD)


def edge_measures(prefix, vector, count, direction="rise"):
    lines = []
    for k in range(1, count + 1):
        lines.append(f"meas tran {prefix}{k} when {vector}={{vdd/2}} {direction}={k}")
        lines.append(f"echo \"{prefix}{k} = $&{prefix}{k}\"")
    return lines


edge_times = run_values.edge_times


def decode(words):
    decoder = Decoder()
    increments = []
    for phases, count_a, count_b, _ in words:
        try:
            increments.append(decoder.step(phases, count_a, count_b))
        except ValueError:
            decoder.phase = None
            increments.append(None)
    return increments


# TDC calibration on transistors: B and G_full at this corner

# B sets the lock point, so its mean is taken over ten slow cycles (a tenth of a state).
# G_full needs far less, and fast cycles are the costly ones.
CAL_SLOW = 12
CAL_FAST = 4
# The model bench takes B only to set the model's ring rate, which the model's own calibration then
# reads as the logic does, so six slow reads (a sixth of a state) serve; the increment across the
# switch is dropped, so three fast cycles give two reads of B + G_full, each within 1 of about 350.
MODEL_CAL_SLOW = 6
MODEL_CAL_FAST = 3


def calibrate_tdc(run, slow_cycles=CAL_SLOW, fast_cycles=CAL_FAST):
    vdd = run["vdd"]
    ref_start = 5e-9
    edges = slow_cycles + fast_cycles + 1
    switch = ref_start + slow_cycles * T_REF + 12e-9
    stop = ref_start + (edges - 1) * T_REF + 12e-9
    captures = [ref_start + k * T_REF + T_REF / 2 for k in range(edges)]
    lines = deck_head(run, "TDC calibration windows on transistors")
    lines += front_end(ref_start)
    lines += [
        f"vcs cs 0 pwl(0 {vdd} {switch:.6e} {vdd} {switch + 100e-12:.6e} 0)",
        f"vcf cf 0 pwl(0 0 {switch:.6e} 0 {switch + 100e-12:.6e} {vdd})",
        kit_buffer("cs", "cal_slow_a"),
        kit_buffer("cf", "cal_fast_a"),
        kit_buffer("vss", "div_a"),
        "xdcoload ibias_dco ibias_dco vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5",
        FRONT_END_OPTIONS,
        ".control",
        "set num_threads=1",
        OPERATING_POINT,
        f"tran 2p {stop:.6e} 0 {MAX_STEP}",
        "meas tran t_src when v(refsrc)={vdd/2} rise=1",
        "meas tran t_in when v(ref_in)={vdd/2} rise=1",
        "meas tran t_out when v(ref)={vdd/2} rise=1",
        "let receiver_ps = (t_out - t_in) * 1e12",
        "echo \"receiver_ps = $&receiver_ps\"",
        "let source_ps = (t_out - t_src) * 1e12",
        "echo \"source_ps = $&source_ps\"",
    ]
    lines += word_measures(captures)
    lines += [".endc"]
    _, values = ngspice(run, "tdc_cal", lines)
    increments = decode(words_from(values, edges, vdd))

    # increment j spans edges j - 1 to j, and the one across the switch is mixed
    slow = [d for d in increments[1:slow_cycles + 1] if d is not None]
    fast = [d for d in increments[slow_cycles + 2:] if d is not None]
    if len(slow) < slow_cycles // 2 or len(fast) < fast_cycles // 2:
        raise BenchError(f"TDC calibration read too few words: {len(slow)} slow, {len(fast)} fast")
    if "receiver_ps" not in values or "source_ps" not in values:
        raise BenchError("reference receiver delay was not measured")
    count_b = sum(slow) / len(slow)
    g_full = sum(fast) / len(fast) - count_b
    # The runs place reference edges from the source, whose mid-swing comes about 100 ps before
    # the pad's because of the source resistance and pad capacitance.
    return {"b": count_b, "g_full": g_full, "receiver_delay": values["receiver_ps"] * 1e-12,
            "source_delay": values["source_ps"] * 1e-12,
            "lsb": T_REF / g_full, "slow": slow, "fast": fast}


# Loop gains

def gain_code(target):
    """Mantissa and shift for mantissa x 2^(shift - 10) nearest the target, mantissa 8 to 15."""
    if not target > 0:
        raise BenchError(f"loop gain {target} is not positive")
    best = None
    for shift in range(16):
        for mantissa in range(8, 16):
            value = mantissa * 2.0 ** (shift - 10)
            error = abs(math.log(value / target))
            if best is None or error < best[0]:
                best = (error, mantissa, shift)
    if best[0] > math.log(1.07):
        raise BenchError(f"loop gain {target:.4g} is outside the register's range")
    return best[1], best[2]


def loop_gains(dco, tdc):
    """The gain code for kp g_p = 0.11, which sets ki g_p to 0.11 (5/8) 2^-6.

    A fine step of one code moves the DCO by K, and so the divider edge by T_ref K / f a cycle,
    which is G_full K / f in LSB.
    """
    slope = fine_slope(dco["coefficients"], dco["fine"])
    plant = tdc["g_full"] * slope / F_TARGET_MHZ
    if not plant > 0:
        raise BenchError(f"plant gain {plant:.4g} LSB a code is not positive")
    gain = parameters.Gain(*gain_code(KP_TARGET / plant))
    return {"plant": plant, "slope_mhz": slope, "kp": (gain.mantissa, gain.shift),
            "kp_value": gain.value, "ki_value": gain.integral}


def fine_slope(coefficients, fine):
    x = fine / 1023
    return sum(i * c * x ** (i - 1) for i, c in enumerate(coefficients) if i) / 1023


# Logic in d_cosim

RELEASE = 1e-9


def logic_parameters(dco, tdc, gains):
    return {
        "BAND": dco["band"], "FINE": dco["fine"],
        "SLOW_COUNT": slow_count_code(tdc["b"]), "FAST_GAIN": round(tdc["g_full"]),
        "KP_MANTISSA": gains["kp"][0], "KP_SHIFT": gains["kp"][1],
        "RELEASE_PS": f"{RELEASE * 1e12:.1f}",
    }


def slow_count_code(count_b):
    # the logic holds B in sixteenths of a state
    return round(16 * count_b)


def compile_logic(folder, top, parameters):
    rtl = sorted((ROOT / "rtl").glob("*.sv"), key=lambda path: (path.name != "mayro_pkg.sv", path.name))
    sources = [str(path) for path in rtl]
    sources += [str(ROOT / "benches" / name) for name in ("loop_dco_model.v", "loop_logic_probe.v")]
    if top != "loop_logic_probe":
        sources.append(str(ROOT / "benches" / f"{top}.v"))
    output = folder / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(output)]
    command += [f"-P{top}.{name}={value}" for name, value in parameters.items()]
    result = subprocess.run(command + sources, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError("iverilog failed:\n" + result.stdout + result.stderr)
    return output.name


def read_log(path, columns):
    """Rows of numbers a Verilog bench wrote; rows with unknown values are allowed only before reset ends."""
    if not path.exists():
        raise BenchError(f"the logic wrote no {path.name}")
    rows = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) != columns:
            raise BenchError(f"{path.name}: garbled line {line!r}")
        if any(field.lower() in ("x", "z") for field in fields):
            if rows:
                raise BenchError(f"{path.name}: unknown value after reset in {line!r}")
            continue
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise BenchError(f"{path.name}: garbled line {line!r}") from None
    return rows


def phase_errors(values):
    """(reference edge, divider minus reference) at the PFD's inputs, for every reference edge with a divider edge."""
    return run_values.paired_errors(edge_times(values, "tr"), edge_times(values, "td"), T_REF)


def settle_time(errors, start):
    """Time from the first divider edge until the 16-cycle mean error stays within 20 ps of its final value."""
    try:
        final, cycle, means = settling_measure.settle_cycle([error for _, error in errors], SETTLE_BAND)
    except waveform.WaveformError as error:
        raise BenchError(f"settling run: {error}") from None
    return final, errors[cycle][0] - start, means.tolist()


# Settling run: refrx, bias, pfd, tdc_core and tdc_count on transistors, DCO and dividers behavioural

def settling_run(run, dco, tdc, gains):
    ref_start = 5e-9
    stop = ref_start + (SETTLE_CYCLES + 0.5) * T_REF
    ref_edge = ref_start + 0.5e-9 + tdc["source_delay"]
    # d_cosim's output delay, the bridge and the kit buffer add about 190 ps to the divider path
    first_edge = ref_edge + SET_POINT + STEP_SETTLING - 190e-12
    folder = run["dir"] / "settling"
    folder.mkdir(parents=True, exist_ok=True)
    coefficients = dco["coefficients"]
    verilog = logic_parameters(dco, tdc, gains)
    verilog.update({
        "F0_MHZ": f"{coefficients[0]:.6f}", "F1_MHZ": f"{coefficients[1]:.6f}",
        "F2_MHZ": f"{coefficients[2]:.6f}", "F3_MHZ": f"{coefficients[3]:.6f}",
        "FIRST_EDGE_PS": f"{first_edge * 1e12:.3f}",
    })
    compile_logic(folder, "loop_settle_top", verilog)
    fit = {"ref_start": f"{ref_start:.6e}", "stop": f"{stop:.6e}", "cycles": SETTLE_CYCLES}
    _, values = plain_deck(run, "settling", "loop_settling.sp", fit, front_end(ref_start)[1:])
    errors = phase_errors(values)
    if len(errors) < SETTLE_CYCLES - 2:
        raise BenchError(f"settling run paired {len(errors)} edges, {SETTLE_CYCLES} expected")
    initial = errors[0][1] - SET_POINT
    final, settle, means = settle_time(errors, errors[0][0])
    codes = read_log(folder / "codes.log", 3)
    reads = rtl_reads(read_log(folder / "reads.log", 4), errors[0][0])
    return {"initial": initial, "final": final, "settle": settle, "errors": errors, "means": means,
            "codes": codes, "reads": reads}


# Ten-cycle run: every analog block on transistors, started in lock

CODES = ([f"band{i}" for i in reversed(range(5))] + [f"fine{i}" for i in reversed(range(10))]
         + [f"n{i}" for i in reversed(range(5))])


def code_levels(run, band, fine):
    """The voltage of each code bit that the logic drives, for the preset band and fine."""
    levels = dict(bits("band", 5, band) + bits("fine", 10, fine) + bits("n", 5, N_DIV))
    return [(name, run["vdd"] * levels[name]) for name in CODES]


DCO_SIDE = f".include {ROOT / 'benches' / 'loop_dco_side.spice'}"


def dco_align(run, dco, fine):
    """Divider edges of the transistor DCO and its loads alone, at the preset codes.

    The fit loads the DCO with inverters and measures it 10 to 20 cycles after it starts, so it
    misses the DCO under the ten-cycle run's load by up to 1.4%. This run holds the same DCO,
    dividers, output path and code buffers as the ten-cycle run, with the same time-step
    control, and leaves out the front end, whose only tie to the DCO is the bias block's mirror
    gate. It costs about a fifth of a cycle of the whole deck.
    """
    lines = deck_head(run, "DCO and its loads at the preset codes, as the ten-cycle run holds them")
    lines += [
        "xbias ibias_dco ibias_tdc vdd vss bias",
        "xtdcload ibias_tdc ibias_tdc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5",
    ]
    lines += [f"v{name} {name}_b 0 {level:g}" for name, level in code_levels(run, dco["band"], fine)]
    lines.append(DCO_SIDE)
    stop = (ALIGN_EDGES + 1.3) * T_REF
    lines += [TRAN_OPTIONS, ".control", "set num_threads=1", OPERATING_POINT,
              f"tran 2p {stop:.6e} 0 {MAX_STEP}"]
    lines += edge_measures("td", "v(div_a)", ALIGN_EDGES)
    lines += [".endc"]
    _, values = ngspice(run, "dco_align", lines)
    divs = edge_times(values, "td")[:ALIGN_EDGES]
    if len(divs) < ALIGN_EDGES:
        raise BenchError(f"the transistor DCO and divider gave {len(divs)} edges in {stop * 1e9:.0f} ns")
    return divs


def ten_cycle_run(run, dco, tdc, gains):
    """Every analog block on transistors, started in lock with the divider 200 ps late.

    The DCO and its loads alone first give the divider's steady period at the fitted fine. The
    preset fine is corrected to 800 MHz, the divider edges are moved by the period change, and
    the reference is placed against the second of them.
    """
    divs = dco_align(run, dco, dco["fine"])
    period = (divs[-1] - divs[-3]) / 2
    f_loaded = N_DIV / period / 1e6
    if abs(f_loaded / F_TARGET_MHZ - 1) > 0.02:
        raise BenchError(f"the loaded DCO runs at {f_loaded:.2f} MHz at the fitted fine {dco['fine']}, "
                         "more than 2% from the fit")
    correction = round((F_TARGET_MHZ - f_loaded) / gains["slope_mhz"])
    fine = dco["fine"] + correction
    if not 0 <= fine <= 1023:
        raise BenchError(f"the loaded DCO runs at {f_loaded:.2f} MHz, beyond the fine range of band {dco['band']}")
    new_period = N_DIV / ((f_loaded + correction * gains["slope_mhz"]) * 1e6)

    # reference edges that lead divider edge 2, and every one after it, by the set-point plus 200 ps
    anchor = divs[1] + 2 * (new_period - period)
    first_ref = anchor - SET_POINT - STEP_TEN
    ref_start = first_ref - 0.5e-9 - tdc["source_delay"]
    # one more edge and its falling edge bring the RTL's read of the last word into its log
    edges = WARM_CYCLES + TEN_CYCLES + 2
    stop = first_ref + (WARM_CYCLES + TEN_CYCLES + RTL_LAG + 0.2) * T_REF
    measure_from = first_ref + WARM_CYCLES * T_REF
    captures = [first_ref + k * T_REF + T_REF / 2 for k in range(edges)]
    folder = run["dir"] / "ten_cycle"
    folder.mkdir(parents=True, exist_ok=True)
    compile_logic(folder, "loop_logic_probe", dict(logic_parameters(dco, tdc, gains), FINE=fine))
    fit = {"ref_start": f"{ref_start:.6e}", "stop": f"{stop:.6e}", "ref_edges": edges,
           "div_edges": edges + 4, "adc_edges": 8 * (edges + 3), "first_capture": f"{captures[0]:.6e}",
           "measure_from": f"{measure_from:.6e}"}
    fit.update((f"level_{name}", f"{level:g}") for name, level in code_levels(run, dco["band"], fine))
    _, values = plain_deck(run, "ten_cycle", "loop_ten_cycle.sp", fit, front_end(ref_start)[1:] + [DCO_SIDE])
    if "power_mw" not in values:
        raise BenchError("supply power of the ten-cycle run was not measured")
    errors = phase_errors(values)
    # the divider edge that the alignment run predicted, against the one measured
    ref, error = min(errors, key=lambda pair: abs(pair[0] - first_ref))
    first_div = ref + error
    words = words_from(values, edges, run["vdd"])
    codes = read_log(folder / "codes.log", 3)
    reads = read_log(folder / "reads.log", 4)
    return {"reads": reads, "period": period, "f_loaded": f_loaded, "fine": fine, "slope_mhz": gains["slope_mhz"],
            "errors": errors, "words": words, "div_offset": first_div - anchor,
            "increments": decode(words), "codes": codes, "power_mw": values["power_mw"],
            "adc_edges": edge_times(values, "ta"), "captures": captures, "first_ref": first_ref}


# Loop model against the settling run

def fitted_corner(run, dco, tdc, gains):
    """The loop model with the fits and gains of the transistor runs."""
    oscillator = parameters.Oscillator({dco["band"]: tuple(c * 1e6 for c in dco["coefficients"])}, N_DIV)
    return parameters.Corner(run["name"], oscillator, parameters.Converter(tdc["b"], tdc["g_full"]),
                             dco["band"], dco["fine"], parameters.Gain(*gains["kp"]))


def model_agreement(corner, settling):
    """The model's step response from the settling run's own first error, cycle by cycle beside it.

    The decode reads only once it has learned the bank offset, which depends on where the ring stands
    after reset (edge 2 at tt and ss, edge 4 at ff in the whole runs), so the model starts reading
    where the run did.
    """
    measured = [error for _, error in settling["errors"]]
    good = [edge for edge, (_, _, read_good) in sorted(settling["reads"].items()) if read_good]
    if not good:
        raise BenchError("the settling run's logic made no good read")
    loop = simulate.Loop(corner, measured[0], first_read=good[0])
    trace = loop.run(len(measured) + 2)
    modelled = [error for _, error in trace.phase_errors()][:len(measured)]
    if len(modelled) < len(measured):
        raise BenchError(f"the model paired {len(modelled)} edges against the run's {len(measured)}")
    try:
        percent, cycle = settling_measure.step_error_pct(measured, modelled, settling["initial"])
    except waveform.WaveformError as error:
        raise BenchError(f"model against the settling run: {error}") from None
    return {"percent": percent, "cycle": cycle, "measured": measured, "modelled": modelled,
            "first_read": good[0]}


# Model bench: the loop from reset on the model, fitted to the blocks at this corner

SEARCH_FINE = 512
FIT_FINES = [0, 256, 512, 768, 1023]
TARGET_BANDWIDTH_MHZ = 2.0

DCO_NOISE_BENCH = measure_dco_noise


class MeasuredOscillator:
    """The transistor DCO at this corner, measured band by band as the model first asks for it.

    The band search reads f at fine 512 alone, and a band where the loop closes gets five fine
    codes and a cubic. Every point is taken with the inverter load and scaled by the ratio of one
    point with the real mmd and div2 as load, as in the loop bench's fit.
    """

    divide = N_DIV

    def __init__(self, run):
        self.run = run
        (unloaded,) = dco_deck(run, [(sequencer.RESET_BAND, SEARCH_FINE)], deck="dco_reset")
        (loaded,) = dco_deck(run, [(sequencer.RESET_BAND, SEARCH_FINE)], dividers=True, ratio=True)
        self.scale = loaded / unloaded
        self.points = {(sequencer.RESET_BAND, SEARCH_FINE): loaded * 1e6}
        self.cubics = {}
        self.table = {}

    def frequency(self, band, fine):
        if band in self.cubics:
            return self.cubics[band].frequency(band, fine)
        if fine == SEARCH_FINE:
            if (band, fine) not in self.points:
                (f_mhz,) = dco_deck(self.run, [(band, fine)], deck=f"dco_band{band}")
                self.points[(band, fine)] = f_mhz * self.scale * 1e6
            return self.points[(band, fine)]
        return self.fit(band).frequency(band, fine)

    def fit(self, band):
        if band not in self.cubics:
            freqs = dco_deck(self.run, [(band, fine) for fine in FIT_FINES], deck=f"dco_fit{band}")
            self.table[band] = [(fine, f * self.scale) for fine, f in zip(FIT_FINES, freqs)]
            self.cubics[band] = parameters.Oscillator.from_points(
                {band: [(fine, f * 1e6) for fine, f in self.table[band]]}, N_DIV)
        return self.cubics[band]


def dco_noise(run, band, fine):
    """Device noise of the transistor DCO at the lock codes, or None while its bench is missing."""
    if DCO_NOISE_BENCH is None:
        return None
    result = DCO_NOISE_BENCH(run["header"], run["netlist"], band, fine, run["dir"] / "dco_noise")
    CPU_SECONDS["dco_noise"] = result.cpu_seconds
    return parameters.Noise(**result)


def start_figures(oscillator, converter, start):
    """The lock codes and calibrated gains of one start from reset, with its settling."""
    trace, logic = start.trace, start.startup.logic
    band = trace.bands[-1]
    cubic = oscillator.fit(band)
    lock_fine = cubic.lock_fine(band)
    corner = parameters.Corner(f"start {start.divider_phase:g}, {start.ring_start:g}", cubic, converter, band,
                               round(lock_fine), start.startup.gain)
    return {
        "divider_phase": start.divider_phase, "ring_start": start.ring_start, "settle": start.settle,
        "lock_time": None if logic.lock_cycle is None else (logic.lock_cycle + reset.RESET_SYNC_CYCLES) * T_REF,
        "final": start.settling.final, "corner": corner, "band": band, "lock_fine": lock_fine,
        "plant_sums": logic.plant_sums, "cal_fail": logic.cal_fail, "band_steps": logic.band_steps,
        "slow_code": logic.slow_count, "fast_code": logic.fast_gain,
        "steps": {name: trace.entered(state) for state, name in sequencer.STATE_NAMES.items()},
    }


def model_bench():
    started = time.process_time()
    run = corner()
    run["netlist"].read_text()
    oscillator = MeasuredOscillator(run)
    tdc = calibrate_tdc(run, MODEL_CAL_SLOW, MODEL_CAL_FAST)
    converter = parameters.Converter(tdc["b"], tdc["g_full"])

    print("block benches at this corner (schematic):")
    print(f"  DCO f at band 16, fine 512: {oscillator.points[(16, 512)] / 1e6:.2f} MHz with mmd and div2 as load "
          f"(inverter load scaled by {oscillator.scale:.4f}), divider ratio {DIVIDER_RATIOS[0]:.3f}, "
          f"lowest level of its high phase {DIVIDER_HIGH_LOWS[0]:.2f} of the supply")
    print(f"  TDC B {tdc['b']:.2f}, G_full {tdc['g_full']:.2f}, LSB {tdc['lsb'] * 1e12:.1f} ps")

    model_started = time.process_time()
    starts = [start_figures(oscillator, converter, start) for start in reset.run(oscillator, converter)]
    model_seconds = time.process_time() - model_started
    for band in sorted(oscillator.table):
        points = ", ".join(f"{fine}: {f:.2f}" for fine, f in oscillator.table[band])
        print(f"  DCO band {band}, MHz at fine codes {points}")
    searched = sorted(band for band, fine in oscillator.points if fine == SEARCH_FINE)
    print(f"  DCO bands read at fine 512 by the band search: {searched}")

    print(f"model from reset, {reset.CYCLES} cycles from each of {len(starts)} starts (divider phase in "
          f"DCO cycles over N, ring start in states):")
    figures = []
    for result in starts:
        corner_model = result["corner"]
        transfer = Transfer.of(corner_model)
        measured_gain = [value / 65536 for value in result["plant_sums"]]
        steps = ", ".join(f"{name} {cycle}" for name, cycle in result["steps"].items() if cycle is not None)
        print(f"  divider phase {result['divider_phase']:g}, ring {result['ring_start']:g}: band {result['band']}, "
              f"lock fine {result['lock_fine']:.1f}, "
              f"band steps {result['band_steps']}, B {result['slow_code'] / 16:.4g}, G_full {result['fast_code']}, "
              f"cal_fail {int(result['cal_fail'])}")
        lock = "no lock" if result["lock_time"] is None else f"lock at {result['lock_time'] * 1e6:.2f} us"
        print(f"    steps entered at cycle: {steps}; {lock}")
        print(f"    g_p {corner_model.plant_gain:.4f} LSB a code, measured by the gain calibration as "
              f"{', '.join(f'{g:.4f}' for g in measured_gain)}; kp {corner_model.kp.value:.4g} "
              f"(kp g_p {corner_model.kp.value * corner_model.plant_gain:.4f}), ki {corner_model.kp.integral:.4g} "
              f"(ki g_p {corner_model.kp.integral * corner_model.plant_gain:.5f})")
        try:
            bandwidth, peaking = transfer.bandwidth(), transfer.peaking_db()
            margin = transfer.phase_margin_deg()
        except parameters.ParameterError as error:
            raise BenchError(f"closed loop after calibration: {error}") from None
        estimate = noise.jitter(corner_model, transfer, sources=("tdc", "fine"))
        settle = "does not settle and hold" if result["settle"] is None else f"{result['settle'] * 1e6:.2f} us"
        print(f"    bandwidth {bandwidth / 1e6:.3f} MHz, peaking {peaking:.3f} dB, phase margin {margin:.1f} deg, "
              f"settled {settle}, final mean error {(result['final'] - SET_POINT) * 1e12:.1f} ps from the set-point")
        figures.append({"bandwidth": bandwidth, "peaking": peaking, "settle": result["settle"],
                        "tdc": estimate.parts["tdc"], "fine": estimate.parts["fine"], "result": result})

    # the DCO's device noise, where its bench has run
    first = starts[0]
    measured_noise = dco_noise(run, first["band"], first["corner"].fine)
    jitter_total = None
    if measured_noise is not None:
        noisy = parameters.Corner(first["corner"].name, first["corner"].oscillator, converter, first["band"],
                                  first["corner"].fine, first["corner"].kp, measured_noise)
        estimate = noise.jitter(noisy)
        jitter_total = estimate.total
        figures[0]["dco"] = estimate.parts["dco"]

    cpu = time.process_time() - started + sum(CPU_SECONDS.values())
    print("CPU time:")
    for name, seconds in sorted(CPU_SECONDS.items()):
        print(f"  {name}: {seconds / 60:.2f} CPU minutes")
    print(f"  model and bench script: {time.process_time() - started:.1f} CPU seconds, of which the "
          f"{len(starts)} starts from reset {model_seconds:.1f}, without the DCO decks they called")
    print("jitter is an estimate of the 400 MHz ADC clock from 10 kHz to 20 MHz: TDC quantisation from the "
          "fitted LSB and the fine-code step from the fitted DCO, each first-order shaped (the TDC by its ring, the "
          "fine code by the filter's dither) and filtered by the loop")
    if jitter_total is None:
        print("  the DCO's device noise has not been measured at this corner, so jitter_ps and jitter_dco_ps "
              "are not printed")

    widest = max(figures, key=lambda item: abs(item["bandwidth"] / 1e6 - TARGET_BANDWIDTH_MHZ))
    print(f"bandwidth_mhz = {widest['bandwidth'] / 1e6:.4f}")
    print(f"peaking_db = {max(item['peaking'] for item in figures):.4f}")
    settles = [item["settle"] for item in figures]
    worst, median = reset.worst_and_median(settles)
    if median is not None:
        print(f"  settle from reset, median of the starts that settled: {median * 1e6:.3f} us")
    if worst is not None:
        print(f"settle_us = {worst * 1e6:.3f}")
    else:
        print(f"  {settles.count(None)} of {len(settles)} starts did not settle within 20 ps and hold "
              f"{reset.HOLD_CYCLES} cycles, so settle_us is not printed")
    locks = [item["result"]["lock_time"] for item in figures]
    if all(value is not None for value in locks):
        print(f"lock_us = {max(locks) * 1e6:.3f}")
    print(f"jitter_tdc_ps = {max(item['tdc'] for item in figures) * 1e12:.3f}")
    print(f"jitter_fine_ps = {max(item['fine'] for item in figures) * 1e12:.3f}")
    if jitter_total is not None:
        print(f"jitter_dco_ps = {figures[0]['dco'] * 1e12:.3f}")
        print(f"jitter_ps = {jitter_total * 1e12:.3f}")
    print(f"cal_fail = {int(any(item['result']['cal_fail'] for item in figures))}")
    print(f"cpu_minutes = {cpu / 60:.2f}")
    return 0


# Verdicts and figures

def judge_settling(settling):
    """The 16-cycle mean settles within 20 ps of its final value, holds there, and ends within
    50 ps of the set-point. A loop that never acts ends 1 ns away and fails the last test."""
    errors = settling["errors"]
    held = settling["settle"] is not None and \
        settling["settle"] <= errors[-1][0] - errors[0][0] - HOLD_CYCLES * T_REF
    near = abs(settling["final"] - SET_POINT) <= LOCK_BAND
    return held and near


def rtl_reads(log, first_ref):
    """The RTL's decoded reads by reference edge index."""
    reads = {}
    for time_ps, increment, valid, good in log:
        j = round((time_ps * 1e-12 - first_ref) / T_REF - RTL_LAG)
        if j >= 0:
            reads[j] = (int(increment), bool(valid), bool(good))
    return reads


def judge_ten_cycles(ten, tdc):
    """Right count: after the warm cycles every word is readable, the bench's decode and the RTL's
    agree within 3 counts, and each increment is within 3 of B + G_full dt / T_ref for its window.
    Right sign: fine moves the way the step asks, and the error shrinks."""
    errors = dict((round(ref * 1e12), error) for ref, error in ten["errors"])
    reads = rtl_reads(ten["reads"], ten["first_ref"])
    unreadable, disagree, count_misses, checked, worst = 0, 0, 0, 0, 0.0
    for j in range(WARM_CYCLES + 1, WARM_CYCLES + TEN_CYCLES + 1):
        increment = ten["increments"][j]
        rtl = reads.get(j)
        if increment is None or rtl is None or not (rtl[1] and rtl[2]):
            unreadable += 1
            continue
        if abs(rtl[0] - increment) > COUNT_TOLERANCE:
            disagree += 1
        # the window of interval j is the one opened at reference edge j - 1
        ref = ten["first_ref"] + (j - 1) * T_REF
        key = min(errors, key=lambda edge: abs(edge - ref * 1e12)) if errors else None
        if key is None or abs(key - ref * 1e12) > 2000:
            unreadable += 1
            continue
        expected = tdc["b"] + tdc["g_full"] * abs(errors[key]) / T_REF
        worst = max(worst, abs(increment - expected))
        checked += 1
        if abs(increment - expected) > COUNT_TOLERANCE:
            count_misses += 1

    # the measured cycles, with the divider placed 200 ps late from the first reference edge
    measured = ten["first_ref"] + WARM_CYCLES * T_REF
    stepped = [(ref, error) for ref, error in ten["errors"] if ref >= measured - T_REF / 2]
    if len(stepped) < TEN_CYCLES:
        raise BenchError(f"the ten-cycle run paired only {len(stepped)} edges after the step")
    first_error = stepped[0][1] - SET_POINT
    last_error = stepped[-1][1] - SET_POINT

    # The DCO under the front end's load runs some tenths of a percent off the frequency
    # measured before the reference starts, so the divider drifts from the first cycle. The
    # correction is judged from the drift that the fine codes should give: the observed drift a
    # cycle must follow it (a straight-line fit with a slope of at least one half), and on the
    # whole it must push the divider toward the set-point. The log at edge k holds the fine code
    # of the cycle that ends there.
    rows = {round((row[0] * 1e-12 - ten["first_ref"]) / T_REF): row[2] for row in ten["codes"]}
    pairs, push = [], 0.0
    for (earlier_ref, earlier), (later_ref, later) in zip(stepped, stepped[1:]):
        k = round((later_ref - ten["first_ref"]) / T_REF)
        if k in rows:
            expected = -(rows[k] - ten["fine"]) * ten["slope_mhz"] / F_TARGET_MHZ * T_REF
            pairs.append((expected, later - earlier))
            push += expected * (earlier - SET_POINT)
    fines = [rows[k] for k in sorted(rows) if k > WARM_CYCLES]
    response = response_slope(pairs)
    right_sign = response is not None and response >= 0.5 and push < 0
    right_count = checked >= TEN_CYCLES - 2 and unreadable == 0 and disagree == 0 and count_misses == 0
    return {"right_count": right_count, "checked": checked, "unreadable": unreadable,
            "disagree": disagree, "worst_count_error": worst, "right_sign": right_sign,
            "first_error": first_error, "last_error": last_error, "response": response,
            "fine_max": max(fines) if fines else -1, "fine_min": min(fines) if fines else -1}


def response_slope(pairs):
    """Least-squares slope of observed against expected drift, or None when fine never moved."""
    if len(pairs) < 3:
        return None
    xs, ys = zip(*pairs)
    mean_x, mean_y = sum(xs) / len(xs), sum(ys) / len(ys)
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        return None
    return sum((x - mean_x) * (y - mean_y) for x, y in pairs) / spread


def print_cpu():
    total = sum(CPU_SECONDS.values())
    for name, seconds in sorted(CPU_SECONDS.items()):
        print(f"  {name}: {seconds / 60:.1f} CPU minutes")
    print(f"  all runs: {total / 60:.1f} CPU minutes")
    return total


def main():
    try:
        run = corner()
        run["netlist"].read_text()
        dco = fit_dco(run)
        tdc = calibrate_tdc(run)
        gains = loop_gains(dco, tdc)
        # the two runs share nothing, so each gets its own ngspice and core, and the first
        # failure ends both
        with ThreadPoolExecutor(2) as pool:
            jobs = [pool.submit(settling_run, run, dco, tdc, gains),
                    pool.submit(ten_cycle_run, run, dco, tdc, gains)]
            done, _ = wait(jobs, return_when=FIRST_EXCEPTION)
            failed = [job.exception() for job in done if job.exception()]
            if failed:
                stop_all()
                raise failed[0]
            settling, ten = (job.result() for job in jobs)
        verdict = judge_ten_cycles(ten, tdc)
        spur_dbc = spur.reference_spur_dbc(ten["adc_edges"][-8 * (TEN_CYCLES - 2):], 1 / T_REF)
        agreement = model_agreement(fitted_corner(run, dco, tdc, gains), settling)
    except (BenchError, waveform.WaveformError, parameters.ParameterError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        print("CPU time of the runs so far:", file=sys.stderr)
        for name, seconds in sorted(CPU_SECONDS.items()):
            print(f"  {name}: {seconds / 60:.1f} CPU minutes", file=sys.stderr)
        return 1

    settled = judge_settling(settling)
    locked = settled and verdict["right_count"] and verdict["right_sign"]

    print("block fits at this corner (schematic):")
    print(f"  preset band {dco['band']}, fine {dco['fine']}, fit points {dco['points']}")
    print(f"  TDC B {tdc['b']:.2f}, G_full {tdc['g_full']:.2f}, LSB {tdc['lsb'] * 1e12:.1f} ps, "
          f"receiver delay {tdc['receiver_delay'] * 1e12:.1f} ps ({tdc['source_delay'] * 1e12:.1f} ps from the source)")
    print(f"  plant gain {gains['plant']:.4f} LSB a code ({gains['slope_mhz'] * 1e3:.1f} kHz a code), "
          f"kp {gains['kp_value']:.4g} (kp g_p {gains['kp_value'] * gains['plant']:.3f}), "
          f"ki {gains['ki_value']:.4g} (ki g_p {gains['ki_value'] * gains['plant']:.5f})")
    print(f"settling run ({SETTLE_CYCLES} cycles, front end on transistors, behavioural DCO and dividers):")
    print(f"  initial error {settling['initial'] * 1e12:.1f} ps from the set-point, "
          f"final {(settling['final'] - SET_POINT) * 1e12:.1f} ps from it, settled and held {settled}")
    print(f"ten-cycle run (every analog block on transistors, {WARM_CYCLES} warm cycles):")
    print(f"  loaded DCO at the fitted fine {dco['fine']}: {ten['f_loaded']:.2f} MHz, preset fine {ten['fine']}, "
          f"first divider edge {ten['div_offset'] * 1e12:.1f} ps from the alignment run's prediction")
    print(f"  first error {verdict['first_error'] * 1e12:.1f} ps, last {verdict['last_error'] * 1e12:.1f} ps, "
          f"drift against the fine codes' drift {verdict['response']}, "
          f"increments checked {verdict['checked']}, unreadable {verdict['unreadable']}, "
          f"bench and RTL apart {verdict['disagree']}, worst count error {verdict['worst_count_error']:.2f}, "
          f"fine {verdict['fine_min']} to {verdict['fine_max']}, right count {verdict['right_count']}, "
          f"right sign {verdict['right_sign']}")
    worst = agreement["cycle"]
    print(f"loop model beside the settling run (same fits, gains, first error and first good read, at edge "
          f"{agreement['first_read']}, {len(agreement['measured'])} cycles):")
    print(f"  largest gap at cycle {worst}: run {(agreement['measured'][worst] - SET_POINT) * 1e12:.1f} ps, "
          f"model {(agreement['modelled'][worst] - SET_POINT) * 1e12:.1f} ps from the set-point")
    print("CPU time of the runs:")
    total = print_cpu()

    print(f"locked = {1 if locked else 0}")
    if settling["settle"] is not None:
        print(f"settle_ns = {settling['settle'] * 1e9:.2f}")
    print(f"settle_final_ps = {settling['final'] * 1e12:.2f}")
    print(f"step_error_pct = {agreement['percent']:.2f}")
    print(f"spur_dbc = {spur_dbc:.2f}")
    print(f"power_mw = {ten['power_mw']:.3f}")
    print(f"count_error_lsb = {verdict['worst_count_error']:.3f}")
    print(f"cpu_minutes = {total / 60:.2f}")
    return 0


def model_main():
    try:
        return model_bench()
    except (BenchError, waveform.WaveformError, parameters.ParameterError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        for name, seconds in sorted(CPU_SECONDS.items()):
            print(f"  {name}: {seconds / 60:.1f} CPU minutes", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(model_main() if sys.argv[1:] == ["--model"] else main())
