"""Pieces the bench scripts share: the corner, the ngspice runner and plain decks with fitted values."""

import os
import pathlib
import subprocess
import threading

from measure import run_values

ROOT = pathlib.Path(__file__).resolve().parents[1]

T_REF = 20e-9

# the levels above the leaves, in spice/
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


def hand_spice(blocks=HAND_SPICE):
    return [f".include {ROOT / 'spice' / (block + '.spice')}" for block in blocks]


def plain_deck(run, name, deck, parameters, includes=(), vectors=None, account=None):
    """Runs a deck from benches/ in its own folder, beside the loop_fit.spice that it includes.

    That file holds the kit and cells, the hand SPICE, the values as .param lines, each list in
    vectors as .csparam lines name_0, name_1 and on for the deck's control loop, and the includes.
    """
    folder = run["dir"] / name
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f".include {run['header']}", f".include {run['netlist']}"]
    lines += hand_spice()
    lines += [f".param vdd={run['vdd']}"]
    lines += [f".param {key}={value}" for key, value in parameters.items()]
    for key, values in (vectors or {}).items():
        lines += [f".csparam {key}_{index}={value}" for index, value in enumerate(values)]
    lines += list(includes)
    (folder / "loop_fit.spice").write_text("\n".join(lines) + "\n")
    text = (ROOT / "benches" / deck).read_text().rstrip()
    if not text.endswith(".end"):
        raise BenchError(f"benches/{deck} does not end with .end")
    return ngspice(run, name, text[:-len(".end")].rstrip().splitlines(), account)


# CPU seconds of every run by account, and the runs still going
CPU_SECONDS = {}
RUNNING = set()
GUARD = threading.Lock()
STOPPING = threading.Event()


def ngspice(run, name, lines, account=None):
    """Runs one deck in its own folder and returns the folder and the `name = value` lines it printed."""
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
