"""Lines that place the TDC front end, its next-stage loads and its time-step control in a deck."""
import pathlib

ROOT = pathlib.Path(__file__).resolve().parents[1]
HAND_SPICE = ["refrx", "pfd", "bias", "tdc_core", "tdc_count", "tdc_front_end"]
STEP_CONTROL = ROOT / "benches" / "front_end_step.spice"
WORD = ([f"ph{i}" for i in reversed(range(7))] + [f"cnta{i}" for i in reversed(range(7))]
        + [f"cntb{i}" for i in reversed(range(7))] + ["sgn"])


def includes():
    return [f".include {ROOT / 'spice' / (block + '.spice')}" for block in HAND_SPICE] + [f".include {STEP_CONTROL}"]


def front_end(ref_in="ref_in", div="div", cal_fast="cal_fast", cal_slow="cal_slow", name="xfront"):
    """The front end with the logic's flop inputs on the word, the logic's clock root and the DCO's bias input."""
    lines = [f"{name} {ref_in} {div} {cal_fast} {cal_slow} ref " + " ".join(WORD[:7]),
             "+ " + " ".join(WORD[7:]), "+ clk_ref ibias_dco vdd vss tdc_front_end"]
    lines += [f"C{net} {net} vss 2f" for net in WORD]
    lines += ["Cclk_ref clk_ref vss 20f", "Xdcoload ibias_dco ibias_dco vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5"]
    return lines


def transient(step, stop, extra=""):
    return f"tran {step} {stop} 0 $&front_end_max_step {extra}".rstrip()
