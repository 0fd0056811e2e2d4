#!/usr/bin/env python3
"""Writes the model's result tables into doc/loop_model.md from `make model` runs."""

import argparse
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
DOCUMENT = ROOT / "doc" / "loop_model.md"
BUILD = ROOT / "build" / "loop_model_doc"
BEGIN = "<!-- begin tables written by doc/loop_model.py -->"
END = "<!-- end tables written by doc/loop_model.py -->"

GAIN_CASE = "tests/cases/budget_tt.toml"
# the same codes on a DCO 10% weaker and 10% stronger, as a calibration error gives
GAIN_SCALES = (0.9, 1.0, 1.1)
CORNER_CASES = ("tests/cases/measured_tt.toml", "tests/cases/measured_ss.toml", "tests/cases/measured_ff.toml")

ROWS = [
    ("bandwidth_mhz", "bandwidth_mhz", "{:.2f}"),
    ("peaking_db", "peaking_db", "{:.2f}"),
    ("phase_margin_deg", "phase_margin_deg", "{:.1f}"),
    ("jitter_ps", "jitter_ps (estimate)", "{:.1f}"),
    ("jitter_dco_ps", "jitter_dco_ps", "{:.1f}"),
    ("jitter_tdc_ps", "jitter_tdc_ps", "{:.2f}"),
    ("jitter_fine_ps", "jitter_fine_ps (dithered)", "{:.2f}"),
    ("jitter_fine_plain_ps", "jitter_fine_plain_ps (truncated)", "{:.2f}"),
    ("step_settle_ns", "step_settle_ns", "{:.0f}"),
    ("step_undershoot_ps", "step_undershoot_ps", "{:.0f}"),
]


class DocumentError(RuntimeError):
    pass


def git(*arguments):
    result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise DocumentError(f"git {' '.join(arguments)}: {result.stderr.strip()}")
    return result.stdout.strip()


def commit_of(paths):
    """The commit the figures come from. Uncommitted changes to the model or its cases would
    leave the tables without a source, so they stop the script."""
    changed = git("status", "--porcelain", "--", *paths)
    if changed:
        raise DocumentError(f"uncommitted changes in the model or its cases:\n{changed}")
    return git("rev-parse", "--short=10", "HEAD")


def make_model(case):
    result = subprocess.run(["make", "-s", "model", f"MODEL_CASE={case}"], cwd=ROOT,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise DocumentError(f"make model MODEL_CASE={case} failed:\n{result.stdout}{result.stderr}")
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            figures[match[1]] = float(match[2])
    gains = re.search(r"kp g_p ([0-9.]+)\), ki .* \(ki g_p ([0-9.]+)\)", result.stdout)
    if gains is None:
        raise DocumentError(f"make model MODEL_CASE={case} printed no loop gains")
    figures["kp_gp"], figures["ki_gp"] = float(gains[1]), float(gains[2])
    return figures


def scaled_case(case, scale):
    """A copy of a case under build/ with its fine gain scaled."""
    text = (ROOT / case).read_text()
    data = tomllib.loads(text)
    if "fine_gain_hz" not in data.get("dco", {}):
        raise DocumentError(f"{case} gives no dco.fine_gain_hz to scale")
    lines = re.subn(r"(?m)^fine_gain_hz = .*$", f"fine_gain_hz = {data['dco']['fine_gain_hz'] * scale!r}", text)
    if lines[1] != 1:
        raise DocumentError(f"{case} holds fine_gain_hz {lines[1]} times")
    BUILD.mkdir(parents=True, exist_ok=True)
    path = BUILD / f"{pathlib.Path(case).stem}_{scale:g}.toml"
    path.write_text(lines[0])
    return path.relative_to(ROOT)


def table(header, columns):
    lines = ["| Figure | " + " | ".join(header) + " |", "|---" * (len(header) + 1) + "|"]
    for key, label, form in ROWS:
        cells = ["" if key not in figures else form.format(figures[key]) for figures in columns]
        if not any(cells):
            continue
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return lines


def tables():
    commit = commit_of(["model", "tests/cases", "Makefile"])
    gain_columns = [make_model(GAIN_CASE if scale == 1.0 else scaled_case(GAIN_CASE, scale))
                    for scale in GAIN_SCALES]
    corner_columns = [make_model(case) for case in CORNER_CASES]
    names = [tomllib.loads((ROOT / case).read_text()).get("corner", pathlib.Path(case).stem)
             for case in CORNER_CASES]

    text = [BEGIN, "",
            f"These tables were written by doc/loop_model.py from `make model` at commit {commit}. Every "
            "figure is from the model.", "",
            f"Case {GAIN_CASE}, and the same case with the fine gain at "
            f"{' and '.join(f'{scale:g}' for scale in GAIN_SCALES if scale != 1.0)} of its value:", ""]
    header = [f"kp g_p {figures['kp_gp']:.3f}" for figures in gain_columns]
    text += table(header, gain_columns)
    text += ["", f"Cases {', '.join(CORNER_CASES)}, each with its own gain codes and DCO noise:", ""]
    header = [f"{name}, kp g_p {figures['kp_gp']:.3f}" for name, figures in zip(names, corner_columns)]
    text += table(header, corner_columns)
    text += ["", END]
    return "\n".join(text)


def main(argv=None):
    argparse.ArgumentParser(description=__doc__).parse_args(argv)
    try:
        document = DOCUMENT.read_text()
        if document.count(BEGIN) != 1 or document.count(END) != 1:
            raise DocumentError(f"{DOCUMENT.name} must hold one pair of the table markers")
        before, rest = document.split(BEGIN)
        _, after = rest.split(END)
        updated = before + tables() + after
    except (OSError, DocumentError) as error:
        print(f"loop_model.py: {error}", file=sys.stderr)
        return 1
    DOCUMENT.write_text(updated)
    return 0


if __name__ == "__main__":
    sys.exit(main())
