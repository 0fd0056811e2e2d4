#!/usr/bin/env python3
"""Model bench: the loop from reset on the model, fitted to the blocks at this corner."""

import pathlib
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import waveform  # noqa: E402
from model import noise, parameters, reset, sequencer  # noqa: E402
from model.transfer import Transfer  # noqa: E402
from benches import loop  # noqa: E402
from benches.dco_noise import measure_dco_noise  # noqa: E402
from benches.shared import CPU_SECONDS, BenchError, T_REF, corner  # noqa: E402

# The model takes B only to set its ring rate, which its own calibration then reads as the logic
# does, so six slow reads (a sixth of a state) serve. The increment across the switch is dropped,
# so three fast cycles give two reads of B + G_full, each within 1 of about 350.
CAL_SLOW = 6
CAL_FAST = 3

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

    divide = loop.N_DIV

    def __init__(self, run):
        self.run = run
        (unloaded,) = loop.dco_deck(run, [(sequencer.RESET_BAND, SEARCH_FINE)], deck="dco_reset")
        (loaded,) = loop.dco_deck(run, [(sequencer.RESET_BAND, SEARCH_FINE)], dividers=True, ratio=True)
        self.scale = loaded / unloaded
        self.points = {(sequencer.RESET_BAND, SEARCH_FINE): loaded * 1e6}
        self.cubics = {}
        self.table = {}

    def frequency(self, band, fine):
        if band in self.cubics:
            return self.cubics[band].frequency(band, fine)
        if fine == SEARCH_FINE:
            if (band, fine) not in self.points:
                (f_mhz,) = loop.dco_deck(self.run, [(band, fine)], deck=f"dco_band{band}")
                self.points[(band, fine)] = f_mhz * self.scale * 1e6
            return self.points[(band, fine)]
        return self.fit(band).frequency(band, fine)

    def fit(self, band):
        if band not in self.cubics:
            freqs = loop.dco_deck(self.run, [(band, fine) for fine in FIT_FINES], deck=f"dco_fit{band}")
            self.table[band] = [(fine, f * self.scale) for fine, f in zip(FIT_FINES, freqs)]
            self.cubics[band] = parameters.Oscillator.from_points(
                {band: [(fine, f * 1e6) for fine, f in self.table[band]]}, loop.N_DIV)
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


def write_case(run, first, converter, oscillator, measured_noise):
    """The first start's corner as a model case (case.toml in the run folder), so that make model and
    the noise plot can be run on exactly what this bench measured."""
    corner_model = first["corner"]
    band = first["band"]
    points = ", ".join(f"[{fine}, {f:.4f}]" for fine, f in oscillator.table[band])
    lines = [
        f"# {run['name']}, written by benches/model.py from its run at this corner (schematic): the DCO fit",
        "# of the lock band with mmd and div2 as load, the TDC calibration, the gain code of the first",
        "# start from reset and the dco_noise bench at its lock codes",
        f"corner = \"{run['name']}\"",
        "",
        "[dco]",
        f"band = {band}",
        f"fine = {corner_model.fine}",
        "",
        "[dco.points]",
        f"{band} = [{points}]",
        "",
        "[tdc]",
        f"slow_count = {converter.slow_count:.4f}",
        f"fast_gain = {converter.fast_gain:.4f}",
        "",
        "[filter]",
        f"kp_mantissa = {corner_model.kp.mantissa}",
        f"kp_shift = {corner_model.kp.shift}",
    ]
    if measured_noise is not None:
        lines += ["", "[noise]", f"dco_dbc_hz = {measured_noise.dco_dbc_hz:.3f}",
                  f"offset_hz = {measured_noise.offset_hz:g}",
                  f"flicker_corner_hz = {measured_noise.flicker_corner_hz:.1f}"]
        if measured_noise.points:
            pairs = ", ".join(f"[{offset:.6g}, {level:.3f}]" for offset, level in measured_noise.points)
            lines += [f"points = [{pairs}]"]
    path = run["dir"] / "case.toml"
    path.write_text("\n".join(lines) + "\n")
    parameters.load(path)
    print(f"  model case of the first start written to {path}")


def model_bench():
    started = time.process_time()
    run = corner()
    run["netlist"].read_text()
    oscillator = MeasuredOscillator(run)
    tdc = loop.calibrate_tdc(run, CAL_SLOW, CAL_FAST)
    converter = parameters.Converter(tdc["b"], tdc["g_full"])

    print("block benches at this corner (schematic):")
    print(f"  DCO f at band 16, fine 512: {oscillator.points[(16, 512)] / 1e6:.2f} MHz with mmd and div2 as load "
          f"(inverter load scaled by {oscillator.scale:.4f}), divider ratio {loop.DIVIDER_RATIOS[0]:.3f}, "
          f"lowest level of its high phase {loop.DIVIDER_HIGH_LOWS[0]:.2f} of the supply")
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
              f"settled {settle}, final mean error {(result['final'] - loop.SET_POINT) * 1e12:.1f} ps from the set-point")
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

    write_case(run, first, converter, oscillator, measured_noise)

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




def main():
    try:
        return model_bench()
    except (BenchError, waveform.WaveformError, parameters.ParameterError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        for name, seconds in sorted(CPU_SECONDS.items()):
            print(f"  {name}: {seconds / 60:.1f} CPU minutes", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
