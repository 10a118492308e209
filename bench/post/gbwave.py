"""Reading and measuring the waveforms that gurnard-bank's whole-macro decks write.

A deck writes its saved vectors with wrdata (wr_singlescale, wr_vecnames) into the run
folder; these helpers read that table and take levels, crossings and averages from it.
Every figure a post script prints is measured here from the simulated waveform.
"""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import gen_cases  # noqa: E402  (the sequences the decks ran)


class Wave:
    def __init__(self, path):
        with open(path) as f:
            head = f.readline().split()
            rows = [list(map(float, ln.split())) for ln in f if ln.strip()]
        if not rows:
            raise SystemExit(f"{path}: no data")
        self.names = [h.lower() for h in head]
        cols = list(zip(*rows))
        self.t = list(cols[0])
        self.v = {n: list(c) for n, c in zip(self.names[1:], cols[1:])}

    def sig(self, name):
        name = name.lower()
        if name not in self.v:
            raise SystemExit(f"vector {name} not in the deck's output ({', '.join(self.v)})")
        return self.v[name]

    def at(self, name, t):
        """Linear interpolation of a vector at time t (s)."""
        y, ts = self.sig(name), self.t
        lo, hi = 0, len(ts) - 1
        if t <= ts[0] or t >= ts[-1]:
            raise SystemExit(f"time {t} outside the run")
        while hi - lo > 1:
            mid = (lo + hi) // 2
            if ts[mid] <= t:
                lo = mid
            else:
                hi = mid
        f = (t - ts[lo]) / (ts[hi] - ts[lo]) if ts[hi] > ts[lo] else 0.0
        return y[lo] + f * (y[hi] - y[lo])

    def crossings(self, name, level, t0, t1):
        """Times in [t0, t1] where the vector crosses level, with direction (+1 rising)."""
        y, ts = self.sig(name), self.t
        out = []
        for i in range(1, len(ts)):
            if ts[i] < t0:
                continue
            if ts[i - 1] > t1:
                break
            a, b = y[i - 1] - level, y[i] - level
            if a == 0:
                continue
            if a * b <= 0 and b != a:
                tc = ts[i - 1] + (ts[i] - ts[i - 1]) * a / (a - b)
                if t0 <= tc <= t1:
                    out.append((tc, 1 if b > a else -1))
        return out

    def average(self, name, t0, t1):
        """Time average over [t0, t1] (trapezoids)."""
        y, ts = self.sig(name), self.t
        acc, span = 0.0, 0.0
        for i in range(1, len(ts)):
            a, b = max(ts[i - 1], t0), min(ts[i], t1)
            if b <= a:
                continue
            ya = self.at(name, a) if a != ts[i - 1] else y[i - 1]
            yb = self.at(name, b) if b != ts[i] else y[i]
            acc += 0.5 * (ya + yb) * (b - a)
            span += b - a
        if span <= 0:
            raise SystemExit(f"empty window {t0}..{t1}")
        return acc / span

    def maximum(self, name, t0, t1):
        y, ts = self.sig(name), self.t
        vals = [y[i] for i in range(len(ts)) if t0 <= ts[i] <= t1]
        if not vals:
            raise SystemExit(f"empty window {t0}..{t1}")
        return max(vals)


def vdd():
    v = os.environ.get("SIGNOFF_VDD")
    if v is None:
        raise SystemExit("SIGNOFF_VDD is not set")
    return float(v)


def run_file(name):
    d = os.environ.get("SIGNOFF_DIR")
    if not d:
        raise SystemExit("SIGNOFF_DIR is not set")
    return os.path.join(d, name)


def ns(k):
    """CLK rise k of the generated sequence, in seconds."""
    return gen_cases.edge(k) * 1e-9


def read_word(w, k, supply, margin_ns=0.1):
    """The word on DOUT just before edge k+1 for a read at edge k, or None where any bit sits
    between 10% and 90% of the supply (not a valid level)."""
    t = ns(k + 1) - margin_ns * 1e-9
    value = 0
    for b in range(gen_cases.BITS):
        v = w.at(f"v(dout{b})", t)
        if v >= 0.9 * supply:
            value |= 1 << b
        elif v > 0.1 * supply:
            return None
    return value


def bits_correct(w, reads, supply):
    """Count of bits read right over the reads (edge, addr, expected)."""
    good = 0
    misses = []
    for k, addr, exp in reads:
        got = read_word(w, k, supply)
        if got is None:
            misses.append(f"edge {k} word {addr}: expected 0x{exp:02X}, DOUT not at a valid level")
            continue
        good += gen_cases.BITS - bin(got ^ exp).count("1")
        if got != exp:
            misses.append(f"edge {k} word {addr}: expected 0x{exp:02X}, read 0x{got:02X}")
    return good, misses


def idle_current(w, first_access_edge):
    """DR-3: the VDD current (A) of the idle cycle before the first access, with every cell
    set by .ic: (static, in CLK's low phase once the access chain has settled; the cycle's
    average, with its clock edges and the chain, which runs on every edge, EN or not)."""
    k = first_access_edge
    static = -w.average("i(vsup)", ns(k - 1) + 5.5e-9, ns(k) - 0.5e-9)
    cycle = -w.average("i(vsup)", ns(k - 1), ns(k) - 0.2e-9)
    return static, cycle


def print_idle(w, first_access_edge):
    static, cycle = idle_current(w, first_access_edge)
    print(f"idle_static_vdd_ua = {static * 1e6:.3f}")
    print(f"idle_cycle_vdd_ua = {cycle * 1e6:.3f}")
