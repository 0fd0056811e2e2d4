#!/usr/bin/env python3
"""Datasheet plots from the sign-off simulator's run folders: DCO tuning curves and the lock transient."""

import pathlib
import re
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
BAND = re.compile(r"band\s+(\d+)\s+f_fine0_mhz\s+([-+0-9.eE]+)\s+f_fine1023_mhz\s+([-+0-9.eE]+)")
EDGE = re.compile(r"^(t[rd])(\d+)\s*=\s*([-+0-9.eE]+)\s*$")


def read_bands(log):
    bands = []
    for line in log.read_text().splitlines():
        match = BAND.search(line)
        if match:
            bands.append((int(match.group(1)), float(match.group(2)), float(match.group(3))))
    if len(bands) != 32:
        raise SystemExit(f"{log}: {len(bands)} bands found, 32 expected")
    return bands


def tuning(folder, output, run):
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=110)
    for temperature, color in (("-40", "tab:blue"), ("125", "tab:red")):
        bands = read_bands(folder / f"tt_temp_{temperature}" / "run.log")
        for band, low, high in bands:
            label = f"{temperature} C" if band == 0 else None
            axis.plot([0, 1023], [low, high], color=color, linewidth=0.7, label=label)
    axis.axhspan(600, 800, color="tab:green", alpha=0.12, label="600 to 800 MHz")
    axis.set_xlabel("fine code")
    axis.set_ylabel("DCO frequency (MHz)")
    axis.set_title(f"DCO bands at tt, schematic, dco bench\n({run})", fontsize=8)
    axis.legend(loc="upper left", fontsize=7)
    figure.tight_layout()
    figure.savefig(output)


def lock_transient(folder, output, run):
    edges = {"tr": {}, "td": {}}
    for line in (folder / "settling.log").read_text().splitlines():
        match = EDGE.match(line.strip())
        if match:
            edges[match.group(1)][int(match.group(2))] = float(match.group(3))
    refs = [edges["tr"][k] for k in sorted(edges["tr"])]
    divs = [edges["td"][k] for k in sorted(edges["td"])]
    if len(divs) < 10:
        raise SystemExit(f"{folder}: {len(divs)} divider edges, too few for a lock transient")
    times, errors = [], []
    for div in divs:
        ref = min(refs, key=lambda edge: abs(edge - div))
        times.append(ref * 1e9)
        errors.append((div - ref) * 1e12)
    codes = [line.split() for line in (folder / "codes.log").read_text().splitlines()]
    code_times = [float(row[0]) * 1e-3 for row in codes if row[2] != "x"]
    fines = [int(row[2]) for row in codes if row[2] != "x"]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4.2), dpi=110, sharex=True)
    top.plot(times, errors, marker=".", linewidth=0.8)
    top.axhline(312.5, color="tab:green", linewidth=0.8, label="set-point, 312.5 ps")
    top.set_ylabel("div - ref (ps)")
    top.legend(fontsize=7)
    top.set_title(f"Settling run at tt, transistor front end, behavioural DCO\n({run})", fontsize=8)
    bottom.step(code_times, fines, where="post", linewidth=0.8)
    bottom.set_ylabel("fine code")
    bottom.set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(output)


def commit():
    result = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True, check=True)
    return result.stdout.strip()


def main():
    # the run folders of `signoff sim ... dco` and `... loop` at tt, unless others are given, and the
    # run's name for the titles
    dco = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "signoff" / "mayro.sim.dco"
    loop = pathlib.Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "build" / "signoff" / "mayro.sim.loop"
    run = sys.argv[3] if len(sys.argv) > 3 else f"signoff sim at commit {commit()}"
    tuning(dco / "spec" / "dco", ROOT / "doc" / "dco_tuning.png", run)
    lock_transient(loop / "spec" / "loop" / "tt" / "settling", ROOT / "doc" / "lock_transient.png", run)
    return 0


if __name__ == "__main__":
    sys.exit(main())
