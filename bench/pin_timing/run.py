#!/usr/bin/env python3
"""pin_timing bench: setup and hold of the input pins, READY's delays, DOUT's hold, pin caps."""
import os
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.join(ROOT, "bench", "post"))
sys.path.insert(0, os.path.join(ROOT, "bench", "model"))
import deck  # noqa: E402
import pin_timing  # noqa: E402
from gbwave import Wave, gen_cases  # noqa: E402

def blocks(netlist):
    """The block heads of signoff's netlist ('* NAME' or '* NAME, extracted by ...')."""
    with open(netlist) as f:
        heads = [ln[2:].strip() for ln in f if ln.startswith("* ") and not ln.startswith("* The")]
    names = [h for h in heads if h and not h.startswith("sky130_fd_sc")]
    if not names:
        raise SystemExit(f"{netlist}: no block heads")
    return names


def stage_reads():
    """The stages deck's reads: (edge, expected bit 0) of every read of its case."""
    return [(k, e & 1) for k, _, e in gen_cases.expected(gen_cases.slice_read())]


def main():
    supply = float(deck.env("SIGNOFF_VDD"))
    corner = deck.env("SIGNOFF_CORNER")
    print(f"pin_timing at {corner}, {supply} V; blocks: "
          + "; ".join(blocks(deck.env("SIGNOFF_NETLIST"))))
    t_start = time.time()

    # inputs and READY
    fig = pin_timing.inputs(supply)
    t_inputs = time.time()

    # DOUT's hold on the model's stages deck, run again here
    path = deck.assemble("bench/model/stages.sp", "pin_stages")
    dat = deck.run_ngspice(path, "pin_stages", "model_stages.dat")
    fig["dout_hold_ns"] = pin_timing.dout_hold(Wave(dat), supply, stage_reads())
    t_stages = time.time()

    print(f"run time: inputs and READY {t_inputs - t_start:.0f} s, "
          f"stages {t_stages - t_inputs:.0f} s")
    for line in pin_timing.report(fig):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
