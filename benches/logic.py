#!/usr/bin/env python3
"""Logic bench: cocotb cases around mayro_logic, then the Icarus reset test."""

import resource
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
REFERENCE_NS = 20.0
EXPECTED_CASES = 20
TESTS = ROOT / "tests" / "logic"
BUILD = ROOT / "build" / "logic"
# the package goes first, because Icarus reads the files in order
SOURCES = sorted((ROOT / "rtl").glob("*.sv"), key=lambda path: (path.name != "mayro_pkg.sv", path.name))

# the cases that drive the loop from the register codes run in preset mode
DEFAULT_BUILD = {"PRESET_MODE": 1}
SEQUENCER_CASE = "start_up_follows_model"

# the closed-loop cases start from reset with the sequencer running
LOOP_BUILD = {"PRESET_MODE": 0}

# a second build with codes away from the defaults, for the preset case only
PRESET_BUILD = {
    "parameters": {"PRESET_MODE": 1, "N_RESET": 13, "BAND_RESET": 9, "FINE_RESET": 301},
    "expect": {"EXPECT_N": "13", "EXPECT_BAND": "9", "EXPECT_FINE": "301"},
}


def run_cocotb(runner, name, parameters, extra_env, testcase=None, test_filter=None,
               module="test_logic"):
    build_dir = BUILD / name
    runner.build(
        sources=SOURCES,
        hdl_toplevel="mayro_logic",
        build_dir=build_dir,
        parameters=parameters,
        always=True,
        log_file=build_dir / "build.log",
    )
    results = runner.test(
        test_module=module,
        hdl_toplevel="mayro_logic",
        build_dir=build_dir,
        test_dir=build_dir,
        testcase=testcase,
        test_filter=test_filter,
        seed=1,
        extra_env=extra_env,
        results_xml=str(build_dir / "results.xml"),
        log_file=build_dir / "test.log",
    )
    return read_results(results)


def read_results(path):
    cases = []
    for case in ElementTree.parse(path).getroot().iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None
        properties = {item.get("name"): item.get("value") for item in case.iter("property")}
        cases.append((case.get("name"), not failed, float(properties.get("sim_time_duration", 0))))
    return cases


def run_reset_test():
    build_dir = BUILD / "reset"
    build_dir.mkdir(parents=True, exist_ok=True)
    image = build_dir / "reset_tb.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), "-s", "reset_tb",
         *map(str, SOURCES), str(TESTS / "reset_tb.sv")],
        check=True,
    )
    output = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True,
                            text=True).stdout
    figures = dict(line.split(" = ") for line in output.splitlines() if " = " in line)
    return int(figures["unknown_outputs"]), int(figures["output_bits"])


def main():
    sys.path[:0] = [str(ROOT), str(TESTS)]
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    results = run_cocotb(runner, "default", DEFAULT_BUILD, {}, test_filter=f"^(?!.*{SEQUENCER_CASE})")
    results += run_cocotb(runner, "sequencer", {}, {}, testcase=SEQUENCER_CASE)
    results += run_cocotb(runner, "loop", LOOP_BUILD, {}, module="test_loop")
    results += [
        (f"{name} (second build)", passed, time)
        for name, passed, time in run_cocotb(runner, "preset", PRESET_BUILD["parameters"],
                                             PRESET_BUILD["expect"],
                                             testcase="preset_codes_after_reset")
    ]
    if len(results) < EXPECTED_CASES:
        sys.exit(f"expected {EXPECTED_CASES} cocotb results, got {len(results)}")
    unknown, bits = run_reset_test()

    for name, passed, time in results:
        print(f"{'pass' if passed else 'FAIL'}  {name}  ({time / REFERENCE_NS:.0f} cycles, "
              f"{time / 1000:.1f} us simulated)", file=sys.stderr)
    print(f"reset test: {unknown} of {bits} output bits unknown", file=sys.stderr)
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    cpu = sum(item.ru_utime + item.ru_stime for item in usage)
    print(f"logic bench: {cpu:.1f} s of CPU", file=sys.stderr)

    print(f"failures = {sum(1 for _, passed, _ in results if not passed)}")
    print(f"cases = {len(results)}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()
