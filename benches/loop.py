#!/usr/bin/env python3
"""Loop bench: block fits at the corner, the settling run, the ten-cycle run and the model beside them."""

import math
import pathlib
import subprocess
import sys
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import run_values, settling as settling_measure, spur, waveform  # noqa: E402
from measure.tdc_decode import Decoder  # noqa: E402
from model import parameters, simulate  # noqa: E402
from benches.shared import CPU_SECONDS, BenchError, T_REF, corner, plain_deck, stop_all  # noqa: E402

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


def bits(prefix, width, value):
    return [(f"{prefix}{i}", (value >> i) & 1) for i in reversed(range(width))]


# DCO fit

def dco_deck(run, codes, dividers=False, deck=None, ratio=False):
    """Frequency of the transistor DCO for each (band, fine) pair, in one run.

    The band search and the fit load dco_out with five kit inverters (benches/loop_dco.sp). One
    point with the real dividers (benches/loop_dco_dividers.sp) then scales the fit.
    """
    deck = deck or ("dco_dividers" if dividers else "dco_fit")
    fit = {"count": len(codes)}
    if dividers:
        fit["ratio"] = int(ratio)
    vectors = {"band": [band for band, _ in codes], "fine": [fine for _, fine in codes]}
    _, values = plain_deck(run, deck, "loop_dco_dividers.sp" if dividers else "loop_dco.sp", fit,
                           vectors=vectors, account="dco_dividers" if dividers else "dco_fit")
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

FRONT_END = f".include {ROOT / 'benches' / 'loop_front_end.spice'}"


def words_from(values, count, vdd):
    return run_values.read_words(values, count, vdd, WORD)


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


def calibrate_tdc(run, slow_cycles=CAL_SLOW, fast_cycles=CAL_FAST):
    ref_start = 5e-9
    edges = slow_cycles + fast_cycles + 1
    switch = ref_start + slow_cycles * T_REF + 12e-9
    stop = ref_start + (edges - 1) * T_REF + 12e-9
    fit = {"ref_start": f"{ref_start:.6e}", "switch": f"{switch:.6e}", "switch_end": f"{switch + 100e-12:.6e}",
           "stop": f"{stop:.6e}", "edges": edges, "first_capture": f"{ref_start + T_REF / 2:.6e}"}
    _, values = plain_deck(run, "tdc_cal", "loop_tdc_calibration.sp", fit, [FRONT_END])
    increments = decode(words_from(values, edges, run["vdd"]))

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
    _, values = plain_deck(run, "settling", "loop_settling.sp", fit, [FRONT_END])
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
    stop = (ALIGN_EDGES + 1.3) * T_REF
    fit = {"stop": f"{stop:.6e}", "edges": ALIGN_EDGES}
    fit.update((f"level_{name}", f"{level:g}") for name, level in code_levels(run, dco["band"], fine))
    _, values = plain_deck(run, "dco_align", "loop_dco_align.sp", fit, [DCO_SIDE])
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
    _, values = plain_deck(run, "ten_cycle", "loop_ten_cycle.sp", fit, [FRONT_END, DCO_SIDE])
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


if __name__ == "__main__":
    sys.exit(main())
