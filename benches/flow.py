#!/usr/bin/env python3
"""Flow bench: mayro_logic through the stock OpenROAD flow on sky130hd."""

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches.shared import BenchError  # noqa: E402

CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
REPORT_TCL = ROOT / "flow" / "report.tcl"
BUILD = ROOT / "build" / "flow"
STAGE = Path("sky130hd") / "mayro_logic" / "base"
RESULTS = BUILD / "results" / STAGE
LOGS = BUILD / "logs" / STAGE
REPORTS = BUILD / "reports" / STAGE

# the power figure is the flow's own estimate at this corner
POWER_CORNER = "slow"


def flow_environment():
    environment = dict(os.environ)
    environment["TMPDIR"] = "/tmp"
    environment["TERM"] = "dumb"
    environment.setdefault("FLOW_HOME", "/opt/orfs/flow")
    environment.setdefault("PDK_ROOT", "/opt/pdk")

    # the tools keep settings under HOME, so an empty one is replaced
    home = environment.get("HOME", "")
    if not home or not os.access(home, os.W_OK):
        home = BUILD / "home"
        home.mkdir(parents=True, exist_ok=True)
        environment["HOME"] = str(home)
    return environment


def make(environment, *targets, log=None):
    command = ["make", "-f", str(Path(environment["FLOW_HOME"]) / "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={BUILD}", *targets]
    return subprocess.run(command, cwd=BUILD, env=environment, stdout=log,
                          stderr=subprocess.STDOUT if log else None,
                          text=True, capture_output=log is None)


def flow_variable(environment, name):
    result = make(environment, f"print-{name}")
    match = re.search(rf"^{name}: (.*)$", result.stdout, re.MULTILINE)
    if result.returncode or not match or not match.group(1).strip():
        raise BenchError(f"the flow does not set {name}")
    return match.group(1).split()


def run_flow(environment):
    # every run starts from the RTL
    for folder in ("results", "logs", "reports", "objects"):
        shutil.rmtree(BUILD / folder, ignore_errors=True)
    BUILD.mkdir(parents=True, exist_ok=True)

    # the final report and database are enough, so the GDS is not streamed
    with open(BUILD / "flow.log", "w") as log:
        result = make(environment, str(LOGS / "6_report.log"), log=log)
    if result.returncode:
        raise BenchError(f"the flow failed (exit {result.returncode}), see {BUILD / 'flow.log'}")


def corner_slack(environment, corner, libraries):
    report = REPORTS / f"sta_{corner}.rpt"
    corner_environment = dict(environment,
                              MAYRO_CORNER=corner,
                              MAYRO_LIB=" ".join(libraries),
                              MAYRO_ODB=str(RESULTS / "6_final.odb"),
                              MAYRO_SPEF=str(RESULTS / "6_final.spef"),
                              MAYRO_SDC=str(SDC),
                              MAYRO_REPORT=str(report))
    for name in ("6_final.odb", "6_final.spef"):
        if not (RESULTS / name).is_file():
            raise BenchError(f"missing {RESULTS / name}")

    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit",
                             str(REPORT_TCL)],
                            cwd=BUILD, env=corner_environment, capture_output=True, text=True)
    (BUILD / f"sta_{corner}.log").write_text(result.stdout + result.stderr)
    slack = re.search(rf"^corner {corner} setup (\S+) hold (\S+)$", result.stdout, re.MULTILINE)
    size = re.search(rf"^corner {corner} cells (\d+) area (\S+)$", result.stdout, re.MULTILINE)
    if result.returncode or not slack or not size:
        raise BenchError(f"OpenSTA at the {corner} corner failed, see {BUILD / f'sta_{corner}.log'}")
    setup, hold = float(slack.group(1)), float(slack.group(2))

    # OpenSTA gives 1e30 when no path is constrained
    if abs(setup) > 1e6 or abs(hold) > 1e6:
        raise BenchError(f"no constrained paths at the {corner} corner")
    return setup, hold, int(size.group(1)), float(size.group(2))


def read_metrics(name):
    path = LOGS / name
    if not path.is_file():
        raise BenchError(f"missing {path}")
    return json.loads(path.read_text())


def metric(metrics, key):
    if key not in metrics:
        raise BenchError(f"the flow reported no {key}")
    return metrics[key]


def flow_power(corner):
    # report_power at each corner, in W, from the final report
    path = REPORTS / "6_finish.rpt"
    if not path.is_file():
        raise BenchError(f"missing {path}")
    text = path.read_text()
    section = text.split("report_power", 1)[-1] if "report_power" in text else ""
    match = re.search(rf"^Corner: {corner}\n(?:.*\n)*?Total\s+\S+\s+\S+\s+\S+\s+(\S+)", section, re.MULTILINE)
    if not match:
        raise BenchError(f"no power at the {corner} corner in {path}")
    return 1e3 * float(match.group(1))


def route_violations():
    metrics = read_metrics("5_2_route.json")
    count = int(metric(metrics, "detailedroute__route__drc_errors"))

    # the violation list must agree with the count
    listed = 0
    drc_report = REPORTS / "5_route_drc.rpt"
    if drc_report.is_file():
        listed = sum(1 for line in drc_report.read_text().splitlines()
                     if line.strip().startswith("violation type:"))
    if listed != count:
        raise BenchError(f"{drc_report} lists {listed} violations, the route log {count}")
    return count


def main():
    environment = flow_environment()
    BUILD.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()

    try:
        corners = flow_variable(environment, "CORNERS")
        libraries = {corner: flow_variable(environment, f"{corner.upper()}_LIB_FILES")
                     for corner in corners}
        run_flow(environment)

        results = {corner: corner_slack(environment, corner, libraries[corner])
                   for corner in corners}
        violations = route_violations()
        power = flow_power(POWER_CORNER)
    except (BenchError, OSError, ValueError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        return 1

    minutes = (time.monotonic() - start) / 60
    slacks = {corner: result[:2] for corner, result in results.items()}
    cells, area = results[corners[0]][2:]
    for corner, (setup, hold) in slacks.items():
        print(f"{corner} corner alone: setup slack {setup:.3f} ns, hold slack {hold:.3f} ns")
    print(f"power at the {POWER_CORNER} corner from the flow's final report, with OpenSTA's "
          "default activity: 0.1 transitions per clk_ref period on every input, "
          "propagated through the logic, and clocks at their own rate")
    print(f"flow run took {minutes:.1f} min")

    print(f"setup_slack_ns = {min(setup for setup, _ in slacks.values()):.3f}")
    print(f"hold_slack_ns = {min(hold for _, hold in slacks.values()):.3f}")
    print(f"route_violations = {violations}")
    print(f"cells = {cells}")
    print(f"area_um2 = {area:.1f}")
    print(f"power_mw = {power:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
