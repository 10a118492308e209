#!/usr/bin/env python3
"""rsnm post: read static noise margin from the butterfly."""
import math
import os
import sys


def load(path):
    """x, fa(x), fb(x) from wrdata's four columns (x ya x yb). A first line of names is
    allowed; any other line that is not four numbers stops the script (a check that can't
    read its input fails)."""
    xs, ya, yb = [], [], []
    try:
        f = open(path)
    except OSError as e:
        raise SystemExit(f"rsnm.py: {path}: {e.strerror}")
    with f:
        for n, line in enumerate(f, start=1):
            p = line.split()
            if not p:
                continue
            try:
                vals = [float(t) for t in p]
            except ValueError:
                if n == 1 and not any(t[0].isdigit() for t in p):
                    continue
                raise SystemExit(f"rsnm.py: {path} line {n}: not a number: {line.strip()[:60]!r}")
            if len(vals) != 4:
                raise SystemExit(f"rsnm.py: {path} line {n}: {len(vals)} fields, not 4")
            xs.append(vals[0])
            ya.append(vals[1])
            yb.append(vals[3])
    return xs, ya, yb


def rotate(points):
    """(x, y) -> sorted (u, v), u strictly increasing."""
    r = 1.0 / math.sqrt(2.0)
    uv = sorted(((x - y) * r, (x + y) * r) for x, y in points)
    out = []
    for u, v in uv:
        if out and u <= out[-1][0]:
            continue
        out.append((u, v))
    return out


def interp(curve, u):
    """v of a rotated curve at u (linear), None outside its range."""
    lo, hi = 0, len(curve) - 1
    if u < curve[lo][0] or u > curve[hi][0]:
        return None
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if curve[mid][0] <= u:
            lo = mid
        else:
            hi = mid
    u0, v0 = curve[lo]
    u1, v1 = curve[hi]
    if u1 == u0:
        return v0
    return v0 + (v1 - v0) * (u - u0) / (u1 - u0)


def snm(xs, ya, yb):
    """(lobe 1, lobe 2) in volts: the largest square of each lobe of the butterfly."""
    # In axes turned 45 degrees both curves are single-valued in u, and a square's diagonal
    # lies at fixed u, so each lobe's side is max |v_b - v_a| / sqrt2.
    if len(xs) < 100:
        raise SystemExit(f"rsnm.py: {len(xs)} points, too few for a butterfly")
    ca = rotate(zip(xs, ya))          # curve A: y = fa(x)
    cb = rotate(zip(yb, xs))          # curve B: x = fb(y)
    # sample u on the union of both curves' points, where both are defined
    us = sorted(set(u for u, _ in ca) | set(u for u, _ in cb))
    dpos, dneg = 0.0, 0.0
    for u in us:
        va, vb = interp(ca, u), interp(cb, u)
        if va is None or vb is None:
            continue
        d = vb - va
        dpos = max(dpos, d)
        dneg = max(dneg, -d)
    return dpos / math.sqrt(2.0), dneg / math.sqrt(2.0)


def main():
    d = os.environ.get("SIGNOFF_DIR")
    if not d:
        raise SystemExit("rsnm.py: SIGNOFF_DIR is not set")
    lobe1, lobe2 = snm(*load(os.path.join(d, "rsnm.dat")))
    print("rsnm_lobe1_mv = %.2f" % (lobe1 * 1e3))
    print("rsnm_lobe2_mv = %.2f" % (lobe2 * 1e3))
    print("rsnm_mv = %.2f" % (min(lobe1, lobe2) * 1e3))
    return 0


if __name__ == "__main__":
    sys.exit(main())
