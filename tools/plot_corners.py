#!/usr/bin/env python3
"""Corner plots of read access and power-down current."""
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]
META = {"Software": "tools/plot_corners.py (gurnard-bank), from a signoff run's bench folders"}


def figure(folder, name, log="post.log"):
    """The value printed as `name = number` in folder/log; missing or garbled stops."""
    path = os.path.join(folder, log)
    try:
        text = open(path).read()
    except OSError as e:
        raise SystemExit(f"{path}: {e.strerror}")
    m = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
    if not m:
        raise SystemExit(f"{path}: no '{name} = ...' line")
    try:
        return float(m[-1])
    except ValueError:
        raise SystemExit(f"{path}: '{name} = {m[-1]}' is not a number")


def bars(ax, values, limit, stretch, unit, title, below=True):
    x = range(len(CORNERS))
    ax.bar(x, values, color="#4a7ab5", width=0.6)
    for i, v in enumerate(values):
        ax.text(i, v, f"{v:.3g}", ha="center", va="bottom", fontsize=7)
    ax.axhline(limit, color="#c0392b", lw=1.2, label=f"limit {limit:g} {unit}")
    if stretch is not None:
        ax.axhline(stretch, color="#e67e22", lw=1, ls="--", label=f"stretch {stretch:g} {unit}")
    ax.set_xticks(list(x))
    ax.set_xticklabels(CORNERS, fontsize=8)
    ax.set_ylabel(unit, fontsize=8)
    ax.set_title(title, fontsize=9)
    ax.legend(fontsize=7, loc="upper right" if below else "lower right")
    ax.grid(axis="y", alpha=0.3)


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_corners.py SPEC_FOLDER OUT_DIR (access_corners.png, pd_current.png)")
    spec, out = sys.argv[1], sys.argv[2]
    acc = [figure(os.path.join(spec, "access", c), "access_ns") for c in CORNERS]
    dv = [figure(os.path.join(spec, "access", c), "dv_sae_mv") for c in CORNERS]
    pd = [figure(os.path.join(spec, "sleep", c), "pd_current_ua") for c in CORNERS]

    fig, (a1, a2) = plt.subplots(1, 2, figsize=(8, 2.8))
    bars(a1, acc, 5.0, 3.5, "ns", "read access, CLK to last DOUT (access bench)")
    bars(a2, dv, 120.0, None, "mV", "ST - SB at SAE 10 % (access bench)", below=False)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "access_corners.png"), dpi=90, metadata=META)

    fig, ax = plt.subplots(figsize=(4.6, 2.8))
    bars(ax, pd, 10.0, 3.0, "uA", "power-down current (sleep bench)")
    fig.tight_layout()
    fig.savefig(os.path.join(out, "pd_current.png"), dpi=90, metadata=META)
    return 0


if __name__ == "__main__":
    sys.exit(main())
