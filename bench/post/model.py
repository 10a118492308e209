"""Model bench measurements."""
import math
import re

from gbwave import first_crossing, valid_entry

# One read's stages, each from the event before it, telescoping to CLK-to-DOUT: CLK pin 50 %,
# ACT 50 %, far wordline 50 %, RSEL_B<h> at 90 % of VDDP (the cut-off), SAE 50 %, the rising SA
# output 50 %, DOUT's last entry into its valid band held to the next edge.
STAGES = ["T_CLK_ACT", "T_ACT_WL", "T_WL_CUT", "T_CUT_SAE", "T_SAE_SO", "T_SO_DOUT"]
CHECKS = ["T_CLK_DEC", "T_ACT_WLEN", "DV_CUT_MV"]
WAKE = ["T_VDDP_ON", "I_PD_UA"]
PINS = ["T_DOUT_HOLD", "T_CLK_READY", "T_PD_READY", "T_SETUP_A", "T_HOLD_A", "T_SETUP_RW",
        "T_HOLD_RW", "T_SETUP_DIN", "T_HOLD_DIN", "T_HOLD_EN"]
PARAMS = STAGES + CHECKS + WAKE + PINS
PREDEC = [f"v(xrow.p1_{i})" for i in range(4)] + [f"v(xrow.p2_{i})" for i in range(4)]
NS = 1e-9


def settle_time(w, names, t0, t1, vp, band=0.1):
    """The last instant in [t0, t1] at which any of the vectors enters its final band (within
    band * vp of the rail it holds at t1); t0 where none moves. A vector that ends between
    its bands has not settled: that stops the measurement."""
    last = t0
    for n in names:
        v_end = w.at(n, t1)
        if v_end >= (1 - band) * vp:
            level, direction = (1 - band) * vp, +1
        elif v_end <= band * vp:
            level, direction = band * vp, -1
        else:
            raise SystemExit(f"{n} at {v_end:.3f} V at {t1 / NS:.3f} ns: not settled to a rail")
        x = [t for t, d in w.crossings(n, level, t0, t1) if d == direction]
        if x:
            last = max(last, x[-1])
    return last


def read_events(w, t0, t1, half, bit, supply):
    """Event times (s) of one read whose CLK rises near t0, before the next edge at t1, of the
    given half (0 or 1) and data bit; with dv_cut (V) and the decoder's settling time."""
    t_clk = first_crossing(w, "v(clk)", supply / 2, t0 - NS, t0 + NS, +1)
    vp = w.at("v(vddp)", t_clk)
    ev = {"clk": t_clk}
    ev["act"] = first_crossing(w, "v(xtim.act)", vp / 2, t_clk, t1, +1)
    ev["wlen"] = first_crossing(w, "v(wlen)", vp / 2, t_clk, t1, +1)
    ev["wl"] = first_crossing(w, "v(wl15)", vp / 2, t_clk, t1, +1)
    ev["cut"] = first_crossing(w, f"v(rsel_b{half})", 0.9 * vp, t_clk, t1, +1)
    ev["sae"] = first_crossing(w, "v(sae)", vp / 2, ev["cut"], t1, +1)
    so = "v(so_s)" if bit else "v(so_r)"
    ev["so"] = first_crossing(w, so, vp / 2, ev["cut"], t1, +1)
    ev["dout"] = valid_entry(w, "v(dout)", bit, t_clk, t1, supply)
    order = ["clk", "act", "wl", "cut", "sae", "so", "dout"]
    for a, b in zip(order, order[1:]):
        if not ev[b] > ev[a]:
            raise SystemExit(f"read at {t0 / NS:.1f} ns: {b} at {ev[b] / NS:.4f} ns is not after "
                             f"{a} at {ev[a] / NS:.4f} ns")
    ev["dec"] = settle_time(w, PREDEC, t_clk, ev["cut"], vp)
    ev["dv_cut"] = abs(w.at("v(xs.st)", ev["cut"]) - w.at("v(xs.sb)", ev["cut"]))
    return ev


def stages(ev):
    """gb_model's parameters (ns, mV) from one read's events; the six stages telescope."""
    d = lambda a, b: (ev[b] - ev[a]) / NS  # noqa: E731
    return {"T_CLK_ACT": d("clk", "act"), "T_ACT_WL": d("act", "wl"), "T_WL_CUT": d("wl", "cut"),
            "T_CUT_SAE": d("cut", "sae"), "T_SAE_SO": d("sae", "so"), "T_SO_DOUT": d("so", "dout"),
            "T_CLK_DEC": d("clk", "dec"), "T_ACT_WLEN": d("act", "wlen"),
            "DV_CUT_MV": ev["dv_cut"] * 1e3, "total": d("clk", "dout")}


def worst_read(reads):
    """reads: [(label, stages dict)]. The read with the longest CLK-to-DOUT (the first of
    equals) supplies every stage; the checks are the worst over all reads (the latest decoder
    settling, the smallest differential at the cut-off). Returns (label, params)."""
    if not reads:
        raise SystemExit("no read measured")
    label, worst = reads[0]
    for lb, s in reads[1:]:
        if s["total"] > worst["total"]:
            label, worst = lb, s
    out = {k: worst[k] for k in STAGES + ["T_ACT_WLEN", "total"]}
    out["T_CLK_DEC"] = max(s["T_CLK_DEC"] for _, s in reads)
    out["DV_CUT_MV"] = min(s["DV_CUT_MV"] for _, s in reads)
    return label, out


def bit_at(w, name, t, supply):
    """The logic level of a VDD-domain vector at t: 1, 0, or None between 10 % and 90 %."""
    v = w.at(name, t)
    return 1 if v >= 0.9 * supply else 0 if v <= 0.1 * supply else None


def vddp_on(w, t0, t1, tol=0.05):
    """Wake-up: from HDR_EN's 50 % rise after t0 to the instant VDDP comes within tol of VDD
    for good (the last entry into the band before t1). Returns seconds."""
    t_en = first_crossing(w, "v(hdr_en)", w.at("v(vdd)", t0) / 2, t0, t1, +1)
    ts, vd, vp = w.t, w.sig("v(vdd)"), w.sig("v(xcore.vddp)")
    gap = [(d - p) - tol * d for d, p in zip(vd, vp)]
    last_out = None
    for i, t in enumerate(ts):
        if t_en <= t <= t1 and gap[i] > 0:
            last_out = i
    if last_out is None:
        raise SystemExit(f"VDDP was never below {100 * (1 - tol):.0f} % of VDD after HDR_EN rose")
    i = last_out
    if i + 1 >= len(ts) or ts[i + 1] > t1:
        raise SystemExit(f"VDDP not within {100 * tol:.0f} % of VDD by {t1 / NS:.1f} ns")
    t_in = ts[i] + (ts[i + 1] - ts[i]) * gap[i] / (gap[i] - gap[i + 1])
    return t_in - t_en


def settled_current(w, names, a, b, c, rel=0.05, floor=1e-9):
    """The summed average current of names (A; 0 V sense sources, positive into the macro)
    over [b, c], which must agree with that over [a, b] within rel (or floor)."""
    first = sum(w.average(n, a, b) for n in names)
    last = sum(w.average(n, b, c) for n in names)
    if abs(last - first) > max(rel * abs(last), floor):
        raise SystemExit(f"current not settled: {first * 1e6:.4f} uA over {a / NS:.0f}-{b / NS:.0f} ns, "
                         f"{last * 1e6:.4f} uA over {b / NS:.0f}-{c / NS:.0f} ns")
    return last


# the parameter file: "NAME = value" lines -----------------------------------------------------

def format_params(corner, params, source):
    """The parameter file's text: a comment naming the run, then NAME = value for every name."""
    missing = [n for n in PARAMS if n not in params]
    if missing:
        raise SystemExit(f"parameters missing: {', '.join(missing)}")
    lines = [f"# gb_model parameters at {corner}: {source}", f"CORNER = {corner}"]
    for n in PARAMS:
        v = params[n]
        if not isinstance(v, (int, float)) or not math.isfinite(v):
            raise SystemExit(f"{n} = {v!r} is not a number")
        lines.append(f"{n} = {v:.4f}")
    return "\n".join(lines) + "\n"


LINE = re.compile(r"^([A-Z][A-Z0-9_]*)\s*=\s*(\S+)\s*$")


def parse_params(text, where="parameters"):
    """A parameter file's text to (corner, {name: float}). Every line must be a comment, blank,
    or NAME = value; every name of PARAMS must be there once, and nothing else."""
    corner, out = None, {}
    for n, ln in enumerate(text.splitlines(), start=1):
        s = ln.strip()
        if not s or s.startswith("#"):
            continue
        m = LINE.match(s)
        if not m:
            raise SystemExit(f"{where} line {n}: not NAME = value: {s[:60]!r}")
        name, val = m.groups()
        if name in out or (name == "CORNER" and corner is not None):
            raise SystemExit(f"{where} line {n}: {name} given twice")
        if name == "CORNER":
            corner = val
            continue
        if name not in PARAMS:
            raise SystemExit(f"{where} line {n}: unknown parameter {name}")
        try:
            out[name] = float(val)
        except ValueError:
            raise SystemExit(f"{where} line {n}: {val!r} is not a number")
        if not math.isfinite(out[name]):
            raise SystemExit(f"{where} line {n}: {val!r} is not finite")
    if corner is None:
        raise SystemExit(f"{where}: no CORNER line")
    missing = [p for p in PARAMS if p not in out]
    if missing:
        raise SystemExit(f"{where}: missing {', '.join(missing)}")
    return corner, out


# the Icarus run's report ------------------------------------------------------------------------

TB_READ = re.compile(r"^read edge (\d+) word (\d+): expected 0x([0-9a-f]{2}), DOUT 0x([0-9a-fxz]{2}) "
                     r"at ([0-9.]+) ns, access ([0-9.]+) ns$")
TB_DONE = re.compile(r"^done: (\d+) reads, (\d+) wrong$")


def parse_tb(text, n_reads):
    """The testbench's report: one `read edge ...` line per measured read and a `done:` line.
    Any other line, a wrong word, a missing read or a missing `done:` stops. Returns the
    worst access (ns) and the per-read list."""
    reads, done = [], None
    for ln in text.splitlines():
        s = ln.strip()
        if not s:
            continue
        m = TB_READ.match(s)
        if m:
            k, a, exp, got, _, acc = m.groups()
            if exp != got:
                raise SystemExit(f"model: read edge {k} word {a} expected 0x{exp}, got 0x{got}")
            reads.append((int(k), int(a), float(acc)))
            continue
        m = TB_DONE.match(s)
        if m:
            done = (int(m.group(1)), int(m.group(2)))
            continue
        raise SystemExit(f"model testbench: unparsed line {s[:80]!r}")
    if done is None:
        raise SystemExit("model testbench: no `done:` line (the run did not finish)")
    if done[1] != 0 or done[0] != n_reads or len(reads) != n_reads:
        raise SystemExit(f"model testbench: {len(reads)} reads reported, done says {done}, "
                         f"expected {n_reads} reads and none wrong")
    return max(r[2] for r in reads), reads


def error_pct(model_ns, transistor_ns):
    """(|model - transistors| / transistors, signed (model - transistors) / transistors), %."""
    if not transistor_ns > 0:
        raise SystemExit(f"transistor access {transistor_ns!r} ns is not positive")
    d = 100.0 * (model_ns - transistor_ns) / transistor_ns
    return abs(d), d
