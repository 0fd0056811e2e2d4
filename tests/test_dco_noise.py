"""Reading of ngspice's noise tables by the dco_noise bench."""

import importlib.util
import math
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("dco_noise_bench", ROOT / "benches" / "dco_noise.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

# a device with flicker 3 and channel noise 4, and a resistor with thermal noise 2
NAMES = ["frequency", "frequency", "inoise_spectrum", "onoise.m.x1.mn", "onoise.m.x1.mn.1overf", "onoise.m.x1.mn.id",
         "onoise_r1", "onoise_r1_1overf", "onoise_r1_thermal", "onoise_spectrum"]
ROW = [1e6, 1e6, 9.0, 5.0, 3.0, 4.0, 2.0, 0.0, 2.0, math.sqrt(29.0)]


def write(path, names, rows):
    path.write_text(" " + "  ".join(names) + "\n" + "".join(" " + "  ".join(f"{v:.10e}" for v in row) + "\n"
                                                              for row in rows))
    return path


def test_sources_with_their_flicker(tmp_path):
    frequency, sources = bench.read_noise(write(tmp_path / "noise.txt", NAMES, [ROW, ROW]))
    assert list(frequency) == [1e6, 1e6]
    assert set(sources) == {"m.x1.mn", "r1"}
    total, flicker = sources["m.x1.mn"]
    assert total[0] == pytest.approx(5.0) and flicker[0] == pytest.approx(3.0)
    total, flicker = sources["r1"]
    assert total[0] == pytest.approx(2.0) and flicker[0] == 0


def test_sources_that_miss_the_output_fail(tmp_path):
    row = list(ROW)
    row[-1] = 7.0
    with pytest.raises(bench.BenchError):
        bench.read_noise(write(tmp_path / "noise.txt", NAMES, [row]))


def test_table_without_names_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.read_noise(write(tmp_path / "noise.txt", NAMES[1:], [ROW]))


def test_table_without_the_output_fails(tmp_path):
    names, row = NAMES[:-1], ROW[:-1]
    with pytest.raises(bench.BenchError):
        bench.read_noise(write(tmp_path / "noise.txt", names, [row]))


def test_table_with_no_noise_fails(tmp_path):
    # an output that no source reaches, as a gain-weighted sum with its gains at zero gives
    names = ["frequency", "inoise_spectrum", "onoise_spectrum"]
    with pytest.raises(bench.BenchError):
        bench.read_noise(write(tmp_path / "noise.txt", names, [[1e6, 0.0, 0.0]]))


def test_gain_pattern_steps_each_node_both_ways():
    steps = bench.gain_pattern(["pgate", "ngate"])
    step = bench.GAIN_STEP
    assert steps == [[0, 0], [step, 0], [0, 0], [-step, 0], [0, 0], [0, step], [0, 0], [0, -step], [0, 0]]


def test_dco_ports_by_name():
    ports = ["band4", "band3", "band2", "band1", "band0"] + [f"fine{i}" for i in range(9, -1, -1)]
    plain = bench.dco_connections(ports + ["ibias", "dco_out", "vdd", "vss"])
    assert plain[:6] == ["b4", "b3", "b2", "b1", "b0", "f9"] and plain[-4:] == ["ibias_dco", "dco_out", "vdd", "vss"]
    filtered = bench.dco_connections(ports[:-1] + ["filt_fast", "fine0", "ibias", "dco_out", "vdd", "vss"])
    assert filtered[13:16] == ["f1", "vss", "f0"]
    with pytest.raises(bench.BenchError):
        bench.dco_connections(ports + ["ibias", "dco_out", "vdd", "vss", "trim"])


def test_slow_nodes_take_kicks_only_when_asked():
    period = 1.25e-9
    plain, _ = bench.kick_schedule(period, bench.STAGE_NODES)
    both, _ = bench.kick_schedule(period, {**bench.STAGE_NODES, **bench.SLOW_NODES})
    assert {node for node, _, _ in plain} == set(bench.STAGE_NODES)
    assert {node for node, _, _ in both} == set(bench.STAGE_NODES) | set(bench.SLOW_NODES)
    assert both[:len(plain)] == plain


def test_silent_bodies_are_found_by_their_heads():
    sources = {"r.xdco.xbias.xr1.x0.rend1": 0, "r.xdco.xbias.xr1.x0.rend2": 0, "r.xbias.xcore.xr1.r0": 0,
               "r.xa.xr2.x0.rend1": 0, "r.xa.xr2.x0.rbody": 0, "m.xdco.xsource.xmb.msky130_fd_pr__pfet_01v8": 0}
    assert bench.silent_bodies(sources) == ["xdco.xbias.xr1.x0"]
    assert bench.silent_bodies({**sources, "r.xdco.xbias.xr1.x0.rbody": 0}) == []


def test_a_resistor_whose_heads_give_nothing_reaches_nothing():
    quiet = (np.zeros(7), np.zeros(7))
    loud = (np.full(7, 1e-9), np.zeros(7))
    assert bench.reaches_nothing({"r.xb.xr1.x0.rend1": quiet, "r.xb.xr1.x0.rend2": quiet}, "xb.xr1.x0")
    assert not bench.reaches_nothing({"r.xb.xr1.x0.rend1": quiet, "r.xb.xr1.x0.rend2": loud}, "xb.xr1.x0")
    assert not bench.reaches_nothing({"r.xb.xr1.x0.rend1": loud, "r.xb.xr1.x0.rend2": quiet}, "xb.xr1.x0")
    assert not bench.reaches_nothing({"r.xb.xr1.x0.rend1": quiet}, "xb.xr1.x0")


def test_kit_instance_follows_the_hierarchy(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt dco_bias ibias pbias pgate vdd vss\n"
                     "XR1 pgate pbias vss sky130_fd_pr__res_xhigh_po_0p35 L=175\n+ mult=1 m=1\n.ends\n"
                     ".subckt dco ibias vdd vss\nxbias ibias pbias pgate vdd vss dco_bias\n.ends\n")
    circuit = [f".include {cells}", "vdd vdd 0 1.8", "xdco ibias vdd 0 dco"]
    line = bench.kit_instance("xdco.xbias.xr1.x0", bench.subcircuits(circuit))
    assert line.split() == ["XR1", "pgate", "pbias", "vss", "sky130_fd_pr__res_xhigh_po_0p35", "L=175", "mult=1", "m=1"]
    with pytest.raises(bench.BenchError):
        bench.kit_instance("xdco.xfilter.xr1.x0", bench.subcircuits(circuit))
    with pytest.raises(bench.BenchError):
        bench.kit_instance("xdco.xbias", bench.subcircuits(circuit))
