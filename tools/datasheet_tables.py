#!/usr/bin/env python3
"""Datasheet tables from a signoff run."""
import argparse
import csv
import os
import re
import sys
import tomllib

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]
RUNS = "build/signoff"
LOCKED = "signoff/gurnard.limits.toml"
NOT_MEASURED = "not measured"

# what each bench simulates
WHOLE = "extracted gb_slice, other blocks schematic"
WHOLE_CTRL = "extracted gb_slice, gb_ctrl routed on extracted kit cells, other blocks schematic"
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
    "fsm_netlist": "routed gb_ctrl (kit cell models, Icarus)",
}
# the model bench's pin rows: its pin timing deck and stages deck, not the model
ROW_NETLIST = {
    "model.setup_ns": "schematic (gb_inreg, gb_timing), model bench's pin timing deck",
    "model.hold_ns": "schematic (gb_inreg, gb_timing), model bench's pin timing deck",
    "model.dout_hold_ns": "extracted gb_slice, other blocks schematic (model bench's stages deck)",
}
PIN_INPUTS = "schematic (gb_inreg, gb_timing)"
PIN_READY = "gb_ctrl routed on extracted kit cells"
PIN_DOUT = "extracted gb_slice, other blocks schematic (the model's stages deck)"

# pin, direction, domain, levels, capacitance figure, function
PINS = [
    ("A[4:0]", "input", "VDDP, gates only", "0 / VDD", "model.cap_a_ff",
     "word address: A[4:1] the row, A[0] the column half"),
    ("RW", "input", "VDDP, gates only", "0 / VDD", "model.cap_rw_ff", "1 read, 0 write"),
    ("DIN[7:0]", "input", "VDDP, gates only", "0 / VDD", "model.cap_din_ff", "write data"),
    ("CLK", "input", "VDDP and VDD, gates only", "0 / VDD", "model.cap_clk_ff",
     "clock, each rise with READY high is one access"),
    ("PD", "input", "VDD, gates only", "0 / VDD", "model.cap_pd_ff",
     "1 = power-down, and 1 through power-up"),
    ("DOUT[7:0]", "output", "VDD", "valid at >= 90 % or <= 10 % of VDD", None,
     "the last word read, held through writes and power-down"),
    ("READY", "output", "VDD", "0 / VDD", None, "1 while accesses are taken"),
    ("VDD, VSS", "supply", "", "1.62 to 1.98 V", None, "the macro's one supply"),
]

# parameter, figure (None: not characterised), netlist
TIMING = [
    ("Read access, CLK to valid DOUT", "access.access_ns", WHOLE),
    ("Setup, worst input to CLK", "model.setup_ns", PIN_INPUTS),
    ("Hold, worst input after CLK", "model.hold_ns", PIN_INPUTS),
    ("Setup, A", "model.setup_a_ns", PIN_INPUTS),
    ("Hold, A", "model.hold_a_ns", PIN_INPUTS),
    ("Setup, RW", "model.setup_rw_ns", PIN_INPUTS),
    ("Hold, RW", "model.hold_rw_ns", PIN_INPUTS),
    ("Setup, DIN", "model.setup_din_ns", PIN_INPUTS),
    ("Hold, DIN", "model.hold_din_ns", PIN_INPUTS),
    ("Setup, READY into gb_inreg (internal)", "model.setup_en_ns", PIN_INPUTS),
    ("Hold, READY into gb_inreg (internal)", "model.hold_en_ns", PIN_INPUTS),
    ("DOUT hold after CLK", "model.dout_hold_ns", PIN_DOUT),
    ("READY rise after the CLK edge that wakes", "model.ready_delay_ns", PIN_READY),
    ("READY fall after PD rise", "model.ready_fall_pd_ns", PIN_READY),
    ("PD rise to SLEEP's outputs (PD setup 1.5 ns)", "sleep_phase.pd_to_sleep_ns", WHOLE),
    ("Wake, PD fall to first valid DOUT", "sleep.wake_ns", WHOLE_CTRL),
    ("CLK high, CLK low", None, "every bench runs 5 ns high and 5 ns low"),
]

# figure, bench.name, unit
POWER = [
    ("Active power, alternating reads and writes at 100 MHz", "power.active_power_mw", "mW",
     WHOLE),
    ("Power-down current, VDD and the pins' charge", "sleep.pd_current_ua", "uA", WHOLE_CTRL),
]

# the power-down current's split at the row's corner
SPLIT_CORNER = "ff_hot"
SPLIT = [
    ("Power-down current", "sleep.pd_current_ua"),
    ("VDD", "sleep.pd_vdd_ua"),
    ("of which the array", "sleep.pd_vdda_ua"),
    ("of which gb_header", "sleep.pd_vddh_ua"),
    ("of which the wordline clamps and their buffer", "sleep.pd_vddc_ua"),
    ("of which gb_outbuf", "sleep.pd_vddo_ua"),
    ("of which gb_ctrl", "sleep.pd_fsm_ua"),
    ("The pins' charge at 100 MHz", "sleep.pd_pins_ua"),
    ("of which CLK", "sleep.pd_pin_clk_ua"),
]

# the model bench's figures at each corner
MODEL = [
    ("model error on read access, % (row model_agreement)", "model.access_error_pct"),
    ("model read access, ns", "model.model_access_ns"),
    ("transistors' read access in the model bench, ns", "model.access_ns"),
    ("CLK to ACT, ns (T_CLK_ACT)", "model.t_clk_act_ns"),
    ("ACT to the far wordline, ns (T_ACT_WL)", "model.t_act_wl_ns"),
    ("wordline to cut-off, ns (T_WL_CUT)", "model.t_wl_cut_ns"),
    ("cut-off to SAE, ns (T_CUT_SAE)", "model.t_cut_sae_ns"),
    ("SAE to SA output, ns (T_SAE_SO)", "model.t_sae_so_ns"),
    ("SA output to valid DOUT, ns (T_SO_DOUT)", "model.t_so_dout_ns"),
    ("ST - SB at the cut-off, mV (DV_CUT_MV)", "model.dv_cut_mv"),
    ("header on to VDDP within 5 % of VDD, ns (T_VDDP_ON)", "model.t_vddp_on_ns"),
    ("power-down current, uA (I_PD_UA, the sleep deck)", "model.i_pd_ua"),
    ("the wake deck's power-down current, uA (for comparison)", "model.i_pd_wake_deck_ua"),
]

# logs a run folder holds, in the order a figure is looked up
LOGS = ["post.log", "command.log", "run.log"]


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
    """values.csv of a run: {row: {corner: [value, ...]}}."""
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


def figure(spec_dir, bench, corner, name):
    """A figure printed as `name = number` in a run folder's logs; None if not there."""
    folder = os.path.join(spec_dir, bench, corner)
    pattern = re.compile(rf"^{re.escape(name)}\s*=(.*)$", re.M)
    for log in LOGS:
        path = os.path.join(folder, log)
        if not os.path.isfile(path):
            continue
        with open(path, errors="replace") as f:
            hits = pattern.findall(f.read())
        if not hits:
            continue
        text = hits[-1].strip()
        try:
            return float(text)
        except ValueError:
            raise SystemExit(f"{path}: '{name} = {text}' is not a number")
    return None


def corner_values(spec_dir, key):
    """{corner: value} of bench.name over the corners it was run at."""
    bench, name = key.split(".", 1)
    out = {}
    for c in CORNERS:
        v = figure(spec_dir, bench, c, name)
        if v is not None:
            out[c] = v
    return out


def fmt(v):
    return f"{v:.4g}" if abs(v) < 1e4 else f"{v:.0f}"


def span(values):
    """(min, typical, max) cells: min and max name their corner, typical is tt."""
    if not values:
        return NOT_MEASURED, NOT_MEASURED, NOT_MEASURED
    typ = fmt(values["tt"]) if "tt" in values else NOT_MEASURED
    if len(values) == 1:
        only = f"{next(iter(values))} only"
        return only, typ, only
    lo = min(values, key=values.get)
    hi = max(values, key=values.get)
    return f"{fmt(values[lo])} ({lo})", typ, f"{fmt(values[hi])} ({hi})"


def limit_text(rows, key):
    """The limits of the rows that judge bench.name, with their corners where they name few."""
    parts = []
    for s in rows:
        if s.get("figure") != key:
            continue
        lo, hi = s.get("min"), s.get("max")
        text = " ".join(t for t in (f">= {lo:g}" if lo is not None else "",
                                    f"<= {hi:g}" if hi is not None else "") if t)
        corners = s.get("corners")
        if corners and set(corners) != set(CORNERS):
            text += " at " + ", ".join(corners)
        if s.get("stretch"):
            text += " (stretch)"
        if text and text not in parts:
            parts.append(text)
    return ", ".join(parts)


def rows_table(configs, spec_only=False):
    """Every row of the configurations at every corner it is judged at, with its margin."""
    lines = ["| row | bench | limit | " + " | ".join(CORNERS) + " | worst margin | netlist |",
             "|---|---|---|" + "---|" * len(CORNERS) + "---|---|"]
    for cfg, values_csv in configs:
        vals = load_values(values_csv)
        rows = load_specs(cfg)
        if spec_only:
            with open(LOCKED, "rb") as f:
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

            # the worst on the side the limit binds; a two-sided limit, the nearer bound
            def margin(x):
                return min(x - lo if lo is not None else float("inf"),
                           hi - x if hi is not None else float("inf"))

            cells, margins = [], []
            for c in CORNERS:
                if c not in got:
                    cells.append("")
                    continue
                v = got[c]
                worst = min(v, key=margin)
                cells.append(fmt(worst) + (f" ({len(v)})" if len(v) > 1 else ""))
                margins.append(margin(worst))
            worst_margin = fmt(min(margins)) if margins else NOT_MEASURED
            about = s.get("about", name).split(";")[0]
            lines.append(f"| {name}: {about} | {bench} | {limit} | " + " | ".join(cells)
                         + f" | {worst_margin} | "
                         + f"{ROW_NETLIST.get(s['figure'], NETLIST.get(bench, 'unknown'))} |")
    return lines


def pins_table(spec_dir):
    lines = ["| pin | direction | domain | levels | input capacitance, fF: typical (tt) | "
             "max | function |",
             "|---|---|---|---|---|---|---|"]
    for pin, direction, domain, levels, key, function in PINS:
        if key:
            _, typ, hi = span(corner_values(spec_dir, key))
        else:
            typ = hi = ""
        lines.append(f"| {pin} | {direction} | {domain} | {levels} | {typ} | {hi} | {function} |")
    return lines


def timing_table(spec_dir, rows):
    lines = ["| parameter | min | typical (tt) | max | unit | limit | netlist |",
             "|---|---|---|---|---|---|---|"]
    for label, key, netlist in TIMING:
        if key is None:
            cells = ["not characterised"] * 3
            limit = ""
        else:
            cells = list(span(corner_values(spec_dir, key)))
            limit = limit_text(rows, key)
        lines.append(f"| {label} | " + " | ".join(cells) + f" | ns | {limit} | {netlist} |")
    return lines


def power_table(spec_dir, rows):
    lines = ["| figure | min | typical (tt) | max | unit | limit | netlist |",
             "|---|---|---|---|---|---|---|"]
    for label, key, unit, netlist in POWER:
        cells = span(corner_values(spec_dir, key))
        lines.append(f"| {label} | " + " | ".join(cells)
                     + f" | {unit} | {limit_text(rows, key)} | {netlist} |")
    return lines


def split_table(spec_dir):
    lines = [f"| power-down current at {SPLIT_CORNER} | uA |", "|---|---|"]
    for label, key in SPLIT:
        bench, name = key.split(".", 1)
        v = figure(spec_dir, bench, SPLIT_CORNER, name)
        lines.append(f"| {label} | {fmt(v) if v is not None else NOT_MEASURED} |")
    return lines


def model_table(spec_dir):
    lines = ["| figure | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for label, key in MODEL:
        got = corner_values(spec_dir, key)
        lines.append(f"| {label} | "
                     + " | ".join(fmt(got[c]) if c in got else NOT_MEASURED for c in CORNERS)
                     + " |")
    return lines


HEADS = {
    "rows": "the worst figure at each corner (in brackets the number of parts or samples it is "
            "the worst of), and the worst margin to the limit over the corners.",
    "pins": "each input's capacitance from the charge it takes on a rising edge, the model "
            "bench's pin timing deck on the schematic gb_inreg and gb_timing.",
    "timing": "min and max over the five corners, each with its corner, and the typical corner.",
    "power": "min and max over the corners each bench runs at, and the typical corner.",
    "split": "the sleep bench's 0 V senses in each VDD branch and each pin (" + WHOLE_CTRL + ").",
    "model": "the model bench at each corner (the timed model against the transistors, "
             "extracted gb_slice, other blocks schematic).",
}


def blocks(run, runs, spec_only=False):
    """{block name: generated lines}, built lazily: only the blocks a sheet holds are read."""
    spec_dir = os.path.join(runs, "gurnard", "spec")

    def need_spec_dir():
        if not os.path.isdir(spec_dir):
            raise SystemExit(f"{spec_dir}: no run folders (run `make test` first)")
        return spec_dir

    def rows():
        configs = [("signoff/gurnard.toml", os.path.join(spec_dir, "values.csv"))]
        if not spec_only:
            for name in ("sa", "slice"):
                configs.append((f"signoff/{name}.toml",
                                os.path.join(runs, name, "spec", "values.csv")))
        return rows_table(configs, spec_only)

    def specs():
        return load_specs("signoff/gurnard.toml")

    makers = {
        "rows": rows,
        "pins": lambda: pins_table(need_spec_dir()),
        "timing": lambda: timing_table(need_spec_dir(), specs()),
        "power": lambda: power_table(need_spec_dir(), specs()),
        "split": lambda: split_table(need_spec_dir()),
        "model": lambda: model_table(need_spec_dir()),
    }
    return {name: (lambda m=m, name=name: [f"Generated by tools/datasheet_tables.py from {run}: "
                                           + HEADS[name], ""] + m())
            for name, m in makers.items()}


def replace(text, name, lines):
    """text with the part between <!-- NAME: begin --> and <!-- NAME: end --> replaced."""
    begin, end = f"<!-- {name}: begin -->", f"<!-- {name}: end -->"
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise SystemExit(f"markers of block '{name}' are not one begin and one end after it")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    return head + "\n".join([begin] + lines + ["", end]) + tail


def rewrite(sheet, makers, only=None):
    """Rewrite every known block that the sheet holds; a sheet with none stops."""
    with open(sheet) as f:
        text = f.read()
    present = [n for n in makers if f"<!-- {n}: begin -->" in text or f"<!-- {n}: end -->" in text]
    if only is not None:
        present = [n for n in present if n in only]
    if not present:
        raise SystemExit(f"{sheet}: no generated block's markers")
    for name in present:
        print(f"{sheet}: block {name}")
        text = replace(text, name, makers[name]())
    with open(sheet, "w") as f:
        f.write(text)
    return present


def main(argv=None):
    ap = argparse.ArgumentParser(
        description="Rewrite the generated tables of a datasheet from a signoff run.")
    ap.add_argument("run", help='names the run in each table\'s heading, e.g. "the CI run of 1a2b3c4"')
    ap.add_argument("sheet", help="the Markdown file whose marked blocks are rewritten")
    ap.add_argument("--spec-only", action="store_true",
                    help="the specification's rows alone, in the rows block (the README)")
    ap.add_argument("--runs", default=RUNS, help=f"signoff's run folders (default {RUNS})")
    a = ap.parse_args(argv)
    makers = blocks(a.run, a.runs, a.spec_only)
    rewrite(a.sheet, makers, only={"rows"} if a.spec_only else None)
    return 0


if __name__ == "__main__":
    sys.exit(main())
