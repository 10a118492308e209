#!/usr/bin/env python3
"""Plot of one read from access-bench runs."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "bench", "post"))
from gbwave import Wave, ns, gen_cases  # noqa: E402

import matplotlib  # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main():
    if len(sys.argv) < 2:
        raise SystemExit("usage: plot_read.py ACCESS_RUN_FOLDER[,ACCESS_RUN_FOLDER...] [OUT.png]")
    folders = sys.argv[1].split(",")
    out = sys.argv[2] if len(sys.argv) > 2 else "doc/read_access.png"
    k = gen_cases.access().measured[1]          # word 31, 0xFF, half 1
    fig, axes = plt.subplots(len(folders), 1, figsize=(7, 2.6 * len(folders)), squeeze=False)
    for ax, folder in zip(axes[:, 0], folders):
        w = Wave(os.path.join(folder, "access.dat"))
        t0 = ns(k)
        idx = [i for i, t in enumerate(w.t) if t0 - 0.5e-9 <= t <= t0 + 5e-9]
        t = [(w.t[i] - t0) * 1e9 for i in idx]
        for name, label in (("v(clk)", "CLK"), ("v(xcore.sae)", "SAE"), ("v(xcore.xs0.st)", "ST"),
                            ("v(xcore.xs0.sb)", "SB"), ("v(xcore.so_s0)", "SO_S"),
                            ("v(dout0)", "DOUT[0]")):
            y = w.sig(name)
            ax.plot(t, [y[i] for i in idx], label=label, lw=1.2)
        ax.set_title(f"{os.path.basename(folder.rstrip('/'))}: read of word 31 (0xFF) after a write of 0x00",
                     fontsize=9)
        ax.set_xlabel("time from CLK edge (ns)", fontsize=8)
        ax.set_ylabel("V", fontsize=8)
        ax.grid(alpha=0.3)
        ax.legend(fontsize=7, ncol=6, loc="lower right")
    fig.tight_layout()
    fig.savefig(out, dpi=90, metadata={"Software": "tools/plot_read.py (gurnard-bank), from the access bench"})
    return 0


if __name__ == "__main__":
    sys.exit(main())
