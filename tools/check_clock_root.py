#!/usr/bin/env python3
"""Clock-root check of gb_ctrl's mapped netlist."""
import argparse
import re
import sys

KIT = "sky130_fd_sc_hd__"
ICG = re.compile(r"^sky130_fd_sc_hd__s?dlclkp_\d+$")
PARK = re.compile(r"^sky130_fd_sc_hd__or2_\d+$")
# flops: dff-style cells with a clock pin; latches: dl* other than the gates and delay cells
FLOP = re.compile(r"^sky130_fd_sc_hd__(s?df|sedf|edf)\w*$")
LATCH = re.compile(r"^sky130_fd_sc_hd__(dlx|dlr)\w*$")
# cells a clock may pass through on its way from the gate to a flop (the flow's clock tree)
TREE = re.compile(r"^sky130_fd_sc_hd__(clkbuf|clkinv|clkinvlp|clkdlybuf4s\d+|buf|inv|"
                  r"bufinv|dlygate4sd\d|dlymetal6s\d+s)_\d+$")
OUT_PINS = {"X", "Y", "Q", "Q_N", "GCLK", "HI", "LO", "COUT", "SUM"}


class NetlistError(Exception):
    pass


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)  # Yosys attributes
    return re.sub(r"//[^\n]*", " ", text)


def ident(tok):
    tok = tok.strip()
    if tok.startswith("\\"):
        tok = tok[1:]
    return tok.strip()


def parse(text):
    """Returns (ports {name: dir}, instances [(cell, inst, {pin: net})], aliases [(a, b)])."""
    text = strip_comments(text)
    mods = re.findall(r"\bmodule\b", text)
    if len(mods) != 1:
        raise NetlistError(f"expected one module, found {len(mods)}")
    body = text[text.index("module"):]
    if "endmodule" not in body:
        raise NetlistError("no endmodule")
    body = body[:body.index("endmodule")]
    stmts = body.split(";")
    ports, insts, aliases = {}, [], []
    for st in stmts[1:]:
        st = " ".join(st.split())
        if not st:
            continue
        m = re.match(r"^(input|output|inout)\s+(?:wire\s+)?(?:\[[^\]]*\]\s*)?(.+)$", st)
        if m:
            for name in m.group(2).split(","):
                ports[ident(name)] = m.group(1)
            continue
        if re.match(r"^(wire|reg|supply0|supply1|tri)\b", st):
            continue
        m = re.match(r"^assign\s+(\S+(?:\s*\[[^\]]*\])?)\s*=\s*(\S+(?:\s*\[[^\]]*\])?)$", st)
        if m:
            aliases.append((ident(m.group(1)), ident(m.group(2))))
            continue
        m = re.match(r"^(\S+)\s+(\\\S+|\S+)\s*\((.*)\)$", st)
        if not m:
            raise NetlistError(f"unparsed statement: {st[:80]}")
        cell, inst, conns = m.group(1), ident(m.group(2)), m.group(3)
        pins = {}
        for pm in re.finditer(r"\.(\w+)\s*\(\s*(\\\S+\s|[^()\s]*)\s*\)", conns):
            pins[pm.group(1)] = ident(pm.group(2))
        if re.sub(r"\.(\w+)\s*\(\s*(\\\S+\s|[^()\s]*)\s*\)", "", conns).replace(",", "").strip():
            raise NetlistError(f"unparsed connections of {inst}: {conns[:80]}")
        insts.append((cell, inst, pins))
    return ports, insts, aliases


def park_faults(cell, inst, pins, clk_net, pd_net, loads, find):
    """Faults of one gate on the raw clock taken as the park gate CLK OR PD (empty: it is)."""
    if not PARK.match(cell):
        return [f"{cell} {inst} is on the raw clock, ahead of the clock gate"]
    faults = []
    if set(pins) != {"A", "B", "X"}:
        faults.append(f"park gate {cell} {inst}: pins {', '.join(sorted(pins))}, not A, B, X")
        return faults
    ins = sorted(find(pins[p]) for p in ("A", "B"))
    if pd_net is None:
        faults.append(f"park gate {cell} {inst}: the netlist has no PD input port")
    elif ins != sorted([clk_net, pd_net]):
        other = [n for n in (find(pins["A"]), find(pins["B"])) if n != clk_net]
        faults.append(f"park gate {cell} {inst}: inputs are not the clock port and the PD "
                      f"port themselves (other input: net {other[0] if other else clk_net})")
    out = find(pins["X"])
    sinks = loads.get(out, [])
    if len(sinks) != 1 or not (ICG.match(sinks[0][0]) and sinks[0][2] == "CLK"):
        names = ", ".join(f"{c} {i} pin {p}" for c, i, p in sinks) or "nothing"
        faults.append(f"park gate {cell} {inst}: its output reaches {names}, "
                      "not one clock gate's CLK pin alone")
    return faults


def check(text, clock="clk", pd="pd"):
    """Returns a list of faults (empty: the netlist passes)."""
    try:
        ports, insts, aliases = parse(text)
    except NetlistError as e:
        return [f"cannot read the netlist: {e}"]
    if ports.get(clock) != "input":
        return [f"no input port '{clock}'"]
    # nets joined by assign are one net
    root = {}

    def find(n):
        while root.get(n, n) != n:
            n = root[n]
        return n
    for a, b in aliases:
        root[find(a)] = find(b)
    drivers, loads = {}, {}
    for cell, inst, pins in insts:
        for pin, net in pins.items():
            if not net:
                continue
            net = find(net)
            if pin in OUT_PINS:
                if net in drivers:
                    return [f"net {net} has two drivers"]
                drivers[net] = (cell, inst, pin)
            else:
                loads.setdefault(net, []).append((cell, inst, pin))
    faults = []
    clk_net = find(clock)
    if clk_net in drivers:
        faults.append(f"the clock port's net is also driven by {drivers[clk_net][1]}")
    icgs = [(inst, pins) for cell, inst, pins in insts if ICG.match(cell)]
    if not icgs:
        faults.append("no kit clock gate (dlclkp) in the netlist")
    pd_net = find(pd) if ports.get(pd) == "input" else None
    if pd_net is not None and pd_net in drivers:
        pd_net = None
    by_inst = {inst: pins for cell, inst, pins in insts}
    parked = set()   # outputs of park gates that passed
    for cell, inst, pin in loads.get(clk_net, []):
        if ICG.match(cell) and pin == "CLK":
            continue
        f = park_faults(cell, inst, by_inst[inst], clk_net, pd_net, loads, find)
        if f:
            faults += f
        else:
            parked.add(find(by_inst[inst]["X"]))
    for inst, pins in icgs:
        net = find(pins.get("CLK", ""))
        if net != clk_net and net not in parked:
            faults.append(f"clock gate {inst}: CLK is neither the clock port itself nor "
                          f"CLK OR PD (net {pins.get('CLK')})")
    seq = 0
    for cell, inst, pins in insts:
        if FLOP.match(cell):
            cpins = [p for p in ("CLK", "CLK_N") if p in pins]
        elif LATCH.match(cell):
            cpins = [p for p in ("GATE", "GATE_N") if p in pins]
        else:
            continue
        seq += 1
        if len(cpins) != 1:
            faults.append(f"{cell} {inst}: no clock pin found")
            continue
        net, path = find(pins[cpins[0]]), []
        while True:
            d = drivers.get(net)
            if d is None:
                faults.append(f"{cell} {inst}: clock from {'the raw clock port' if net == clk_net else 'undriven net ' + net}"
                              + (f" through {' '.join(path)}" if path else ""))
                break
            dcell, dinst, dpin = d
            if ICG.match(dcell) and dpin == "GCLK":
                break
            if TREE.match(dcell) and "A" in by_inst[dinst] and len(path) < 64:
                path.append(dinst)
                net = find(by_inst[dinst]["A"])
                continue
            faults.append(f"{cell} {inst}: clock from {dcell} {dinst} ({dpin}), not from a clock gate")
            break
    if seq == 0:
        faults.append("no flop or latch found: not gb_ctrl's mapped netlist")
    return faults


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("netlist")
    ap.add_argument("--clock", default="clk")
    ap.add_argument("--pd", default="pd")
    a = ap.parse_args()
    try:
        with open(a.netlist) as f:
            text = f.read()
    except OSError as e:
        print(f"check_clock_root: FAIL: {e}")
        return 1
    faults = check(text, a.clock, a.pd)
    for f in faults:
        print(f"check_clock_root: FAIL: {f}")
    if faults:
        return 1
    print(f"check_clock_root: PASS: {a.netlist}: the clock port reaches only the clock gate, "
          "straight or through CLK OR PD, and every flop and latch is clocked from its GCLK")
    return 0


if __name__ == "__main__":
    sys.exit(main())
