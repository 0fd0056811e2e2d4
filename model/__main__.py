"""Loop figures at one corner: python3 -m model PARAMETERS.toml"""

import argparse
import sys

from . import noise, parameters, simulate
from .transfer import Transfer


def figures(corner, cycles=200):
    transfer = Transfer.of(corner)
    estimate = noise.jitter(corner, transfer)
    plain = noise.jitter(corner, transfer, sources=("fine",), dithered=False)
    trace, settling = simulate.step_response(corner, cycles=cycles)
    errors = [error for _, error in trace.phase_errors()]
    return {
        "plant_gain": corner.plant_gain,
        "kp_gp": corner.kp.value * corner.plant_gain,
        "ki_gp": corner.kp.integral * corner.plant_gain,
        "bandwidth_mhz": transfer.bandwidth() / 1e6,
        "peaking_db": transfer.peaking_db(),
        "phase_margin_deg": transfer.phase_margin_deg(),
        "jitter_ps": estimate.total * 1e12,
        "jitter_dco_ps": estimate.parts["dco"] * 1e12,
        "jitter_tdc_ps": estimate.parts["tdc"] * 1e12,
        "jitter_fine_ps": estimate.parts["fine"] * 1e12,
        "jitter_fine_plain_ps": plain.parts["fine"] * 1e12,
        "step_settle_ns": settling.settle * 1e9 if settling.settled else None,
        "step_final_ps": settling.final * 1e12,
        "step_undershoot_ps": (min(errors) - simulate.T_REF / 64) * 1e12,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model", description=__doc__)
    parser.add_argument("parameters", help="TOML parameter file of one corner")
    parser.add_argument("--cycles", type=int, default=200, help="reference cycles of the step response")
    options = parser.parse_args(argv)
    try:
        corner = parameters.load(options.parameters)
        values = figures(corner, options.cycles)
    except (OSError, parameters.ParameterError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    converter = corner.converter
    print(f"model at corner {corner.name}: B {converter.slow_count:.2f}, G_full {converter.fast_gain:.1f} "
          f"(LSB {converter.lsb * 1e12:.1f} ps), band {corner.band}, fine {corner.fine}, "
          f"K {corner.fine_gain / 1e3:.1f} kHz a code")
    print(f"  g_p {values['plant_gain']:.4f} LSB a code, kp {corner.kp.value:.4g} "
          f"(kp g_p {values['kp_gp']:.4f}), ki {corner.kp.integral:.4g} (ki g_p {values['ki_gp']:.5f})")
    noise_parameters = corner.noise
    if noise_parameters.points:
        shape = (f"the DCO's measured phase noise at {len(noise_parameters.points)} offsets "
                 f"({noise_parameters.dco_dbc_hz:.1f} dBc/Hz at {noise_parameters.offset_hz / 1e6:g} MHz)")
    else:
        shape = (f"DCO phase noise of {noise_parameters.dco_dbc_hz:.1f} dBc/Hz at "
                 f"{noise_parameters.offset_hz / 1e6:g} MHz with a {noise_parameters.flicker_corner_hz / 1e3:g} kHz "
                 f"flicker corner")
    print(f"  jitter is an estimate from {shape}, TDC and fine-code quantisation, 10 kHz to 20 MHz at the "
          f"400 MHz ADC clock; jitter_fine_plain_ps is the fine-code term without the filter's dither")
    if values["step_settle_ns"] is None:
        print(f"  step response does not settle and hold within {options.cycles} cycles")
    for name, value in values.items():
        if name in ("plant_gain", "kp_gp", "ki_gp") or value is None:
            continue
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
