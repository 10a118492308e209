#!/usr/bin/env python3
"""The datasheet's table of rows: every row of the specification and of the project, at every
corner it is judged at, with its limit and margin, from one signoff run.

Usage: python3 tools/datasheet_tables.py RUN_NAME FILE.md [--spec-only]
Reads build/signoff/gurnard/spec/values.csv, and build/signoff/sa and build/signoff/slice's
(what `signoff run` wrote; `make test` runs all three) and the limits of signoff/*.toml, and rewrites the
part of FILE.md between the markers '<!-- rows: begin -->' and '<!-- rows: end -->'.
--spec-only keeps the specification's rows (signoff/gurnard.limits.toml, the locked limits)
and leaves out the project's own: the README's table of results.
RUN_NAME names the run in the table's heading (e.g. "the CI run of 1a2b3c4").
A row of a configuration with no figure in the run is printed as not measured; a values.csv
that is missing, a line that does not parse or a row with no limit stops the script.
"""
import csv
import os
import sys
import tomllib

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]
BEGIN, END = "<!-- rows: begin -->", "<!-- rows: end -->"

# what each bench simulates (the netlist of each figure)
WHOLE = "extracted gb_slice, other blocks schematic"
NETLIST = {
    "march": WHOLE, "access": WHOLE, "sleep": WHOLE, "power": WHOLE, "sleep_phase": WHOLE,
    "addr": WHOLE,
    "model": "timed model against the transistors (extracted gb_slice)",
    "rsnm": "schematic (gb_half)", "sa_offset": "schematic (gb_sa)",
    "rowdec": "schematic (gb_rowdec)", "header": "schematic (gb_header)",
    "wmargin": "schematic (gb_half, gb_wdrv)",
    "fsm": "RTL (gb_ctrl in gb_model, Icarus)",
    "fsm_flow": "routed gb_ctrl (OpenROAD, sky130_fd_sc_hd)",
    "slice_read": "extracted gb_slice, its fixtures schematic",
    "sa_offset_drawn": "extracted gb_sa, the drawn slice's loads",
}


def load_specs(path, seen=None):
    """Every [[spec]] row of a configuration and of the files it includes."""
    seen = seen if seen is not None else set()
    if path in seen:
        return []
    seen.add(path)
    with open(path, "rb") as f:
        cfg = tomllib.load(f)
    rows = []
    inc = cfg.get("include", [])
    for p in ([inc] if isinstance(inc, str) else inc):
        rows += load_specs(p, seen)
    return rows + cfg.get("spec", [])


def load_values(path):
    try:
        f = open(path, newline="")
    except OSError as e:
        raise SystemExit(f"{path}: {e.strerror}")
    out = {}
    with f:
        r = csv.reader(f)
        head = next(r, None)
        if head != ["row", "where", "value", "unit", "netlist"]:
            raise SystemExit(f"{path}: unexpected header {head}")
        for n, rec in enumerate(r, start=2):
            if len(rec) != 5:
                raise SystemExit(f"{path} line {n}: {len(rec)} fields")
            row, where, value = rec[0], rec[1], rec[2]
            corner = where.split()[0].rstrip(",") if where else ""
            try:
                v = float(value)
            except ValueError:
                raise SystemExit(f"{path} line {n}: value {value!r} is not a number")
            out.setdefault(row, {}).setdefault(corner, []).append(v)
    return out


def fmt(v):
    return f"{v:.4g}" if abs(v) < 1e4 else f"{v:.0f}"


def table(configs, spec_only=False):
    lines = ["| row | bench | limit | " + " | ".join(CORNERS) + " | worst margin | netlist |",
             "|---|---|---|" + "---|" * len(CORNERS) + "---|---|"]
    for cfg, values_csv in configs:
        vals = load_values(values_csv)
        rows = load_specs(cfg)
        if spec_only:
            with open("signoff/gurnard.limits.toml", "rb") as f:
                locked = {r["name"] for r in tomllib.load(f).get("spec", [])}
            rows = [r for r in rows if r["name"] in locked]
        for s in rows:
            name = s["name"]
            bench = s["figure"].split(".")[0]
            lo, hi = s.get("min"), s.get("max")
            if lo is None and hi is None:
                raise SystemExit(f"{cfg}: row {name} has no limit")
            unit = s.get("unit", "")
            limit = (f">= {lo:g}" if lo is not None else "") + \
                    (" " if lo is not None and hi is not None else "") + \
                    (f"<= {hi:g}" if hi is not None else "")
            limit = f"{limit} {unit}".strip() + (" (stretch)" if s.get("stretch") else "")
            got = vals.get(name, {})
            cells, margins = [], []
            for c in CORNERS:
                if c not in got:
                    cells.append("")
                    continue
                v = got[c]
                # the worst on the side the limit binds; a two-sided limit, the nearer bound
                def margin(x):
                    return min(x - lo if lo is not None else float("inf"),
                               hi - x if hi is not None else float("inf"))
                worst = min(v, key=margin)
                cells.append(fmt(worst) + (f" ({len(v)})" if len(v) > 1 else ""))
                margins.append(margin(worst))
            margin = fmt(min(margins)) if margins else "not measured"
            about = s.get("about", name).split(";")[0]
            lines.append(f"| {name}: {about} | {bench} | {limit} | " + " | ".join(cells)
                         + f" | {margin} | {NETLIST.get(bench, 'unknown')} |")
    return lines


def main():
    args = [a for a in sys.argv[1:] if a != "--spec-only"]
    spec_only = "--spec-only" in sys.argv[1:]
    if len(args) != 2:
        raise SystemExit(__doc__)
    run, sheet = args
    configs = [("signoff/gurnard.toml", "build/signoff/gurnard/spec/values.csv")]
    if not spec_only:
        configs.append(("signoff/sa.toml", "build/signoff/sa/spec/values.csv"))
        configs.append(("signoff/slice.toml", "build/signoff/slice/spec/values.csv"))
    lines = table(configs, spec_only)
    text = open(sheet).read()
    if BEGIN not in text or END not in text:
        raise SystemExit(f"{sheet}: no '{BEGIN}' ... '{END}' markers")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    body = [BEGIN, f"Generated by tools/datasheet_tables.py from {run}: the worst figure at each "
            "corner (in brackets the number of parts or samples it is the worst of), and the worst "
            "margin to the limit over the corners.", ""] + lines + ["", END]
    open(sheet, "w").write(head + "\n".join(body) + tail)
    return 0


if __name__ == "__main__":
    sys.exit(main())
