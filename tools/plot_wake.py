#!/usr/bin/env python3
"""Plot of the wake from a sleep-bench run."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "bench", "post"))
from gbwave import Wave, gen_cases  # noqa: E402

import matplotlib  # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main():
    if len(sys.argv) < 2:
        raise SystemExit("usage: plot_wake.py SLEEP_RUN_FOLDER [OUT.png]")
    folder = sys.argv[1]
    out = sys.argv[2] if len(sys.argv) > 2 else "doc/wake.png"
    w = Wave(os.path.join(folder, "sleep.dat"))
    t0 = gen_cases.sleep().release_ns * 1e-9
    idx = [i for i, t in enumerate(w.t) if t0 - 5e-9 <= t <= t0 + 45e-9]
    if not idx:
        raise SystemExit(f"{folder}/sleep.dat: no samples around the release at {t0 * 1e9:.1f} ns")
    t = [(w.t[i] - t0) * 1e9 for i in idx]
    names = (("v(pd)", "PD"), ("v(hdr_en)", "HDR_EN"), ("v(xcore.vddp)", "VDDP"),
             ("v(ready)", "READY"), ("v(dout0)", "DOUT[0]"))
    fig, axes = plt.subplots(len(names) + 1, 1, figsize=(7, 5.2), sharex=True)
    clk = w.sig("v(clk)")
    axes[0].plot(t, [clk[i] for i in idx], lw=0.8, color="grey")
    axes[0].set_ylabel("CLK", fontsize=7, rotation=0, ha="right")
    for ax, (name, label) in zip(axes[1:], names):
        y = w.sig(name)
        ax.plot(t, [y[i] for i in idx], lw=1.2)
        ax.set_ylabel(label, fontsize=7, rotation=0, ha="right")
    for ax in axes:
        ax.tick_params(labelsize=7)
        ax.grid(alpha=0.3)
    axes[0].set_title(f"{os.path.basename(folder.rstrip('/'))}: wake from power-down, PD released "
                      "0.1 ns after an edge (sleep bench)", fontsize=9)
    axes[-1].set_xlabel("time from PD's release (ns)", fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=90, metadata={"Software": "tools/plot_wake.py (gurnard-bank), from the sleep bench"})
    return 0


if __name__ == "__main__":
    sys.exit(main())
