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
    """A table of vectors against time. Every row must hold a number for every column: a short
    row, a word that is not a number, a missing or an empty file each stop the script."""

    def __init__(self, path):
        try:
            f = open(path)
        except OSError as e:
            raise SystemExit(f"{path}: {e.strerror}")
        with f:
            head = f.readline().split()
            rows = []
            for n, ln in enumerate(f, start=2):
                if not ln.strip():
                    continue
                p = ln.split()
                if len(p) != len(head):
                    raise SystemExit(f"{path} line {n}: {len(p)} fields, the header names {len(head)}")
                try:
                    rows.append([float(x) for x in p])
                except ValueError:
                    raise SystemExit(f"{path} line {n}: not a number in {ln.strip()[:60]!r}")
        if not head or not rows:
            raise SystemExit(f"{path}: no data")
        self._set([h.lower() for h in head], rows)

    @classmethod
    def from_columns(cls, names, columns):
        """A Wave from in-memory columns, the first being time (for the measurements' tests)."""
        w = cls.__new__(cls)
        w._set([n.lower() for n in names], list(zip(*columns)))
        return w

    def _set(self, names, rows):
        self.names = names
        cols = list(zip(*rows))
        self.t = list(cols[0])
        if any(b <= a for a, b in zip(self.t, self.t[1:])):
            raise SystemExit("time does not increase from row to row")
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


# the CLK fall (5 ns after the rise) draws about 220 uA at tt for its first half
# nanosecond; its tail lasts to about 7 ns at tt and about 8 ns at ss_cold (44 uA from 7.0
# to 7.5 ns, 4 uA from 8.0 to 8.5 ns: march part 0, the cycle before the first access, CI
# run, extracted slice). The static window runs from 8.5 ns to 0.2 ns before the next rise.
STATIC_FROM_NS = 8.5
STATIC_TO_NS = 9.8


def idle_current(w, first_access_edge):
    """DR-3: the VDD current (A) of the idle cycle before the first access, with every cell
    set by .ic: (static, in CLK's low phase from STATIC_FROM_NS after the rise, once the CLK
    fall at 5 ns has settled at every corner, to STATIC_TO_NS; the cycle's average, with its
    clock edges and the chain, which runs on every edge, EN or not)."""
    k = first_access_edge
    static = -w.average("i(vsup)", ns(k - 1) + STATIC_FROM_NS * 1e-9,
                        ns(k - 1) + STATIC_TO_NS * 1e-9)
    cycle = -w.average("i(vsup)", ns(k - 1), ns(k) - 0.2e-9)
    return static, cycle


def print_idle(w, first_access_edge):
    static, cycle = idle_current(w, first_access_edge)
    print(f"idle_static_vdd_ua = {static * 1e6:.3f}")
    print(f"idle_cycle_vdd_ua = {cycle * 1e6:.3f}")


def first_crossing(w, name, level, t0, t1, direction):
    """The first crossing of level in [t0, t1] in the given direction (+1 rising, -1 falling)."""
    x = [t for t, d in w.crossings(name, level, t0, t1) if d == direction]
    if not x:
        raise SystemExit(f"no {'rise' if direction > 0 else 'fall'} of {name} through "
                         f"{level:.3f} in {t0 * 1e9:.3f}..{t1 * 1e9:.3f} ns")
    return x[0]


def valid_entry(w, name, one, t0, t1, supply):
    """The last entry of a DOUT vector into its valid band in [t0, t1]: at least 90 % of the
    supply for a one, at most 10 % for a zero, held from there to t1. t0 where it was in the
    band throughout. A vector out of its band at t1 stops the measurement."""
    level = (0.9 if one else 0.1) * supply
    inside = (lambda v: v >= level) if one else (lambda v: v <= level)
    if not inside(w.at(name, t1)):
        raise SystemExit(f"{name} at {w.at(name, t1):.3f} V at {t1 * 1e9:.3f} ns: not a valid "
                         f"{1 if one else 0}")
    x = w.crossings(name, level, t0, t1)
    if not x:
        return t0
    t, d = x[-1]
    if d != (1 if one else -1):
        raise SystemExit(f"{name} left its valid band at {t * 1e9:.3f} ns")
    return t


def access_time(w, t_clk, t1, supply, word, bits):
    """Read access to valid data: CLK 50 % (t_clk) to the last entry of the last DOUT bit into
    its valid band for the word read (valid_entry), every bit held there to t1, the next
    edge."""
    last = max(valid_entry(w, f"v(dout{b})", (word >> b) & 1, t_clk, t1, supply)
               for b in range(bits))
    return last - t_clk


def half_supply_time(w, t_clk, t1, supply, bits):
    """CLK 50 % to the last DOUT bit's 50 % crossing before t1 (the earlier definition of read
    access, printed beside it). Each bit must cross exactly once (it alternates on every
    read)."""
    last = None
    for b in range(bits):
        x = w.crossings(f"v(dout{b})", supply / 2, t_clk, t1)
        if len(x) != 1:
            raise SystemExit(f"DOUT{b} crossed half supply {len(x)} times after "
                             f"{t_clk * 1e9:.3f} ns")
        last = x[0][0] if last is None else max(last, x[0][0])
    return last - t_clk


def dv_at_sae(w, t_clk, t1, vddp, pairs, sae="v(xcore.sae)"):
    """The differential |p - n| of each (p, n) pair of vectors at the instant SAE rises through
    10% of VDDP (after t_clk): (that instant, [dv of each pair])."""
    t = first_crossing(w, sae, 0.1 * vddp, t_clk, t1, +1)
    return t, [abs(w.at(p, t) - w.at(n, t)) for p, n in pairs]


def worst_droop(w, t_a, t_b, high="v(vdd)", low="v(xcore.vddp)", span=100e-12, step=20e-12):
    """DR-11: the largest average of high - low over any span-long window in [t_a, t_b],
    windows stepped by step."""
    droop, t = None, t_a
    while t + span <= t_b + 1e-18:
        d = w.average(high, t, t + span) - w.average(low, t, t + span)
        droop = d if droop is None else max(droop, d)
        t += step
    if droop is None:
        raise SystemExit(f"window {t_a}..{t_b} shorter than {span}")
    return droop


def worst_by_half(reads):
    """reads: (half, access, dv, bl_dv) of each read. The longest access and the smallest
    differentials, per half and over all: {half or 'all': {'access', 'dv', 'bl_dv'}}."""
    if not reads:
        raise SystemExit("no read measured")
    out = {}
    for h, acc, dv, bl in reads:
        for key in (h, "all"):
            o = out.setdefault(key, {"access": acc, "dv": dv, "bl_dv": bl})
            o["access"] = max(o["access"], acc)
            o["dv"] = min(o["dv"], dv)
            o["bl_dv"] = min(o["bl_dv"], bl)
    return out


def stop_on_misses(misses, what):
    """Print each wrong read and stop: a bench whose reads went wrong measures nothing."""
    for m in misses:
        print("miss:", m)
    if misses:
        raise SystemExit(f"{len(misses)} of {what} returned wrong data")


def rise_charge_current(w, pin, t0, t1, supply, rate):
    """The current (A) a pin draws from its driver over [t0, t1]: for a pin that toggles, the
    mean charge delivered into the macro on its rising edges times rate (Hz); for a pin held
    at one level, its average current. A rising edge's charge is the current's integral from
    halfway through the low phase before it to halfway through the high phase after it (the
    midpoints between its 50 % crossing and its neighbours'); an edge without both neighbours
    in the window is not counted, and a toggling pin with no edge counted stops."""
    x = w.crossings(f"v({pin})", supply / 2, t0, t1)
    if not x:
        return w.average(f"i(vi_{pin})", t0, t1)
    if not rate > 0:
        raise SystemExit(f"rate {rate!r} is not positive")
    charges = []
    for j, (t, d) in enumerate(x):
        if d < 0 or j == 0 or j == len(x) - 1:
            continue
        (ta, da), (tb, db) = x[j - 1], x[j + 1]
        if da > 0 or db > 0:
            raise SystemExit(f"{pin}: two rising crossings in a row near {t * 1e9:.3f} ns")
        a, b = 0.5 * (ta + t), 0.5 * (t + tb)
        charges.append(w.average(f"i(vi_{pin})", a, b) * (b - a))
    if not charges:
        raise SystemExit(f"{pin}: toggles in {t0 * 1e9:.3f}..{t1 * 1e9:.3f} ns, "
                         "but no rising edge with both neighbours in the window")
    return sum(charges) / len(charges) * rate


def pd_current(w, t0, t1, supply, pins, rate, vdd_sense, vdd_sign, branches):
    """Power-down current over [t0, t1] (A): VDD's average current (vdd_sense times vdd_sign,
    so that it is positive into the macro) plus each pin's rise_charge_current. branches:
    {name: vector} of 0 V sources inside VDD (positive into the macro), each averaged; 'rest'
    is VDD's current less their sum (what no branch senses: the grid decoupling's C dV/dt).
    Returns {'vdd', 'pins', 'total', 'rest', 'branch': {name: A}, 'pin': {pin: A}}."""
    i_vdd = vdd_sign * w.average(vdd_sense, t0, t1)
    br = {n: w.average(v, t0, t1) for n, v in branches.items()}
    pin = {p: rise_charge_current(w, p, t0, t1, supply, rate) for p in pins}
    i_pins = sum(pin.values())
    return {"vdd": i_vdd, "pins": i_pins, "total": i_vdd + i_pins,
            "rest": i_vdd - sum(br.values()), "branch": br, "pin": pin}
