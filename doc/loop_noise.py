#!/usr/bin/env python3
"""Phase noise of the ADC clock by source, from the loop model (writes doc/loop_noise.png)."""

import pathlib
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import noise, parameters  # noqa: E402
from model.parameters import F_REF  # noqa: E402

LABELS = {"dco": "DCO device noise", "tdc": "TDC quantisation", "fine": "fine-code step"}


def main():
    if len(sys.argv) not in (2, 3):
        raise SystemExit("usage: doc/loop_noise.py CASE.toml [RUN]")
    case = pathlib.Path(sys.argv[1])
    corner = parameters.load(case)
    f = noise.offsets()
    spectra = noise.timing_spectra(corner, f)
    estimate = noise.jitter(corner)

    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=110)
    f0 = corner.oscillator.divide * F_REF
    free = 2 * noise.dco_free_running(corner.noise, f) / (2 * 3.141592653589793 * f0) ** 2
    axis.semilogx(f, noise.adc_phase_noise_dbc(corner, free), color="0.6", linewidth=0.8,
                  linestyle="--", label="DCO free-running")
    for name, spectrum in spectra.items():
        label = f"{LABELS[name]}, {estimate.parts[name] * 1e12:.1f} ps"
        axis.semilogx(f, noise.adc_phase_noise_dbc(corner, spectrum), linewidth=1.0, label=label)
    total = sum(spectra.values())
    axis.semilogx(f, noise.adc_phase_noise_dbc(corner, total), color="k", linewidth=1.2,
                  label=f"total, {estimate.total * 1e12:.1f} ps rms")
    axis.set_xlim(f[0], f[-1])
    axis.set_ylim(-150, -60)
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L(f) at 400 MHz (dBc/Hz)")
    commit = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True, check=True).stdout.strip()
    source = sys.argv[2] if len(sys.argv) == 3 else f"case {case.name} at commit {commit}"
    axis.set_title(f"ADC clock phase noise at {corner.name}, model estimate\n({source})", fontsize=8)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=6.5, loc="lower left")
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "loop_noise.png")


if __name__ == "__main__":
    main()
