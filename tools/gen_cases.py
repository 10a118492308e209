#!/usr/bin/env python3
"""Test cases of the whole-macro benches."""
import os
import sys

PERIOD = 10.0   # ns, 100 MHz
T0 = 5.0        # ns, first CLK rise
EDGE_NS = 0.1   # pin edges at the PWL source
PIN_AFTER = 1.0  # ns after an edge that the pins move to the next access's values
ROWS, COLS, BITS = 16, 16, 8
FINE_PS = 20     # ps: the longest time step through a read window
READ_WINDOW_NS = 5.0   # a read window: its CLK rise to the specification's 5 ns access limit
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def edge(k):
    """Time (ns) of CLK rise k."""
    return T0 + PERIOD * k


def word_cells(w):
    """(row, column) of each bit b of word w: row A[4:1], column 2b + A[0]."""
    r, h = w >> 1, w & 1
    return [(r, 2 * b + h) for b in range(BITS)]


def checker(r, c):
    return (r + c) % 2


def word_of(array, w):
    return sum(array[rc] << b for b, rc in enumerate(word_cells(w)))


def set_word(array, w, value):
    for b, rc in enumerate(word_cells(w)):
        array[rc] = (value >> b) & 1


class Case:
    """One bench's sequence: accesses on CLK edges, PD events, initial array and DOUT."""

    def __init__(self, name, array, dout0, pd_fall_ns, n_edges):
        self.name = name
        self.array0 = dict(array)
        self.dout0 = dout0
        self.pd = [(0.0, 1), (pd_fall_ns, 0)]   # (time ns, level)
        self.n_edges = n_edges
        self.ops = {}          # edge k -> (kind, addr, data); kind R, W, or 'hold' (pins high)
        self.notes = []
        self.asleep = []       # (PD's first edge, first access after the wake): no access
        self.fine = []         # edges whose read window is stepped at FINE_PS at most

    def op(self, k, kind, addr, data=0):
        self.ops[k] = (kind, addr, data)

    def pd_event(self, t, level):
        self.pd.append((t, level))


# ---------------------------------------------------------------------------- cases
N_WAKE = 1
PD_RELEASE_AFTER = 0.1      # ns after an edge: the release just after an edge (worst wake)


def ready_edge(release_edge):
    """First edge at which READY is high, for a PD release just after edge release_edge:
    the synchroniser takes it at edges release_edge+1 and +2, READY rises at
    release_edge + 2 + N_WAKE, and that edge's access is the first (EN sampled high only
    on the edge after READY rises)."""
    return release_edge + 2 + N_WAKE + 1


def march(part):
    """Part p: words 8p..8p+7 start as the inverse checkerboard (so the first write must
    flip every cell), the rest of the array holds the checkerboard; write the
    checkerboard, read, write its inverse, read."""
    array = {(r, c): checker(r, c) for r in range(ROWS) for c in range(COLS)}
    words = list(range(8 * part, 8 * part + 8))
    for w in words:
        for rc in word_cells(w):
            array[rc] = 1 - checker(*rc)
    e0 = ready_edge(0)
    case = Case(f"march_p{part}", array, dout0=0x00, pd_fall_ns=edge(0) + PD_RELEASE_AFTER,
                n_edges=e0 + 32 + 1)
    cb = {w: word_of({(r, c): checker(r, c) for r in range(ROWS) for c in range(COLS)}, w)
          for w in words}
    k = e0
    for w in words:
        case.op(k, 'W', w, cb[w]); k += 1
    for w in words:
        case.op(k, 'R', w); k += 1
    for w in words:
        case.op(k, 'W', w, cb[w] ^ 0xFF); k += 1
    for w in words:
        case.op(k, 'R', w); k += 1
    case.ready = e0
    return case


def access():
    """Far row (row 15: words 30, 31), both halves, 0x00 and 0xFF, each read right after a
    write of the opposite data to the same columns; DOUT alternates so every bit moves."""
    array = {}
    for r in range(ROWS):
        for c in range(COLS):
            # background opposite to the first read of each half: half 0 reads 0x00 first,
            # so its other cells hold 1; half 1 reads 0xFF first, so they hold 0
            array[(r, c)] = 1 if c % 2 == 0 else 0
    set_word(array, 30, 0x00)
    set_word(array, 31, 0xFF)
    e0 = ready_edge(0)
    case = Case("access", array, dout0=0xFF, pd_fall_ns=edge(0) + PD_RELEASE_AFTER,
                n_edges=e0 + 10 + 1)
    seq = [('W', 28, 0xFF), ('R', 30, 0), ('W', 29, 0x00), ('R', 31, 0),
           ('W', 31, 0x00), ('W', 29, 0xFF), ('R', 31, 0),
           ('W', 30, 0xFF), ('W', 28, 0x00), ('R', 30, 0)]
    for i, (kind, a, d) in enumerate(seq):
        case.op(e0 + i, kind, a, d)
    case.ready = e0
    case.measured = [e0 + 1, e0 + 3, e0 + 6, e0 + 9]   # h0 0x00, h1 0xFF, h1 0x00, h0 0xFF
    case.fine = list(case.measured)
    return case


SLEEP_WORDS = [0, 1, 2, 4, 8, 16, 31, 15]
SLEEP_DATA = {0: 0xFF, 1: 0x1E, 2: 0x2D, 4: 0x4B, 8: 0x87, 16: 0x71, 31: 0x00, 15: 0xB4}
SLEEP_EDGES = 20            # 200 ns asleep


def store_words(case, k):
    """From edge k: write the eight SLEEP_WORDS with their data, then read word 31 (0x00),
    the word DOUT holds through sleep. Returns the next edge."""
    for w in SLEEP_WORDS:
        case.op(k, 'W', w, SLEEP_DATA[w]); k += 1
    case.op(k, 'R', 31)
    case.last_read_edge = k
    return k + 1


def wake_and_read(case, first_low, r, e0):
    """Edges first_low .. r-1, READY low, offer the idle bus (A = 0, RW = 0, DIN = 0) and
    complement writes of stored words in turn; from edge r, the first access after
    wake, the eight words are read, word 0 (0xFF) first."""
    for j, kk in enumerate(range(first_low, r)):
        if j % 2 == 0:
            case.op(kk, 'W', 0, 0x00)                       # idle bus
        else:
            w = SLEEP_WORDS[j % len(SLEEP_WORDS)]
            case.op(kk, 'W', w, SLEEP_DATA[w] ^ 0xFF)      # complement write
    k = r
    for w in SLEEP_WORDS:
        case.op(k, 'R', w); k += 1
    case.first_read_edge = r
    case.n_edges = k + 1
    case.ready = (e0, r)
    case.asleep = [(case.sleep_from, r)]


def sleep():
    """Eight words spanning every address bit, with distinct asymmetric data. The last read
    before sleep is 0x00 (word 31) and the first after wake 0xFF (word 0). PD rises 5.2 ns
    after that read's edge, the pins are held high while asleep, and the release falls just
    after an edge. While READY is low every edge offers the idle bus (A = 0, RW = 0, DIN = 0)
    or a complement write of a stored word."""
    array = {(r, c): checker(r, c) for r in range(ROWS) for c in range(COLS)}
    e0 = ready_edge(0)
    k = e0
    case = Case("sleep", array, dout0=0xFF, pd_fall_ns=edge(0) + PD_RELEASE_AFTER, n_edges=0)
    k = store_words(case, k)
    case.pd_rise_ns = edge(k - 1) + 5.2
    case.pd_event(case.pd_rise_ns, 1)
    case.sleep_from = k          # first edge with PD high
    # asleep: pins held high (A = 31, RW = 1, DIN = 0xFF) on every edge
    for j in range(SLEEP_EDGES):
        case.op(k, 'hold', 31, 0xFF); k += 1
    release_edge = k - 1
    case.release_ns = edge(release_edge) + PD_RELEASE_AFTER
    case.pd_event(case.release_ns, 0)
    r = ready_edge(release_edge)
    wake_and_read(case, release_edge + 1, r, e0)
    case.lowready = (release_edge + 1, r)
    case.fine = [r]              # the first read after wake: wake_ns
    return case


# The PD pin rule (the wake-settling and PD-setup cases): PD rises in the second half of a cycle, after the
# access, and at least PD_SETUP ns before the next CLK rise, so that READY, CLAMP and PRE_F
# are at SLEEP's values before gb_inreg samples EN; a PD fall may come at any phase.
PD_SETUP = 1.5              # ns before the CLK rise: PD's latest rise
PD_RELEASE_BEFORE = 0.3     # ns before an edge: the release that edge captures (least wake)
PHASE_SLEEP_EDGES = 10      # 100 ns asleep: VDDP discharged, so the wake ramps from 0 V
# Releases while CLK is high, after the wake-settling case: the clock root's OR (CLK OR PD)
# keeps the clock gate parked until CLK falls, so edge E + 1 catches a release after edge E
CLK_HIGH_RELEASES = (0.1, 2.5, 4.9)   # ns after an edge


def sleep_phase():
    """The other ends of the PD timing. The eight words of sleep() are written and word 31
    (0x00) read; PD rises PD_SETUP before the next edge, which offers a write of 0x00 to
    word 0 (0xFF): that edge must be no access (the PD-setup case). Asleep, every edge offers a read of
    word 0, which would move DOUT. PD falls PD_RELEASE_BEFORE ahead of edge k, which the
    synchroniser catches, so READY rises at edge k + 1 + N_WAKE, 10 ns sooner than after a
    release just after an edge: VDDP and the bitlines must be within 5% of VDD by then, and
    the eight words intact (the wake-settling case). Edges k .. k + 1 + N_WAKE offer the idle bus and
    complement writes; then the eight words are read, word 0 first."""
    array = {(r, c): checker(r, c) for r in range(ROWS) for c in range(COLS)}
    e0 = ready_edge(0)
    k = e0
    case = Case("sleep_phase", array, dout0=0xFF, pd_fall_ns=edge(0) + PD_RELEASE_AFTER,
                n_edges=0)
    k = store_words(case, k)
    case.pd_rise_ns = edge(k) - PD_SETUP
    case.pd_event(case.pd_rise_ns, 1)
    case.sleep_from = k          # first edge with PD high: the write offered at the limit
    case.setup_edge = k
    case.op(k, 'W', 0, SLEEP_DATA[0] ^ 0xFF); k += 1
    for j in range(PHASE_SLEEP_EDGES):
        case.op(k, 'R', 0); k += 1
    capture = k                  # the edge that catches the release
    case.release_ns = edge(capture) - PD_RELEASE_BEFORE
    case.pd_event(case.release_ns, 0)
    case.capture_edge = capture
    case.ready_rise_edge = capture + 1 + N_WAKE
    r = case.ready_rise_edge + 1  # EN is sampled high only on the edge after READY rises
    wake_and_read(case, capture, r, e0)
    case.lowready = (case.sleep_from, r)
    case.clk_high = []
    last = r + len(SLEEP_WORDS) - 1
    for after in CLK_HIGH_RELEASES:
        last = clk_high_wake(case, last, after)
    case.n_edges = last + 2
    return case


def clk_high_wake(case, last, after):
    """A short sleep released while CLK is high, after the read at edge last: PD rises
    PD_SETUP before edge E = last + 1 and falls `after` ns past E. Edge E + 1 catches it, READY
    rises at E + 2 + N_WAKE; edges E .. E + 2 + N_WAKE offer the idle bus and complement
    writes of words 31 and 0, which must be no access; then word 0 (0xFF) and word 31 (0x00)
    are read, so that a write taken early or a read not taken shows. Returns the last edge."""
    e = last + 1
    case.pd_event(edge(e) - PD_SETUP, 1)
    t_rel = edge(e) + after
    case.pd_event(t_rel, 0)
    ready = e + 2 + N_WAKE
    for j, kk in enumerate(range(e, ready + 1)):
        if j % 2 == 0:
            case.op(kk, 'W', 0, 0x00)                               # idle bus
        else:
            w = 31 if j % 4 == 1 else 0
            case.op(kk, 'W', w, SLEEP_DATA[w] ^ 0xFF)              # complement write
    r = ready + 1
    case.op(r, 'R', 0)
    case.op(r + 1, 'R', 31)
    case.asleep.append((e, r))
    case.clk_high.append({"after_ns": after, "edge": e, "release_ns": t_rel,
                          "ready_rise_edge": ready, "reads": (r, r + 1)})
    return r + 1


def power():
    """Alternating writes and reads at 100 MHz for 20 cycles; power averaged over the last 10."""
    array = {(r, c): checker(r, c) for r in range(ROWS) for c in range(COLS)}
    e0 = ready_edge(0)
    case = Case("power", array, dout0=0x00, pd_fall_ns=edge(0) + PD_RELEASE_AFTER,
                n_edges=e0 + 20 + 1)
    for i in range(20):
        w = (7 * i + 3) % 32
        if i % 2 == 0:
            case.op(e0 + i, 'W', w, 0x55 if (i // 2) % 2 else 0xAA)
        else:
            case.op(e0 + i, 'R', (7 * (i - 1) + 3) % 32)
    case.ready = e0
    case.window = (edge(e0 + 10), edge(e0 + 20))
    return case


# The addr bench: 32 distinct words, written and read back. Word w's data is the
# XOR of the masks of its set address bits, so words one address bit apart differ in that
# bit's mask (at least four lanes), and the five masks are independent, so the 32 words are
# distinct. The masks' span leaves out 0xFF, so the complement of any word's data is no
# word's data: a part's words start as their complements, distinct from all 32 words.
ADDR_MASKS = (0x1D, 0x6A, 0xB4, 0xC7, 0x39)     # A0, A1, A2, A3, A4
ADDR_MIN_LANES = 4
ADDR_PARTS = 2                                   # 16 words a part, one run each


def addr_data(w):
    d = 0
    for i, m in enumerate(ADDR_MASKS):
        if (w >> i) & 1:
            d ^= m
    return d


def check_addr_data():
    """The data rule, checked before the case is written: fails (SystemExit) otherwise."""
    errors = []
    if len(ADDR_MASKS) != 5 or any(not 0 <= m <= 0xFF for m in ADDR_MASKS):
        errors.append("five byte masks are needed, one per address bit")
    data = [addr_data(w) for w in range(32)]
    if len(set(data)) != 32:
        errors.append("the 32 words' data are not distinct (masks not independent)")
    for w in range(32):
        for i in range(5):
            n = bin(data[w] ^ data[w ^ (1 << i)]).count("1")
            if n < ADDR_MIN_LANES:
                errors.append(f"words {w} and {w ^ (1 << i)} differ in {n} lanes")
    for p in range(ADDR_PARTS):
        start = [word_of(addr_case_array(p), w) for w in range(32)]
        if len(set(start)) != 32:
            errors.append(f"part {p}: the 32 words do not start distinct")
    if errors:
        raise SystemExit("addr data rule broken: " + "; ".join(errors))


def addr_case_array(part):
    """Part p's initial array: its own words 16p..16p+15 hold the complement of their data,
    every other word its own data."""
    array = {}
    for w in range(32):
        d = addr_data(w)
        if w >> 4 == part:
            d ^= 0xFF
        set_word(array, w, d)
    return array


def addr(part):
    """Part p: write words 16p..16p+15 with their data (each write flips every cell of the
    word), then read them back in the same order."""
    e0 = ready_edge(0)
    words = list(range(16 * part, 16 * part + 16))
    # DOUT starts at 0xFF, the complement of part 0's first read (0x00) and far from part 1's
    case = Case(f"addr_p{part}", addr_case_array(part), dout0=0xFF,
                pd_fall_ns=edge(0) + PD_RELEASE_AFTER, n_edges=e0 + 32 + 1)
    k = e0
    for w in words:
        case.op(k, 'W', w, addr_data(w)); k += 1
    for w in words:
        case.op(k, 'R', w); k += 1
    case.ready = e0
    return case


def addr_symbolic():
    """One case file for both parts: where part 0 and part 1 differ (A4 and the lanes of A4's
    mask during the accesses; the cells of words whose start depends on the part), the level
    is an expression of the deck's parameter prt."""
    check_addr_data()
    c0, c1 = addr(0), addr(1)
    s0, s1 = pin_waves(c0), pin_waves(c1)
    steps = {}
    for n in s0:
        steps[n] = []
        for (t, v0), (t1, v1) in zip(s0[n], s1[n]):
            assert t == t1
            steps[n].append((t, v0 if v0 == v1 else ("prt" if v1 else "1-prt")))
    ic = supply_ic()
    for (r, c) in sorted(c0.array0):
        v0, v1 = c0.array0[(r, c)], c1.array0[(r, c)]
        if v0 != v1:
            v0 = ("{vdd*prt}", "{vdd*(1-prt)}") if v1 else ("{vdd*(1-prt)}", "{vdd*prt}")
        ic.append(pair_ic(column_inst(c), f"q{r}", f"qb{r}", v0))
    ic += outbuf_ic(c0.dout0)
    c0.name = "addr"
    return c0, steps, ic


def all_cases():
    return [march(p) for p in range(4)] + [access(), sleep(), sleep_phase(), power()]


def expected(case):
    """(edge, addr, value) for every read that is an access, in order: none before READY first
    rises, none in a span of case.asleep (a PD rise to its wake's first access)."""
    first = case.ready[0] if isinstance(case.ready, tuple) else case.ready
    array = dict(case.array0)
    out = []
    for k in sorted(case.ops):
        if k < first or any(a <= k < b for a, b in case.asleep):
            continue
        kind, addr, data = case.ops[k]
        if kind == 'W':
            set_word(array, addr, data)
        elif kind == 'R':
            out.append((k, addr, word_of(array, addr)))
    return out


# ---------------------------------------------------------------------------- writing
def level(v):
    """A PWL level: 0/1 become 0 V and {vdd}; a string is a parameter expression of 0/1."""
    if isinstance(v, str):
        return "{vdd*(%s)}" % v
    return "{vdd}" if v else "{0}"


def pwl(points):
    """PWL text from (t_ns, level) steps: each step takes EDGE_NS."""
    out = ["0", level(points[0][1])]
    last = points[0][1]
    for t, lv in points[1:]:
        if lv == last:
            continue
        out += [f"{t:.3f}n", level(last), f"{t + EDGE_NS:.3f}n", level(lv)]
        last = lv
    return "pwl(" + " ".join(out) + ")"


def fine_lines(case):
    """Time-step limit through each read window: a PWL source on a node of its own with a
    corner every FINE_PS from the read's CLK rise to READ_WINDOW_NS after it. ngspice ends a
    step at every corner of a PWL source, so no step there exceeds FINE_PS, and the DOUT edges
    that access_ns and wake_ns time are resolved to that; elsewhere the deck's own limit holds.
    The node drives nothing."""
    if not case.fine:
        return []
    n = int(round(READ_WINDOW_NS * 1e3 / FINE_PS))
    pts = ["0", "0"]
    for k in sorted(case.fine):
        t0 = edge(k) - EDGE_NS / 2
        pts += [f"{t0 + i * FINE_PS * 1e-3:.3f}n {i % 2}m" for i in range(n + 1)]
    return ["* read windows stepped at 20 ps at most: a breakpoint source that drives nothing",
            "vs_fine s_fine 0 pwl(" + " ".join(pts) + ")"]


def pin_waves(case):
    """Step lists for A[4:0], RW, DIN[7:0]: values for edge k hold from edge(k-1)+PIN_AFTER."""
    names = [f"a{i}" for i in range(5)] + ["rw"] + [f"din{i}" for i in range(8)]
    steps = {n: [] for n in names}
    for k in range(case.n_edges):
        kind, addr, data = case.ops.get(k, ('idle', 0, 0))
        if kind == 'R':
            rw = 1
        elif kind == 'W':
            rw = 0
        elif kind == 'hold':
            rw = 1                  # asleep: every pin held high
        else:
            addr, data, rw = 0, 0, 0   # idle bus
        t = 0.0 if k == 0 else edge(k - 1) + PIN_AFTER
        vals = {f"a{i}": (addr >> i) & 1 for i in range(5)}
        vals["rw"] = rw
        vals.update({f"din{i}": (data >> i) & 1 for i in range(8)})
        for n in names:
            steps[n].append((t, vals[n]))
    return steps


def levels(v):
    """.ic levels (Q, QB) of a latch holding v (0/1); a pair of strings passes as it is."""
    if isinstance(v, tuple):
        return v
    return ("{vdd}", "0") if v else ("0", "{vdd}")


def pair_ic(inst, a, b, v):
    """One .ic line setting the two nodes a, b of inst to a latch holding v."""
    q, qb = levels(v)
    return f".ic v({inst}.{a})={q} v({inst}.{b})={qb}"


def column_inst(c):
    """gb_core's instance holding column c: gb_slice xs<b> (A0 = 0) or gb_column xk<b>."""
    return f"xcore.xs{c // 2}" if c % 2 == 0 else f"xcore.xk{c // 2}"


def outbuf_ic(dout0):
    """gb_outbuf's latches holding the word dout0 on DOUT."""
    return [pair_ic(f"xcore.xo{b}", "q", "qb", (dout0 >> b) & 1) for b in range(BITS)]


def supply_ic():
    """The decks start from these states with uic (no operating point): the macro's
    VDD at the supply, the header's gate high and its discharge on (SLEEP, PD = 1)."""
    return [".ic v(vdd)={vdd} v(xcore.xhdr.g)={vdd} v(xcore.xhdr.dis)={vdd}"]


def ic_lines(case):
    lines = supply_ic()
    for (r, c), v in sorted(case.array0.items()):
        lines.append(pair_ic(column_inst(c), f"q{r}", f"qb{r}", v))
    return lines + outbuf_ic(case.dout0)


def march_symbolic():
    """One case file for every march part: the deck's parameter prt (= part) sets A4:A3
    during the accesses and which four rows start inverted. Part p's words 8p..8p+7 differ
    from part 0's only in A4:A3 = p, and their checkerboard data are the same."""
    case = march(0)
    steps = pin_waves(case)
    for bit, expr in ((3, "prt-2*floor(prt/2)"), (4, "floor(prt/2)")):
        steps[f"a{bit}"] = [(t, expr if case.ops.get(k, ('idle',))[0] in ('R', 'W') else 0)
                            for k, (t, _) in enumerate(steps[f"a{bit}"])]
    ic = supply_ic()
    for r in range(ROWS):
        for c in range(COLS):
            cb = checker(r, c)
            q = f"{{prt=={r // 4} ? {0 if cb else 'vdd'} : {'vdd' if cb else 0}}}"
            qb = f"{{prt=={r // 4} ? {'vdd' if cb else 0} : {0 if cb else 'vdd'}}}"
            ic.append(pair_ic(column_inst(c), f"q{r}", f"qb{r}", (q, qb)))
    ic += outbuf_ic(case.dout0)
    case.name = "march"
    return case, steps, ic


def head_lines(case, what):
    """A case file's head: what it is, its run length (.csparam t_stop) and the CLK source,
    which rises at edge(k) and falls half a period later."""
    t_end = edge(case.n_edges - 1) + PERIOD
    clk = [(0.0, 0)]
    for k in range(case.n_edges + 1):
        clk += [(edge(k) - EDGE_NS / 2, 1), (edge(k) + PERIOD / 2 - EDGE_NS / 2, 0)]
    return [f"* {case.name}: {what}.",
            "* Generated by tools/gen_cases.py; do not edit (run `make cases`).",
            f"* {case.n_edges} CLK edges from {T0} ns, period {PERIOD} ns; run to {t_end:.1f} ns.",
            f".csparam t_stop={t_end:.1f}n",
            "vs_clk s_clk 0 " + pwl(clk)]


def write(case, folder, steps=None, ic=None):
    steps = steps or pin_waves(case)
    lines = head_lines(case, "pin stimulus and initial array for gurnard-bank's whole-macro bench")
    pd = sorted(case.pd)
    lines.append("vs_pd s_pd 0 " + pwl(pd))
    for n, st in steps.items():
        lines.append(f"vs_{n} s_{n} 0 " + pwl(st))
    lines += fine_lines(case)
    lines += ic or ic_lines(case)
    with open(os.path.join(folder, case.name + ".sp"), "w") as f:
        f.write("\n".join(lines) + "\n")


def slice_read():
    """The drawn slice alone (bench slice_read): bit 0's two columns, the far row (row 15:
    words 30 and 31), the access bench's sequence of reads of 0 and 1 from both halves, each
    right after a write of the opposite data to the same column, from edge 1 on. READY and
    PRE_F are bench sources (gb_ctrl's outputs in the macro): PRE_F high and READY low until
    just after edge 0, so no access starts before edge 1."""
    ref = access()
    case = Case("slice_read", ref.array0, dout0=ref.dout0, pd_fall_ns=0.0, n_edges=12)
    e0 = ref.ready
    for k, op in ref.ops.items():
        case.op(k - e0 + 1, *op)
    case.ready = 1
    case.measured = [k - e0 + 1 for k in ref.measured]
    case.fine = list(case.measured)
    return case


def write_slice(case, folder):
    """tests/cases/slice_read.sp: CLK, READY and the pins for the slice bench's gb_inreg,
    and the .ic of the slice's and its column's cells (bit 0) and of gb_outbuf's latch."""
    lines = head_lines(case, "stimulus and initial cells for gurnard-bank's slice bench")
    lines.append("vs_ready s_ready 0 " + pwl([(0.0, 0), (edge(0) + PIN_AFTER, 1)]))
    lines.append("vs_pre_f s_pre_f 0 " + pwl([(0.0, 1), (edge(0) + PIN_AFTER, 0)]))
    for n, st in pin_waves(case).items():
        lines.append(f"vs_{n} s_{n} 0 " + pwl(st))
    lines += fine_lines(case)
    ic = [".ic v(vdd)={vdd} v(vddp)={vdd}"]
    for r in range(ROWS):
        for c, inst in ((0, "xs"), (1, "xk")):
            ic.append(pair_ic(inst, f"q{r}", f"qb{r}", case.array0[(r, c)]))
    ic.append(pair_ic("xo", "q", "qb", case.dout0 & 1))
    with open(os.path.join(folder, case.name + ".sp"), "w") as f:
        f.write("\n".join(lines + ic) + "\n")


MODEL_SLEEP_NS = 150.0      # model bench's wake deck: SLEEP, then the header turns on
MODEL_WAKE_NS = 60.0        # ns given to VDDP's ramp after HDR_EN rises


def model_wake():
    """The model bench's wake and leakage deck (bench/model/wake.sp): gb_core and gb_ctrl (on
    transistors) in SLEEP with the access bench's array, pins held high (A = 31, RW = 1,
    DIN = 0xFF), CLK running at 100 MHz as in the sleep bench, PD = 1 from the start with VDDP
    discharged; PD falls at MODEL_SLEEP_NS (mid-cycle), the FSM turns the header on at once and
    raises READY two edges after the edge that catches the release; the run lasts
    MODEL_WAKE_NS more (accesses begin the edge after READY: the deck reads only up to READY)."""
    return Case("model_wake", access().array0, dout0=0xFF, pd_fall_ns=MODEL_SLEEP_NS, n_edges=0)


def write_model_wake(case, folder):
    """tests/cases/model_wake.sp: the FSM-side and pin sources and the .ic of every cell."""
    t_end = MODEL_SLEEP_NS + MODEL_WAKE_NS
    lines = [f"* {case.name}: SLEEP then the header's turn-on, for gurnard-bank's model bench.",
             "* Generated by tools/gen_cases.py; do not edit (run `make cases`).",
             f"* PD falls at {MODEL_SLEEP_NS} ns; CLK at {1e3 / PERIOD:.0f} MHz; run to {t_end:.1f} ns.",
             f".csparam t_stop={t_end:.1f}n",
             f".csparam t_pd_fall={MODEL_SLEEP_NS:.1f}n",
             "vs_pd s_pd 0 " + pwl([(0.0, 1), (MODEL_SLEEP_NS, 0)]),
             f"vs_clk s_clk 0 pulse(0 {{vdd}} {T0 - EDGE_NS / 2:.2f}n {EDGE_NS:.2f}n {EDGE_NS:.2f}n "
             f"{PERIOD / 2 - EDGE_NS:.2f}n {PERIOD:.1f}n)"]
    for n in [f"a{i}" for i in range(5)] + ["rw"] + [f"din{i}" for i in range(8)]:
        lines.append(f"vs_{n} s_{n} 0 {{vdd}}")
    lines += ic_lines(case) + [".ic v(xcore.vddp)=0"]
    with open(os.path.join(folder, case.name + ".sp"), "w") as f:
        f.write("\n".join(lines) + "\n")


def main():
    folder = os.path.join(ROOT, "tests", "cases")
    os.makedirs(folder, exist_ok=True)
    write(*march_symbolic()[:1], folder, *march_symbolic()[1:])
    write(*addr_symbolic()[:1], folder, *addr_symbolic()[1:])
    for case in [access(), sleep(), sleep_phase(), power()]:
        write(case, folder)
    write_slice(slice_read(), folder)
    write_model_wake(model_wake(), folder)
    return 0


if __name__ == "__main__":
    sys.exit(main())
