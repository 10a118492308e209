#!/usr/bin/env python3
"""Histogram of the SA offset samples."""
import glob
import os
import statistics
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from plot_corners import figure  # noqa: E402  (a run folder's `name = number` line)

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def offsets(folder):
    runs = sorted(glob.glob(os.path.join(folder, "tt_sample_*")),
                  key=lambda p: int(p.rsplit("_", 1)[1]))
    if not runs:
        raise SystemExit(f"{folder}: no tt_sample_N folders")
    return [figure(r, "offset_mv", "run.log") for r in runs]


def main():
    if len(sys.argv) < 2:
        raise SystemExit("usage: plot_offset.py SA_OFFSET_FOLDER [OUT.png]")
    out = sys.argv[2] if len(sys.argv) > 2 else "doc/sa_offset.png"
    v = offsets(sys.argv[1])
    mu, sd = statistics.mean(v), statistics.stdev(v)
    fig, ax = plt.subplots(figsize=(4.6, 2.8))
    ax.hist(v, bins=12, color="#4a7ab5", edgecolor="white")
    ax.axvline(mu, color="k", lw=1)
    ax.set_title(f"SA input offset, {len(v)} samples at tt (sa_offset bench, schematic)\n"
                 f"mean {mu:.2f} mV, sigma {sd:.2f} mV (limit 15 mV)", fontsize=8)
    ax.set_xlabel("offset (mV)", fontsize=8)
    ax.set_ylabel("samples", fontsize=8)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=90, metadata={"Software": "tools/plot_offset.py (gurnard-bank), from the sa_offset bench"})
    return 0


if __name__ == "__main__":
    sys.exit(main())
