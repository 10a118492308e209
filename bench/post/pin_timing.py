"""Pin timing of gurnard-bank: setup and hold, READY's delays, DOUT's hold, pin capacitance."""
import math
import os
import subprocess
import sys

from gbwave import Wave, first_crossing, ns, gen_cases

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "bench", "model"))
import deck  # noqa: E402  (assembling and running decks in the run folder)

NS = 1e-9
BAND = 0.1              # valid band: within 10 % of a rail
PUSHOUT = 1.10          # CLK-to-Q at most 10 % above its settled value
RESOLUTION_NS = 0.005
SETUP_BRACKET_NS = (-1.0, 1.5)
HOLD_BRACKET_NS = (-1.5, 1.0)
SEED_NS = 0.04          # a bracket started on another class's result: this either side
WINDOW_NS = 5.5         # an edge is judged to this long after it (CLK falls at 5 ns)
PAUSE_NS = 5.8          # the transient pauses this long after each edge
SENTINEL_NS = 0.6       # a PWL corner this long after each pause (InputRun)
PREP_NS = 7.0           # the next edge's data is set this long after an edge
EDGE_NS = gen_cases.EDGE_NS
CHARGE_WINDOW_NS = (0.5, 1.5)
FAR_NS = 1.0            # a data edge this far from the clock edge leaves other classes alone
FIRST_TEST_EDGE = 3     # edge 0 sets every Q to 0, edges 1 and 2 are the reference
MAX_EDGES = 240

# the figures the bench prints, in order
FIGURES = ["setup_a_ns", "hold_a_ns", "setup_rw_ns", "hold_rw_ns", "setup_din_ns", "hold_din_ns",
           "setup_en_ns", "hold_en_ns", "setup_ns", "hold_ns", "ready_delay_ns",
           "ready_fall_pd_ns", "dout_hold_ns", "cap_a_ff", "cap_rw_ff", "cap_din_ff", "cap_en_ff",
           "cap_clk_ff", "cap_pd_ff"]


def report(fig):
    """The figures' `name = value` lines, EN's hold margin first."""
    missing = [n for n in FIGURES if n not in fig]
    if missing:
        raise SystemExit(f"pin timing: no {', '.join(missing)}")
    lines = [f"en_hold_margin_ns = {fig['ready_delay_ns'] - fig['hold_en_ns']:.4f}"]
    return lines + [f"{n} = {fig[n]:.4f}" for n in FIGURES]


# pins and flops of each class; the class's PWL source in bench/pin_timing/inputs.sp
CLASSES = {
    "a": ([f"a{i}" for i in range(5)], [f"qa{i}" for i in range(5)]),
    "rw": (["rw"], ["qrw"]),
    "din": ([f"din{i}" for i in range(8)], [f"qd{i}" for i in range(8)]),
    "en": (["ready"], ["en"]),
}
# test: (kind, Q's value after the edge), named by the data pin's edge around it. One class
# is tested near an edge, the others' pins still: 14 data pins switching at the edge moved
# EN's setup by 5 to 10 ps and the data classes' hold by 10 to 15 ps (ss_cold) through
# gb_inreg's shared clock phases. A data edge FAR_NS or more from the clock edge is clear.
TESTS = {
    "setup_rise": ("setup", 1),
    "setup_fall": ("setup", 0),
    "hold_fall": ("hold", 1),
    "hold_rise": ("hold", 0),
}
REF_EDGES = {1: 1, 0: 2}    # Q rises on edge 1 and falls on edge 2, the data settled


# decisions ----------------------------------------------------------------------------------

def in_band(v, one, vddp):
    return v >= (1 - BAND) * vddp if one else v <= BAND * vddp


def flop_test(w, q, t_clk, t_end, one, tcq_ref, vddp):
    """One flop at one test edge: Q must start in the band of the other value, enter the band
    of `one` after the edge and never leave it up to t_end, its CLK-to-Q (t_clk to Q's last
    50 % crossing toward `one`) at most PUSHOUT times tcq_ref. Returns (passed, tcq in s or
    None, why). A Q that does not start in its band stops: the trial's set-up failed."""
    name = f"v({q})"
    v0 = w.at(name, t_clk)
    if not in_band(v0, 1 - one, vddp):
        raise SystemExit(f"{q} at {v0:.3f} V at the edge {t_clk / NS:.3f} ns: not a valid "
                         f"{1 - one} before the test")
    direction = 1 if one else -1
    mid = [t for t, d in w.crossings(name, vddp / 2, t_clk, t_end) if d == direction]
    if not in_band(w.at(name, t_end), one, vddp):
        return False, None, f"{q} did not take {one}"
    level = (1 - BAND) * vddp if one else BAND * vddp
    x = w.crossings(name, level, t_clk, t_end)
    entry = next((t for t, d in x if d == direction), None)
    if entry is None or not mid:
        return False, None, f"{q} never crossed into its band"
    if any(t > entry and d == -direction for t, d in x):
        return False, None, f"{q} left its band"
    tcq = mid[-1] - t_clk
    if tcq > PUSHOUT * tcq_ref:
        return False, tcq, f"{q} CLK-to-Q {tcq / NS:.4f} ns, {100 * (tcq / tcq_ref - 1):.1f} % late"
    return True, tcq, ""


def class_test(w, flops, t_clk, t_end, one, refs, vddp):
    """Every flop of a class at one test edge: (passed, worst tcq, why). refs: {flop: tcq}."""
    ok, worst, why = True, 0.0, ""
    for q in flops:
        p, tcq, reason = flop_test(w, q, t_clk, t_end, one, refs[q], vddp)
        if not p and ok:
            ok, why = False, reason
        if tcq is not None:
            worst = max(worst, tcq)
    return ok, worst, why


def pin_time(w, pins, t_clk, t_source, rising, supply, kind):
    """The class's pins against the edge at 50 %: the worst over its pins of CLK to data
    (setup) or data to CLK (hold). Each pin must cross once in the direction within 0.6 ns of
    its source's edge t_source."""
    worst = None
    for p in pins:
        x = [t for t, d in w.crossings(f"v({p})", supply / 2, t_source - 0.6 * NS,
                                       t_source + 0.6 * NS) if d == (1 if rising else -1)]
        if len(x) != 1:
            raise SystemExit(f"{p}: {len(x)} {'rising' if rising else 'falling'} crossings "
                             f"near {t_source / NS:.3f} ns, one expected")
        t = t_clk - x[0] if kind == "setup" else x[0] - t_clk
        worst = t if worst is None else max(worst, t)
    return worst


def worst(values):
    """The largest of {name: value}: (name, value); the first name of equals."""
    if not values:
        raise SystemExit("nothing to take the worst of")
    name = max(values, key=lambda k: values[k])
    return name, values[name]


# bisection ----------------------------------------------------------------------------------

class Bisection:
    """The least passing offset in [lo, hi]: lo must fail and hi pass (tried first), then the
    bracket is halved to at most `resolution`, a bounded number of steps. `point` is the next
    offset to try; record() takes its verdict and what was measured there; result() gives hi
    and its measurement. With `after`, another bisection, this one waits for it and starts
    on its result +-seed_ns; if those ends do not differ it starts again on [lo, hi]."""

    def __init__(self, name, lo, hi, resolution, after=None, seed_ns=0.0):
        if not resolution > 0:
            raise SystemExit(f"{name}: resolution {resolution} unusable")
        self.name, self.resolution, self.after, self.seed_ns = name, resolution, after, seed_ns
        self.full = (lo, hi)
        self.fallback = None
        self._start(lo, hi)

    def _start(self, lo, hi):
        if not hi > lo:
            raise SystemExit(f"{self.name}: bracket {lo}..{hi} unusable")
        self.lo, self.hi = lo, hi
        self.steps = math.ceil(math.log2((hi - lo) / self.resolution))
        self.phase, self.tried, self.count, self.at_hi, self.point = "lo", 0, 0, None, lo

    @property
    def done(self):
        return self.phase == "done"

    @property
    def waiting(self):
        return self.after is not None and not self.after.done

    def release(self):
        """Start on the other bisection's result once it is done (and before any verdict)."""
        if self.after is not None and self.after.done:
            x = self.after.result()[0]
            self.after, self.fallback = None, self.full
            self._start(x - self.seed_ns, x + self.seed_ns)

    def record(self, passed, measured=None):
        if self.done or self.waiting:
            raise SystemExit(f"{self.name}: a verdict while it is not running")
        self.count += 1
        if self.phase == "lo" or self.phase == "hi":
            if passed == (self.phase == "lo"):
                if self.fallback:
                    self._start(*self.fallback)
                    self.fallback = None
                    return
                end = self.lo if self.phase == "lo" else self.hi
                raise SystemExit(f"{self.name}: {'passes' if passed else 'fails'} at the "
                                 f"bracket's {self.phase} end {end:+.4f} ns")
            if self.phase == "lo":
                self.phase, self.point = "hi", self.hi
                return
            self.phase, self.at_hi = "halve", measured
        elif passed:
            self.hi, self.at_hi = self.point, measured
        else:
            self.lo = self.point
        if self.hi - self.lo <= self.resolution * (1 + 1e-9):
            self.phase = "done"
            return
        if self.tried >= self.steps:
            raise SystemExit(f"{self.name}: bracket {self.hi - self.lo:.4f} ns after "
                             f"{self.steps} halvings")
        self.tried += 1
        self.point = 0.5 * (self.lo + self.hi)

    def result(self):
        if not self.done:
            raise SystemExit(f"{self.name}: bisection not finished")
        return self.hi, self.at_hi


# scheduling ---------------------------------------------------------------------------------

def edge_ns(k):
    return gen_cases.edge(k)


def remaining(b):
    """Verdicts a bisection still needs at most (its two ends and its halvings)."""
    return 0 if b.done or b.waiting else b.steps + 2 - b.count


def schedule(q_states, bisections):
    """One action for every class at the next edge, from each class's Q after the last one
    (0, 1, or None where its flops disagree or sit between the bands). A class may run the
    least advanced of its tests that start from its Q: ('test', name). Only one class an edge
    runs a test whose data moves within FAR_NS of the edge, the one with the most verdicts
    still to come; tests whose data moves further away run beside it. Every other class
    keeps its pins still near the edge: ('init', level) where no test of its own starts from
    its Q, so that it samples settled data set well before the edge, else ('idle', None)."""
    fits, need = {}, {}
    for c, tests in bisections.items():
        pending = [t for t, b in tests.items() if not b.done and not b.waiting]
        if not pending:
            continue
        q = q_states[c]
        ready = [t for t in pending if q is not None and TESTS[t][1] == 1 - q]
        if ready:
            fits[c] = min(ready, key=lambda t: tests[t].count)
        elif q is None:
            need[c] = 0 if any(TESTS[t][1] == 1 for t in pending) else 1
        else:
            need[c] = 1 - q
    actions = {c: ("idle", None) for c in bisections}
    for c, level in need.items():
        actions[c] = ("init", level)
    near = [c for c, t in fits.items() if abs(bisections[c][t].point) < FAR_NS]
    if near:
        c = max(near, key=lambda c: sum(remaining(b) for b in bisections[c].values()))
        actions[c] = ("test", fits[c])
    for c, t in fits.items():
        if c not in near:
            actions[c] = ("test", t)
    return actions


def action_events(action, k, offset, level):
    """The data edges (50 % time in ns at the source, level) of one action at edge k, from the
    data level left by the edges before: the level it needs is set PREP_NS after edge k - 1,
    and a test's data moves at its offset before (setup) or after (hold) edge k."""
    kind, what = action
    prep = edge_ns(k - 1) + PREP_NS
    if kind == "idle":
        return []
    if kind == "init":
        return [] if level == what else [(prep, what)]
    test_kind, one = TESTS[what]
    before = 1 - one if test_kind == "setup" else one
    ev = [] if level == before else [(prep, before)]
    ev.append((edge_ns(k) - offset, one) if test_kind == "setup" else (edge_ns(k) + offset, 1 - one))
    return ev


def check_events(events):
    """Data edges must not overlap and must come in time order."""
    for (a, _), (b, _) in zip(events, events[1:]):
        if b - a < 2 * EDGE_NS:
            raise SystemExit(f"data edges at {a:.3f} and {b:.3f} ns overlap")


def pwl_points(events, supply):
    """The PWL list (s, V) of 100 ps edges centred on each event, from 0 V."""
    pts, level = [0.0, 0.0], 0
    for t, v in events:
        pts += [(t - EDGE_NS / 2) * NS, level * supply, (t + EDGE_NS / 2) * NS, v * supply]
        level = v
    return pts


def characterise(run_edge, bisections, q_after, say=print, first=FIRST_TEST_EDGE,
                 limit=MAX_EDGES):
    """Run the bisections edge by edge until all are done. bisections: {class: {test:
    Bisection}}; q_after: {class: Q state} before edge `first`. run_edge(k, actions) runs
    edge k with {class: action} and returns {class: (passed, measured, Q state after)}
    (passed and measured None where the class did no test). Returns the edges used."""
    q, k = dict(q_after), first
    every = [b for tests in bisections.values() for b in tests.values()]
    while not all(b.done for b in every):
        if k >= limit:
            raise SystemExit(f"the bisections took more than {limit - first} edges")
        for b in every:
            b.release()
        actions = schedule(q, bisections)
        out = run_edge(k, actions)
        for c, (kind, what) in actions.items():
            passed, measured, q[c] = out[c]
            if kind == "test":
                if passed is None:
                    raise SystemExit(f"edge {k}: no verdict for {c} {what}")
                bisections[c][what].record(passed, measured)
        k += 1
    say(f"bisections done on edges {first} to {k - 1}")
    return k - first


# measurements -------------------------------------------------------------------------------

def clk_at(w, k, supply):
    t = edge_ns(k) * NS
    return first_crossing(w, "v(clk)", supply / 2, t - NS, t + NS, +1)


def reference(w, supply):
    """Each flop's settled CLK-to-Q, Q rising and falling: {1: {flop: s}, 0: {...}}."""
    refs = {}
    for one, k in REF_EDGES.items():
        t_clk = clk_at(w, k, supply)
        refs[one] = {}
        for _, flops in CLASSES.values():
            for q in flops:
                ok, tcq, why = flop_test(w, q, t_clk, t_clk + WINDOW_NS * NS, one, math.inf,
                                         supply)
                if not ok:
                    raise SystemExit(f"reference edge {k}: {why}")
                refs[one][q] = tcq
    return refs


def q_state(w, flops, vddp):
    """The class's Q at the end of the wave: 0 or 1 where every flop is in that band, else None."""
    vals = [w.sig(f"v({q})")[-1] for q in flops]
    for one in (0, 1):
        if all(in_band(v, one, vddp) for v in vals):
            return one
    return None


def edge_resolved(w, t_source, tol=0.2e-12):
    """The run stepped on both corners of a source's 100 ps edge centred on t_source (s):
    a source edge stepped over arrives at the pin at the wrong time."""
    for t in (t_source - EDGE_NS / 2 * NS, t_source + EDGE_NS / 2 * NS):
        if not any(abs(x - t) <= tol for x in w.t):
            raise SystemExit(f"the data edge at {t_source / NS:.4f} ns was stepped over: no "
                             f"time point within {tol * 1e12:.1f} ps of {t / NS:.4f} ns")


def judge_edge(w, k, c, action, offset, refs, supply):
    """One class at edge k: (passed, measured, Q state after) for a test, (None, None, Q state)
    otherwise; measured holds the pin-to-pin time (ns), the worst CLK-to-Q (ns) and why."""
    pins, flops = CLASSES[c]
    kind, what = action
    if kind == "test":
        test_kind, one = TESTS[what]
        t_clk = clk_at(w, k, supply)
        t_src = (edge_ns(k) - offset if test_kind == "setup" else edge_ns(k) + offset) * NS
        edge_resolved(w, t_src)
        ok, tcq, why = class_test(w, flops, t_clk, t_clk + WINDOW_NS * NS, one, refs[one], supply)
        rising = (one == 1) == (test_kind == "setup")
        pin = pin_time(w, pins, t_clk, t_src, rising, supply, test_kind)
        return ok, {"pin": pin / NS, "tcq": tcq / NS, "why": why}, q_state(w, flops, supply)
    return None, None, q_state(w, flops, supply)


def edge_charge(w, sense, t, before=CHARGE_WINDOW_NS[0], after=CHARGE_WINDOW_NS[1]):
    """The charge (C) through a 0 V sense around an edge at t: trapezoids over the samples
    from the last at or before t - before ns to the first at or after t + after ns. These
    are the trapezoids the simulator integrates a gate's charge by, so its step-to-step
    ringing on a pin's gate load (+-20 uA at ss_cold) cancels; a window end between samples
    would not."""
    ts, i = w.t, w.sig(sense)
    a = max((n for n, x in enumerate(ts) if x <= t - before * NS), default=None)
    b = min((n for n, x in enumerate(ts) if x >= t + after * NS), default=None)
    if a is None or b is None:
        raise SystemExit(f"{sense}: the run does not span {before} ns before and {after} ns "
                         f"after {t / NS:.3f} ns")
    return sum(0.5 * (i[n] + i[n - 1]) * (ts[n] - ts[n - 1]) for n in range(a + 1, b + 1))


def rise_cap(w, pin, supply, t0, t1):
    """A pin's charge on its rising edges in [t0, t1] over the supply, F: the largest of its
    edges there; a pin with no rising edge there stops."""
    x = [t for t, d in w.crossings(f"v({pin})", supply / 2, t0, t1) if d > 0]
    if not x:
        raise SystemExit(f"{pin}: no rising edge in {t0 / NS:.3f}..{t1 / NS:.3f} ns")
    sense = "i(vi_ready)" if pin == "ready" else f"i(vi_{pin})"
    return max(edge_charge(w, sense, t) for t in x) / supply


# READY ----------------------------------------------------------------------------------------

def edge_to(w, clock, out, direction, t0, t1, supply, span=5 * NS):
    """`out`'s first 50 % crossing in `direction` in [t0, t1] and its delay from the last
    rising 50 % crossing of `clock` before it, which must be within span: (edge time, s)."""
    t_out = first_crossing(w, out, supply / 2, t0, t1, direction)
    rises = [t for t, d in w.crossings(clock, supply / 2, t_out - span, t_out) if d > 0]
    if not rises:
        raise SystemExit(f"{out} moved at {t_out / NS:.3f} ns with no rise of {clock} in the "
                         f"{span / NS:.1f} ns before")
    return rises[-1], t_out - rises[-1]


def cause_to(w, cause, cause_dir, out, out_dir, t0, t1, supply):
    """The first 50 % crossing of `cause` in its direction in [t0, t1] and the delay to the
    first of `out` after it: (cause time, s)."""
    t_c = first_crossing(w, cause, supply / 2, t0, t1, cause_dir)
    return t_c, first_crossing(w, out, supply / 2, t_c, t1, out_dir) - t_c


def ready_figures(w, supply, say=print):
    """The ready deck: READY's rise on the wake edge, its fall at PD's rise, CLK's and PD's
    charge. Returns {figure: value} (ns, fF)."""
    t_rel = first_crossing(w, "v(pd)", supply / 2, 0, w.t[-1], -1)
    t_edge, rise = edge_to(w, "v(clk)", "v(ready)", +1, t_rel, w.t[-1], supply)
    k_rel = math.floor((t_rel / NS - gen_cases.T0) / gen_cases.PERIOD)
    k_ready = round((t_edge / NS - gen_cases.T0) / gen_cases.PERIOD)
    if k_ready != k_rel + 2 + gen_cases.N_WAKE:
        raise SystemExit(f"READY rose on edge {k_ready}, released after edge {k_rel}: "
                         f"expected edge {k_rel + 2 + gen_cases.N_WAKE}")
    t_pd, fall = cause_to(w, "v(pd)", +1, "v(ready)", -1, t_edge, w.t[-1], supply)
    say(f"ready: PD released {t_rel / NS:.3f} ns, READY rose on edge {k_ready}, fell after PD "
        f"rose at {t_pd / NS:.3f} ns")
    run_edges = [t for t, d in w.crossings("v(clk)", supply / 2, t_edge + 1 * NS, t_pd - 2 * NS)
                 if d > 0]
    if not run_edges:
        raise SystemExit("no CLK rise between READY's rise and PD's rise")
    q_clk = max(edge_charge(w, "i(vi_clk)", t) for t in run_edges)
    q_pd = edge_charge(w, "i(vi_pd)", t_pd)
    return {"ready_delay_ns": rise / NS, "ready_fall_pd_ns": fall / NS,
            "cap_clk_ff": q_clk / supply * 1e15, "cap_pd_ff": q_pd / supply * 1e15}


# DOUT ----------------------------------------------------------------------------------------

def dout_hold(wave, supply, reads, name="v(dout)", clock="v(clk)"):
    """DOUT's hold after a read's edge, ns: the earliest instant after the read's CLK rise
    (50 %) at which DOUT leaves the band of the value it held there (below 90 % of the supply
    for a one, above 10 % for a zero), over the reads (edge, expected bit) that change it. A
    read must leave DOUT at its bit before the next edge; a DOUT not valid at a read's edge,
    a read that changes DOUT without leaving the band, or no read that changes DOUT stops."""
    holds = []
    for k, bit in reads:
        t_clk = first_crossing(wave, clock, supply / 2, ns(k) - NS, ns(k) + NS, +1)
        t_next = ns(k + 1)
        v0 = wave.at(name, t_clk)
        held = 1 if in_band(v0, 1, supply) else 0 if in_band(v0, 0, supply) else None
        if held is None:
            raise SystemExit(f"edge {k}: {name} at {v0:.3f} V at the edge, not a valid level")
        v1 = wave.at(name, t_next - 0.1 * NS)
        if not in_band(v1, bit, supply):
            raise SystemExit(f"edge {k}: {name} at {v1:.3f} V before the next edge, not {bit}")
        if held == bit:
            continue
        level = (1 - BAND) * supply if held else BAND * supply
        t_leave = first_crossing(wave, name, level, t_clk, t_next, -1 if held else +1)
        holds.append(t_leave - t_clk)
    if not holds:
        raise SystemExit("no read changed DOUT")
    return min(holds) / NS


# the ngspice session ---------------------------------------------------------------------------

class Session:
    """One ngspice in pipe mode on an assembled deck, in the run folder; do() sends commands
    and returns their output, stopping on an error line or an ngspice that ended. A paused
    transient's "simulation interrupted" is expected here."""

    def __init__(self, deck_path, name):
        self.folder = deck.env("SIGNOFF_DIR")
        self.log = open(os.path.join(self.folder, name + ".log"), "w")
        self.name, self.n = name, 0
        self.proc = subprocess.Popen(["ngspice", "-p", deck_path], cwd=self.folder,
                                     stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                     stderr=subprocess.STDOUT, text=True, bufsize=1)

    def do(self, commands):
        self.n += 1
        mark = f"@@pin_timing {self.n}"
        self.proc.stdin.write("\n".join(commands + [f"echo {mark}"]) + "\n")
        self.proc.stdin.flush()
        out = []
        for ln in self.proc.stdout:
            self.log.write(ln)
            if ln.strip() == mark:
                bad = [s for s in out if deck.ERRORS.search(s)
                       and not s.strip().endswith("simulation interrupted")]
                if bad:
                    self.close()
                    raise SystemExit(f"{self.name}: {bad[0]}")
                return out
            out.append(ln.rstrip())
        self.close()
        raise SystemExit(f"{self.name}: ngspice ended (exit {self.proc.wait()})")

    def close(self):
        if self.proc.poll() is None:
            try:
                self.proc.stdin.write("quit\n")
                self.proc.stdin.close()
            except OSError:
                pass
            self.proc.wait()
        if not self.log.closed:
            self.log.close()


SAVED = ["v(clk)"] + [f"v({p})" for pins, _ in CLASSES.values() for p in pins] + \
    [f"v({q})" for _, flops in CLASSES.values() for q in flops] + \
    [f"i(vi_{p})" for p in ["a0", "a1", "a2", "a3", "a4", "rw"] + [f"din{i}" for i in range(8)]] + \
    ["i(vi_ready)"]


class InputRun:
    """The input deck's one transient, paused after every edge: add() appends a class's data
    edges, run_to() rewrites the class sources' PWL, runs on to a pause and writes the rows
    since the last pause, which wave() reads.

    A PWL source altered during a run keeps the breakpoint it had set, and ngspice then steps
    over the new edges (a 100 ps edge was taken in one 290 ps step). Each PWL therefore holds
    a corner SENTINEL_NS after every pause that leaves its level alone: the run stops on it
    and from there follows the rewritten list. tran's 0.5 ns step limit keeps every pause
    ahead of its sentinel."""

    def __init__(self, supply):
        path = deck.assemble("bench/pin_timing/inputs.sp", "pin_inputs")
        self.session = Session(path, "pin_inputs")
        self.supply, self.started, self.t_now = supply, False, 0.0
        self.events = {c: [] for c in CLASSES}
        self.dat = os.path.join(self.session.folder, "pin_inputs.dat")
        self.plot = "tran1"         # the session's only analysis

    def add(self, c, events):
        self.events[c] += events
        check_events(self.events[c])

    def level(self, c):
        return self.events[c][-1][1] if self.events[c] else 0

    def run_to(self, t_pause_ns):
        cmds = ["delete all"] if self.started else []
        for c in CLASSES:
            self.add(c, [(t_pause_ns + SENTINEL_NS, self.level(c))])
            pts = " ".join(f"{v:.12e}" for v in pwl_points(self.events[c], self.supply))
            cmds.append(f"alter @vs_{c}[pwl] = [ {pts} ]")
        cmds.append(f"stop when time > {t_pause_ns:.3f}n")
        if self.started:
            cmds.append("resume")
        else:
            cmds += [f"tran 10p {edge_ns(MAX_EDGES):.1f}n 0 0.5n", "let pt_n0 = 0"]
            self.started = True
        if os.path.exists(self.dat):
            os.remove(self.dat)
        # the rows since the last pause, copied into a plot of their own and written out
        cmds += ["let pt_n1 = length(time) - 1", "let pt_t = time[pt_n0,pt_n1]"]
        cmds += [f"let pt_{i} = {v}[pt_n0,pt_n1]" for i, v in enumerate(SAVED)]
        cmds += ["setplot new", f"let time = {self.plot}.pt_t", "setscale time"]
        cmds += [f"let {v} = {self.plot}.pt_{i}" for i, v in enumerate(SAVED)]
        cmds += ["wrdata pin_inputs.dat " + " ".join(SAVED), "destroy", "let pt_n0 = pt_n1"]
        self.session.do(cmds)

    def wave(self):
        w = Wave(self.dat)
        self.t_now = w.t[-1]
        return w

    def close(self):
        self.session.close()


def inputs(supply, say=print):
    """Items 1, 2 and 4 of the pin timing: the input deck's reference and bisections (one
    transient, paused after each edge), then the ready deck. Returns {figure: value} (ns, fF)."""
    run = InputRun(supply)
    try:
        for c in CLASSES:
            run.add(c, [(edge_ns(0) + PREP_NS, 1), (edge_ns(1) + PREP_NS, 0)])
        run.run_to(edge_ns(2) + PAUSE_NS)
        w = run.wave()
        refs = reference(w, supply)
        for c, (pins, flops) in CLASSES.items():
            say(f"reference {c}: CLK-to-Q rising {max(refs[1][q] for q in flops) / NS:.4f} ns, "
                f"falling {max(refs[0][q] for q in flops) / NS:.4f} ns (worst flop)")
        caps = {c: worst({p: rise_cap(w, p, supply, 0.0, edge_ns(1) * NS) for p in pins})[1]
                * 1e15 for c, (pins, _) in CLASSES.items()}

        # RW and DIN are A's flop: each of their tests starts around A's result
        bisections = {}
        for c in CLASSES:
            bisections[c] = {}
            for test, (kind, _) in TESTS.items():
                lo, hi = SETUP_BRACKET_NS if kind == "setup" else HOLD_BRACKET_NS
                after = bisections["a"][test] if c in ("rw", "din") else None
                bisections[c][test] = Bisection(f"{c} {test}", lo, hi, RESOLUTION_NS, after,
                                                SEED_NS)

        def run_edge(k, actions):
            offsets = {}
            for c, action in actions.items():
                offsets[c] = bisections[c][action[1]].point if action[0] == "test" else None
                run.add(c, action_events(action, k, offsets[c], run.level(c)))
            if run.t_now / NS > edge_ns(k - 1) + PREP_NS - 0.5:
                raise SystemExit(f"paused at {run.t_now / NS:.3f} ns, past edge {k}'s data")
            run.run_to(edge_ns(k) + PAUSE_NS)
            wk = run.wave()
            out = {c: judge_edge(wk, k, c, actions[c], offsets[c], refs, supply) for c in CLASSES}
            say(f"edge {k}: " + "; ".join(
                f"{c} {actions[c][1]} {offsets[c]:+.4f} "
                f"{'pass' if out[c][0] else 'fail'}"
                + (f" ({out[c][1]['why']})" if out[c][1]["why"] else "")
                if actions[c][0] == "test" else f"{c} {actions[c][0]}"
                for c in CLASSES if actions[c][0] != "idle"))
            return out

        characterise(run_edge, bisections,
                     {c: q_state(w, flops, supply) for c, (_, flops) in CLASSES.items()}, say)
    finally:
        run.close()

    fig = {}
    for c in CLASSES:
        for kind in ("setup", "hold"):
            per = {t: bisections[c][t].result()[1]["pin"] for t in TESTS if TESTS[t][0] == kind}
            t, v = worst(per)
            fig[f"{kind}_{c}_ns"] = v
            say(f"{kind} {c}: {v:.4f} ns ({t}; source offset "
                f"{bisections[c][t].result()[0]:+.4f} ns)")
    fig["setup_ns"] = worst({c: fig[f"setup_{c}_ns"] for c in CLASSES})[1]
    fig["hold_ns"] = worst({c: fig[f"hold_{c}_ns"] for c in CLASSES})[1]

    path = deck.assemble("bench/pin_timing/ready.sp", "pin_ready")
    deck.run_ngspice(path, "pin_ready", "pin_ready.dat")
    fig.update(ready_figures(Wave(os.path.join(deck.env("SIGNOFF_DIR"), "pin_ready.dat")),
                             supply, say))
    for c in CLASSES:
        fig[f"cap_{c}_ff"] = caps[c]
    return fig
