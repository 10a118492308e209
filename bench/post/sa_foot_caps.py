"""sa_foot_caps: ST-FOOT and SB-FOOT capacitance of the extracted gb_sa."""
import os
import sys

SUFFIX = {"f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def die(msg):
    sys.exit(f"sa_foot_caps: {msg}")


def value(tok, line):
    t = tok.lower()
    for s in ("ff", "af", "pf", "nf", "uf", "mf", "f", "a", "p", "n", "u", "m"):
        if t.endswith(s) and s[0] in SUFFIX:
            num, scale = t[: -len(s)], SUFFIX[s[0]]
            break
    else:
        num, scale = t, 1.0
    try:
        v = float(num) * scale
    except ValueError:
        die(f"garbled capacitor value {tok!r} in: {line.strip()}")
    if not v >= 0.0:
        die(f"negative or undefined capacitor value in: {line.strip()}")
    return v


def subckt_lines(text, name="gb_sa"):
    """The element lines of subcircuit `name`, with '+' continuations joined."""
    lines, out, inside, found = [], [], False, False
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        tok = line.split()
        if not tok:
            continue
        head = tok[0].lower()
        if head == ".subckt":
            if len(tok) > 1 and tok[1].lower() == name:
                inside, found = True, True
            continue
        if head == ".ends":
            inside = False
            continue
        if inside:
            out.append(line)
    if not found:
        die(f"no subcircuit {name} in the netlist")
    return out


def foot_caps(text):
    """(ST-FOOT, SB-FOOT) in farads from the netlist text."""
    st = sb = 0.0
    for line in subckt_lines(text):
        tok = line.split()
        if not tok[0][0] in "cC":
            continue
        if len(tok) < 4:
            die(f"short capacitor line: {line.strip()}")
        a, b = tok[1].lower(), tok[2].lower()
        v = value(tok[3], line)
        pair = {a, b}
        if pair == {"st", "foot"}:
            st += v
        elif pair == {"sb", "foot"}:
            sb += v
    if st <= 0.0 or sb <= 0.0:
        die(f"no capacitance between ST and FOOT ({st:g} F) or SB and FOOT ({sb:g} F)")
    return st, sb


def mismatch_pct(st, sb):
    return 100.0 * abs(st - sb) / min(st, sb)


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "cells.spice")
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        die(f"cannot read {path}: {e}")
    st, sb = foot_caps(text)
    print(f"st_foot_ff = {st * 1e15:.4f}")
    print(f"sb_foot_ff = {sb * 1e15:.4f}")
    print(f"foot_cap_mismatch_pct = {mismatch_pct(st, sb):.3f}")


if __name__ == "__main__":
    main(sys.argv)
