"""Measurement tests."""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "bench", "post"))
import gbwave  # noqa: E402
import power  # noqa: E402
import rsnm  # noqa: E402
import sa_foot_caps  # noqa: E402
import sleep  # noqa: E402
import sleep_phase  # noqa: E402
from gbwave import Wave, gen_cases  # noqa: E402

CASES = os.path.join(HERE, "cases", "post")
NS = 1e-9


def near(a, b, tol, what):
    if abs(a - b) > tol:
        raise AssertionError(f"{what}: got {a!r}, expected {b!r} within {tol!r}")


def fails(f, *args, **kw):
    """f(*args, **kw) must stop with SystemExit (a measurement that can't be made)."""
    try:
        f(*args, **kw)
    except SystemExit:
        return
    raise AssertionError(f"{f.__name__}{args!r} did not fail")


def pwl(points, ts):
    """A piecewise-linear vector (t, v) sampled at times ts."""
    out = []
    for t in ts:
        if t <= points[0][0]:
            out.append(points[0][1])
            continue
        if t >= points[-1][0]:
            out.append(points[-1][1])
            continue
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= t <= t1:
                out.append(v0 + (v1 - v0) * (t - t0) / (t1 - t0) if t1 > t0 else v1)
                break
    return out


def wave(span, step, **vectors):
    """A Wave over [0, span] at step, each vector given as PWL points in ns."""
    ts = [i * step for i in range(int(round(span / step)) + 1)]
    names = ["time"] + [f"v({n})" if not n.startswith("i_") else f"i({n[2:]})" for n in vectors]
    cols = [ts] + [pwl([(t * NS, v) for t, v in p], ts) for p in vectors.values()]
    return Wave.from_columns(names, cols)


# crossings and first_crossing -----------------------------------------------------------

def test_crossing_rising_at_known_time():
    w = wave(4 * NS, 0.01 * NS, a=[(1, 0.0), (2, 1.8)])
    x = w.crossings("v(a)", 0.45, 0, 4 * NS)
    assert len(x) == 1 and x[0][1] == 1, x
    near(x[0][0], 1.25 * NS, 1e-13, "25% of a 1 ns ramp")


def test_crossing_direction_and_edge_choice():
    w = wave(6 * NS, 0.01 * NS, a=[(1, 0.0), (1.5, 1.8), (3, 1.8), (4, 0.0)])
    near(gbwave.first_crossing(w, "v(a)", 0.9, 0, 6 * NS, -1), 3.5 * NS, 1e-13, "fall")
    near(gbwave.first_crossing(w, "v(a)", 0.9, 0, 6 * NS, +1), 1.25 * NS, 1e-13, "rise")
    fails(gbwave.first_crossing, w, "v(a)", 0.9, 4.1 * NS, 6 * NS, +1)


def test_at_interpolates_and_refuses_outside():
    w = wave(2 * NS, 0.5 * NS, a=[(0, 0.0), (2, 2.0)])
    near(w.at("v(a)", 0.75 * NS), 0.75, 1e-12, "linear interpolation")
    fails(w.at, "v(a)", 3 * NS)
    fails(w.sig, "v(nothere)")


# averages -----------------------------------------------------------------------------------

def test_average_of_a_pulse():
    # 1 V for 1 ns in a 4 ns window: 0.25 V (a swapped window or a factor of 2 shows)
    w = wave(10 * NS, 0.01 * NS, a=[(0, 0), (3, 0), (3.001, 1), (4, 1), (4.001, 0), (10, 0)])
    near(w.average("v(a)", 2 * NS, 6 * NS), 0.25, 0.002, "pulse average")
    near(w.average("v(a)", 3.5 * NS, 4 * NS), 1.0, 0.002, "inside the pulse")
    fails(w.average, "v(a)", 5 * NS, 5 * NS)


def test_idle_static_window_after_the_clk_fall():
    # the supply delivers 220 uA for 0.5 ns from the CLK fall (5 ns after the rise), then a
    # 44 uA tail to 8 ns (ss_cold's), and 3 uA otherwise; its source current is negative
    # (delivered): static reads +3 uA
    k = 3
    e = gen_cases.edge(k - 1)
    pts = [(0, -3e-6), (e + 5.0, -3e-6), (e + 5.01, -220e-6), (e + 5.5, -220e-6),
           (e + 5.51, -44e-6), (e + 8.0, -44e-6), (e + 8.01, -3e-6),
           (gen_cases.edge(k + 1), -3e-6)]
    w = wave(gen_cases.edge(k + 1) * NS, 0.01 * NS, i_vsup=pts)
    static, cycle = gbwave.idle_current(w, k)
    near(static, 3e-6, 0.05e-6, "static current after the fall has settled")
    # the cycle average holds the spike and the tail: 3 + (217 * 0.5 + 41 * 2.5) / 10 uA
    near(cycle, 3e-6 + (217e-6 * 0.5 + 41e-6 * 2.5) / 10, 1e-6, "cycle average")


# access time ------------------------------------------------------------------------------

def _dout_wave(t_bits, falls=()):
    vec = {"clk": [(0, 0), (0.95, 0), (1.05, 1.8)]}
    for b, t in enumerate(t_bits):
        if b in falls:
            vec[f"dout{b}"] = [(0, 1.8), (t - 0.05, 1.8), (t + 0.05, 0)]
        else:
            vec[f"dout{b}"] = [(0, 0), (t - 0.05, 0), (t + 0.05, 1.8)]
    return wave(10 * NS, 0.005 * NS, **vec)


def test_half_supply_time_last_bit_either_order():
    for order in ([2.0, 3.0], [3.0, 2.0]):
        w = _dout_wave(order, falls=(1,))
        t_clk = gbwave.first_crossing(w, "v(clk)", 0.9, 0, 2 * NS, +1)
        near(t_clk, 1.0 * NS, 1e-12, "CLK 50%")
        near(gbwave.half_supply_time(w, t_clk, 9 * NS, 1.8, 2), 2.0 * NS, 1e-12,
             f"access {order}")


def test_half_supply_time_refuses_a_bit_that_crosses_twice_or_never():
    w = wave(10 * NS, 0.01 * NS, clk=[(0, 0), (0.95, 0), (1.05, 1.8)],
             dout0=[(0, 0), (2, 0), (2.1, 1.8), (3, 1.8), (3.1, 0)])
    fails(gbwave.half_supply_time, w, 1 * NS, 9 * NS, 1.8, 1)
    w = wave(10 * NS, 0.01 * NS, clk=[(0, 0), (0.95, 0), (1.05, 1.8)], dout0=[(0, 0)])
    fails(gbwave.half_supply_time, w, 1 * NS, 9 * NS, 1.8, 1)


def _slow_edges(rise, fall):
    """DOUT0 rises and DOUT1 falls, each a 2 ns linear edge starting at the given time (ns):
    the rise is 90 % up 1.8 ns after its start, the fall 10 % down 1.8 ns after its, each
    half way 1 ns after it."""
    return wave(10 * NS, 0.01 * NS, clk=[(0, 0), (0.95, 0), (1.05, 1.8)],
                dout0=[(0, 0), (rise, 0), (rise + 2, 1.8)],
                dout1=[(0, 1.8), (fall, 1.8), (fall + 2, 0)])


def test_access_time_to_valid_data_slow_edges_both_directions():
    # word 0b01: DOUT0 must reach 90 %, DOUT1 fall to 10 %; the later entry is the access,
    # with either bit the later one; the 50 % crossing (1 ns after the start) is not
    for rise, fall, want in ((2.0, 3.0, 3.8), (3.0, 2.0, 3.8), (2.5, 2.0, 3.3)):
        w = _slow_edges(rise, fall)
        near(gbwave.access_time(w, 1 * NS, 9 * NS, 1.8, 0b01, 2), want * NS, 1e-12,
             f"valid access, rise at {rise}, fall at {fall}")
        near(gbwave.half_supply_time(w, 1 * NS, 9 * NS, 1.8, 2), (max(rise, fall)) * NS,
             1e-12, "half supply, for comparison")


def test_access_time_takes_the_last_entry_and_refuses_a_wrong_or_unsettled_bit():
    # a one that reaches the band at 2.5 ns, dips out of it at 4 ns and is back at 4.5 ns
    w = wave(10 * NS, 0.01 * NS, dout0=[(0, 0), (2, 0), (2.5, 1.8), (4, 1.8), (4.2, 1.2),
                                        (4.5, 1.8)])
    t = gbwave.valid_entry(w, "v(dout0)", 1, 1 * NS, 9 * NS, 1.8)
    near(t, (4.2 + 0.3 * (1.62 - 1.2) / 0.6) * NS, 1e-12, "last entry into the band")
    # expected a zero where the bit rose: stops
    w = _slow_edges(2.0, 2.0)
    fails(gbwave.access_time, w, 1 * NS, 9 * NS, 1.8, 0b10, 2)
    fails(gbwave.access_time, w, 1 * NS, 9 * NS, 1.8, 0b11, 2)
    # the bit still on its edge at the next clock edge: stops
    fails(gbwave.access_time, w, 1 * NS, 3.5 * NS, 1.8, 0b01, 2)
    # a bit in its band throughout counts from the clock edge
    w = wave(10 * NS, 0.01 * NS, dout0=[(0, 1.8)])
    near(gbwave.access_time(w, 1 * NS, 9 * NS, 1.8, 1, 1), 0.0, 1e-15, "held bit")


# dv at SAE 10% --------------------------------------------------------------------------------

def _sae_wave(sb_slope):
    # SAE (xcore.sae) ramps 0 -> 1.8 V from 1 to 2 ns: 10% of 1.8 V at 1.1 ns, 50% at 1.5 ns.
    # ST holds 1.8 V; SB falls sb_slope V/ns from 0 ns.
    return Wave.from_columns(
        ["time", "v(xcore.sae)", "v(st)", "v(sb)"],
        _cols(3 * NS, 0.001 * NS, [(0, 0), (1, 0), (2, 1.8)], [(0, 1.8)],
              [(0, 1.8), (3, 1.8 - 3 * sb_slope)]))


def _cols(span, step, *vecs):
    ts = [i * step for i in range(int(round(span / step)) + 1)]
    return [ts] + [pwl([(t * NS, v) for t, v in p], ts) for p in vecs]


def test_dv_at_sae_ten_percent():
    w = _sae_wave(0.1)
    t, dv = gbwave.dv_at_sae(w, 0.0, 3 * NS, 1.8, [("v(st)", "v(sb)"), ("v(sb)", "v(st)")])
    near(t, 1.1 * NS, 1e-13, "SAE at 10% of VDDP, not 50%")
    near(dv[0], 0.110, 1e-4, "ST - SB at that instant")
    near(dv[1], 0.110, 1e-4, "the same pair named the other way round")


def test_dv_at_sae_uses_vddp_not_a_fixed_level():
    w = _sae_wave(0.1)
    t, _ = gbwave.dv_at_sae(w, 0.0, 3 * NS, 0.9, [("v(st)", "v(sb)")])
    near(t, 1.05 * NS, 1e-13, "10% of a 0.9 V VDDP")


def test_dv_at_sae_fails_without_sae():
    w = Wave.from_columns(["time", "v(xcore.sae)", "v(st)", "v(sb)"],
                          _cols(3 * NS, 0.01 * NS, [(0, 0)], [(0, 1.8)], [(0, 1.7)]))
    fails(gbwave.dv_at_sae, w, 0.0, 3 * NS, 1.8, [("v(st)", "v(sb)")])


# worst picks -----------------------------------------------------------------------------------

def test_worst_by_half_both_orders():
    reads = [(0, 2.0e-9, 0.30, 0.40), (0, 3.0e-9, 0.20, 0.50), (1, 2.5e-9, 0.25, 0.10)]
    for rs in (reads, list(reversed(reads))):
        w = gbwave.worst_by_half(rs)
        assert w[0] == {"access": 3.0e-9, "dv": 0.20, "bl_dv": 0.40}, w[0]
        assert w[1] == {"access": 2.5e-9, "dv": 0.25, "bl_dv": 0.10}, w[1]
        assert w["all"] == {"access": 3.0e-9, "dv": 0.20, "bl_dv": 0.10}, w["all"]
    fails(gbwave.worst_by_half, [])


# the droop window -------------------------------------------------------------------------------

def test_worst_droop_100ps_window():
    # VDDP 20 mV under VDD, with one dip to 100 mV under for 100 ps and one of 200 mV for 50 ps:
    # the worst 100 ps average is 0.2*0.5 + 0.02*0.5 = 110 mV, the 100 mV dip 100 mV
    def dips(first, second):
        return [(0, 1.78), (2.0, 1.78), (2.0001, 1.8 - first[0]), (2.0 + first[1], 1.8 - first[0]),
                (2.0001 + first[1], 1.78), (5.0, 1.78), (5.0001, 1.8 - second[0]),
                (5.0 + second[1], 1.8 - second[0]), (5.0001 + second[1], 1.78), (8, 1.78)]
    for a, b in (((0.1, 0.1), (0.2, 0.05)), ((0.2, 0.05), (0.1, 0.1))):
        w = Wave.from_columns(["time", "v(vdd)", "v(xcore.vddp)"],
                              _cols(8 * NS, 0.001 * NS, [(0, 1.8)], dips(a, b)))
        near(gbwave.worst_droop(w, 0, 8 * NS), 0.110, 0.002, f"worst window {a} {b}")
    w = Wave.from_columns(["time", "v(vdd)", "v(xcore.vddp)"],
                          _cols(8 * NS, 0.001 * NS, [(0, 1.8)], dips((0.1, 0.1), (0.1, 0.1))))
    near(gbwave.worst_droop(w, 0, 8 * NS), 0.100, 0.002, "a 100 ps dip of 100 mV")
    fails(gbwave.worst_droop, w, 1 * NS, 1.05 * NS)


# bits read right --------------------------------------------------------------------------------

def _word_wave(k, bits_v):
    t = gen_cases.edge(k + 1)
    vec = {f"dout{b}": [(0, v)] for b, v in enumerate(bits_v)}
    return wave((t + 1) * NS, 0.05 * NS, **vec)


def test_bits_correct_counts_each_bit():
    k, supply = 4, 1.8
    word = 0xA5
    w = _word_wave(k, [1.8 if (word >> b) & 1 else 0.0 for b in range(8)])
    assert gbwave.read_word(w, k, supply) == 0xA5
    good, miss = gbwave.bits_correct(w, [(k, 3, 0xA5)], supply)
    assert good == 8 and not miss, (good, miss)
    good, miss = gbwave.bits_correct(w, [(k, 3, 0xA4)], supply)
    assert good == 7 and len(miss) == 1, (good, miss)
    good, miss = gbwave.bits_correct(w, [(k, 3, 0x5A)], supply)
    assert good == 0, good


def test_bits_correct_refuses_a_mid_level():
    k = 4
    w = _word_wave(k, [1.8, 0.9, 0, 0, 0, 0, 0, 0])
    assert gbwave.read_word(w, k, 1.8) is None
    good, miss = gbwave.bits_correct(w, [(k, 3, 0x01)], 1.8)
    assert good == 0 and len(miss) == 1, (good, miss)


# sleep_phase: READY's edge after a release, the highest wordline over spans ---------------------

def _release_wave(t_rel, t_ready, ready_at_release=0.0):
    """PD falls at t_rel (ns), READY rises at t_ready (ns; None: never), 0.1 ns edges."""
    ready = [(0, ready_at_release)]
    if t_ready is not None:
        ready += [(t_ready - 0.05, ready_at_release), (t_ready + 0.05, 1.8)]
    return wave(420 * NS, 0.02 * NS, pd=[(0, 1.8), (t_rel - 0.05, 1.8), (t_rel + 0.05, 0.0)],
                ready=ready)


def test_ready_rise_edge_known_edge_and_one_early():
    e = gen_cases.edge
    w = _release_wave(e(35) + 0.1, e(38) + 0.6)
    assert sleep_phase.ready_rise_edge(w, (e(35) + 0.1) * NS, 415 * NS, 1.8) == 38
    w = _release_wave(e(35) + 0.1, e(37) + 0.6)
    assert sleep_phase.ready_rise_edge(w, (e(35) + 0.1) * NS, 415 * NS, 1.8) == 37
    w = _release_wave(e(35) + 4.9, e(38) + 2.9)
    assert sleep_phase.ready_rise_edge(w, (e(35) + 4.9) * NS, 415 * NS, 1.8) == 38


def test_ready_rise_edge_refuses_a_rise_between_edges_none_or_one_already_high():
    e = gen_cases.edge
    t_rel = (e(35) + 2.5) * NS
    fails(sleep_phase.ready_rise_edge, _release_wave(e(35) + 2.5, e(38) + 5.0), t_rel,
          415 * NS, 1.8)
    fails(sleep_phase.ready_rise_edge, _release_wave(e(35) + 2.5, None), t_rel, 415 * NS, 1.8)
    fails(sleep_phase.ready_rise_edge, _release_wave(e(35) + 2.5, e(38) + 0.6, 1.8), t_rel,
          415 * NS, 1.8)
    # a rise after the window's end is none
    fails(sleep_phase.ready_rise_edge, _release_wave(e(35) + 2.5, e(38) + 0.6), t_rel,
          e(38) * NS, 1.8)


def test_ready_rise_edge_without_ready_fails():
    w = wave(420 * NS, 0.02 * NS, pd=[(0, 1.8), (355.05, 1.8), (355.15, 0.0)])
    fails(sleep_phase.ready_rise_edge, w, 355.1 * NS, 415 * NS, 1.8)


def test_in_clk_high_known_margin_and_outside():
    e = gen_cases.edge
    clk = [(0, 0.0), (e(3) - 0.05, 0.0), (e(3) + 0.05, 1.8), (e(3) + 4.95, 1.8),
           (e(3) + 5.05, 0.0)]
    w = wave(60 * NS, 0.01 * NS, clk=clk)
    near(sleep_phase.in_clk_high(w, (e(3) + 4.9) * NS, 3, 1.8), 0.1 * NS, 1e-12, "to the fall")
    near(sleep_phase.in_clk_high(w, (e(3) + 0.1) * NS, 3, 1.8), 4.9 * NS, 1e-12, "early")
    fails(sleep_phase.in_clk_high, w, (e(3) + 5.1) * NS, 3, 1.8)     # after the fall
    fails(sleep_phase.in_clk_high, w, (e(3) - 0.1) * NS, 3, 1.8)     # before the rise
    fails(sleep_phase.in_clk_high, w, (e(2) + 1.0) * NS, 2, 1.8)     # no edge 2 in the wave


def _wordline_wave(peaks):
    """16 wordlines over 60 ns at 0.1 ns, each peak (row, t_ns, volts) a 1 ns triangle."""
    ts = [i * 0.1 * NS for i in range(601)]
    cols = [ts]
    for r in range(16):
        pts = [(0, 0.0)]
        for row, t, v in sorted(p for p in peaks if p[0] == r):
            pts += [(t - 0.5, 0.0), (t, v), (t + 0.5, 0.0)]
        cols.append(pwl([(t * NS, v) for t, v in pts], ts))
    return Wave.from_columns(["time"] + [f"v(xcore.wl{r})" for r in range(16)], cols)


def test_highest_wordline_over_spans_both_orders():
    a, b = (5 * NS, 15 * NS), (25 * NS, 35 * NS)
    outside = (12, 50, 1.8)   # a full wordline outside both spans counts for nothing
    w = _wordline_wave([(3, 10, 0.30), (9, 30, 0.05), outside])
    near(sleep_phase.highest_wordline(w, [a, b]), 0.30, 1e-6, "worst in the first span")
    near(sleep_phase.highest_wordline(w, [b, a]), 0.30, 1e-6, "spans in the other order")
    near(sleep_phase.highest_wordline(w, [b]), 0.05, 1e-6, "second span alone")
    w = _wordline_wave([(3, 10, 0.05), (9, 30, 0.30), outside])
    near(sleep_phase.highest_wordline(w, [a, b]), 0.30, 1e-6, "worst in the second span")
    near(sleep_phase.highest_wordline(w, [b, a]), 0.30, 1e-6, "second span first")


def test_highest_wordline_missing_vector_or_empty_span_fails():
    w = _wordline_wave([(3, 10, 0.3)])
    fails(sleep_phase.highest_wordline, w, [(70 * NS, 80 * NS)])
    w15 = Wave.from_columns(["time"] + [f"v(xcore.wl{r})" for r in range(15)],
                            [[0.0, 1 * NS]] + [[0.0, 0.0]] * 15)
    fails(sleep_phase.highest_wordline, w15, [(0.0, 1 * NS)])


def test_release_name():
    assert [sleep_phase.release_name(x) for x in gen_cases.CLK_HIGH_RELEASES] == \
        ["0p1", "2p5", "4p9"]


# the read-SNM square -----------------------------------------------------------------------------

def _butterfly(a, b, vdd=1.0, n=2001, edge=0.002):
    """Two steep inverters: curve A falls from vdd to 0 at x = a, curve B (x = fb(y)) at
    y = b. The lobes are the rectangles [0, a] x [b, vdd] and [a, vdd] x [0, b]: their
    largest squares have sides min(a, vdd - b) and min(vdd - a, b)."""
    xs = [vdd * i / (n - 1) for i in range(n)]

    def step(x, th):
        if x <= th - edge / 2:
            return vdd
        if x >= th + edge / 2:
            return 0.0
        return vdd * (th + edge / 2 - x) / edge
    return xs, [step(x, a) for x in xs], [step(x, b) for x in xs]


def test_rsnm_square_known_lobes_both_orders():
    l1, l2 = rsnm.snm(*_butterfly(0.4, 0.5))
    near(min(l1, l2), 0.4, 0.005, "smaller lobe")
    near(max(l1, l2), 0.5, 0.005, "larger lobe")
    m1, m2 = rsnm.snm(*_butterfly(0.6, 0.5))
    near(min(m1, m2), 0.4, 0.005, "smaller lobe, mirrored")
    near(max(m1, m2), 0.5, 0.005, "larger lobe, mirrored")
    # the lobes swap sides when the thresholds swap
    assert (l1 < l2) != (m1 < m2), (l1, l2, m1, m2)


def test_rsnm_square_scales_with_supply():
    l1, l2 = rsnm.snm(*_butterfly(0.72, 0.9, vdd=1.8))
    near(min(l1, l2), 0.72, 0.01, "1.8 V butterfly")


def test_rsnm_too_few_points_fails():
    fails(rsnm.snm, [0.0, 1.0], [1.0, 0.0], [1.0, 0.0])


# inputs that can't be read ------------------------------------------------------------------------

def test_wave_reads_a_good_table():
    w = Wave(os.path.join(CASES, "good.dat"))
    near(w.at("v(dout0)", 1.5e-9), 1.35, 1e-9, "interpolated")


def test_wave_missing_empty_short_and_garbled_fail():
    for f in ("no_such_file.dat", "empty.dat", "short_row.dat", "garbled.dat"):
        fails(Wave, os.path.join(CASES, f))


def test_rsnm_missing_empty_short_and_garbled_fail():
    fails(rsnm.load, os.path.join(CASES, "no_such_file.dat"))
    fails(lambda p: rsnm.snm(*rsnm.load(p)), os.path.join(CASES, "empty.dat"))
    fails(rsnm.load, os.path.join(CASES, "rsnm_garbled.dat"))
    fails(rsnm.load, os.path.join(CASES, "rsnm_short_row.dat"))


# gb_sa's ST-FOOT and SB-FOOT capacitances (sa_foot_caps) ------------------------------------

def _sa_netlist(st_foot, sb_foot, extra=""):
    return (".subckt gb_other ST FOOT\nC9 ST FOOT 5e-15\n.ends\n"
            ".subckt gb_sa ST SB SAE SAP_B SO_S SO_R VDDP VSS\n"
            "X1 ST SB foot VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.3\n"
            f"Cw0 ST foot {st_foot}\nCw1 foot SB {sb_foot}\nCw2 ST SB 1e-15\n"
            "Cw3 SAE foot 2.7e-16\n" + extra + ".ends\n")


def test_foot_caps_known_answer_both_orders():
    st, sb = sa_foot_caps.foot_caps(_sa_netlist("6.0e-16", "3.0e-16", "Cw4 FOOT st 0.1f\n"))
    near(st, 0.7e-15, 1e-21, "ST-FOOT, two capacitors, any order and case")
    near(sb, 0.3e-15, 1e-21, "SB-FOOT")
    near(sa_foot_caps.mismatch_pct(st, sb), 133.333, 0.01, "mismatch over the smaller")
    st, sb = sa_foot_caps.foot_caps(_sa_netlist("3.0e-16", "0.6f"))
    near(st, 0.3e-15, 1e-21, "ST-FOOT, swapped")
    near(sb, 0.6e-15, 1e-21, "SB-FOOT, swapped (suffix f)")
    near(sa_foot_caps.mismatch_pct(st, sb), 100.0, 0.01, "mismatch, swapped")
    near(sa_foot_caps.mismatch_pct(0.61e-15, 0.6154e-15), 0.885, 0.01, "near match")


def test_foot_caps_missing_and_garbled_fail():
    fails(sa_foot_caps.foot_caps, _sa_netlist("6e-16", "x3e-16"))
    fails(sa_foot_caps.foot_caps, _sa_netlist("6e-16", "-3e-16"))
    fails(sa_foot_caps.foot_caps, _sa_netlist("6e-16", "3e-16").replace("Cw1 foot SB 3e-16\n", ""))
    fails(sa_foot_caps.foot_caps, _sa_netlist("6e-16", "3e-16").replace("gb_sa", "gb_sb"))
    fails(sa_foot_caps.foot_caps, _sa_netlist("6e-16", "3e-16", "C5 ST\n"))
    fails(sa_foot_caps.foot_caps, "")
    fails(sa_foot_caps.main, ["sa_foot_caps", os.path.join(CASES, "no_such_file.spice")])

# the power-down current (bench/post/sleep.py) ------------------------------------------------


def _clk_charge_wave(t_end, q_rise, q_fall, **more):
    """CLK at 100 MHz (50 % rises at gen_cases.edge(k), 100 ps edges) and its pin current:
    q_rise (C) in a 0.2 ns triangle from each rise, q_fall (C, signed) from each fall."""
    clk, icl = [(0, 0.0)], [(0, 0.0)]
    k = 0
    while gen_cases.edge(k) + 6 < t_end:
        e = gen_cases.edge(k)
        clk += [(e - 0.05, 0.0), (e + 0.05, 1.8), (e + 4.95, 1.8), (e + 5.05, 0.0)]
        icl += [(e, 0.0), (e + 0.1, q_rise / 0.1e-9), (e + 0.2, 0.0),
                (e + 5, 0.0), (e + 5.1, q_fall / 0.1e-9), (e + 5.2, 0.0)]
        k += 1
    return wave(t_end * NS, 0.01 * NS, clk=clk, i_vi_clk=icl, **more)


def test_rise_charge_current_counts_the_rising_edges_charge():
    # 13.6 fC in on each rise, 10 fC out on each fall: 1.36 uA at 100 MHz (the net average,
    # 0.36 uA, the fall's charge and a sign dropped each read otherwise)
    w = _clk_charge_wave(130, 13.6e-15, -10e-15)
    i = gbwave.rise_charge_current(w, "clk", 12.5 * NS, 112.5 * NS, 1.8, 1e8)
    near(i, 1.36e-6, 0.005e-6, "CLK's rising-edge charge at 100 MHz")
    near(w.average("i(vi_clk)", 12.5 * NS, 112.5 * NS), 0.36e-6, 0.005e-6, "net, for contrast")
    i = gbwave.rise_charge_current(w, "clk", 12.5 * NS, 112.5 * NS, 1.8, 0.5e8)
    near(i, 0.68e-6, 0.005e-6, "at half the rate")
    # the rise's charge and the fall's swapped in size: the rise is still the one counted
    w = _clk_charge_wave(130, 10e-15, -13.6e-15)
    near(gbwave.rise_charge_current(w, "clk", 12.5 * NS, 112.5 * NS, 1.8, 1e8), 1.0e-6,
         0.005e-6, "10 fC a rise")


def test_rise_charge_current_held_pin_and_refusals():
    # a pin held high: its average current (leakage), 2 nA
    w = wave(100 * NS, 0.05 * NS, pd=[(0, 1.8)], i_vi_pd=[(0, 2e-9)])
    near(gbwave.rise_charge_current(w, "pd", 10 * NS, 90 * NS, 1.8, 1e8), 2e-9, 1e-12,
         "held pin")
    # one rise, without both neighbours in the window: refused
    w = wave(100 * NS, 0.05 * NS, pd=[(0, 0), (50, 0), (50.1, 1.8)], i_vi_pd=[(0, 0)])
    fails(gbwave.rise_charge_current, w, "pd", 10 * NS, 90 * NS, 1.8, 1e8)
    w = _clk_charge_wave(130, 13.6e-15, -10e-15)
    fails(gbwave.rise_charge_current, w, "clk", 12.5 * NS, 112.5 * NS, 1.8, 0.0)


def _pd_wave(t_end, vsup_ua, branch_ua, pd_na, held=()):
    """VDD's supply and branches, CLK's charge (13.6 fC a rise, -10 fC a fall), PD held high
    drawing pd_na, the pins in held high drawing nothing."""
    more = {"i_vsup": [(0, -vsup_ua * 1e-6)], "pd": [(0, 1.8)], "i_vi_pd": [(0, pd_na * 1e-9)]}
    for p in held:
        more[p], more[f"i_vi_{p}"] = [(0, 1.8)], [(0, 0.0)]
    for n, v in branch_ua.items():
        more[f"i_vi_{n}"] = [(0, v * 1e-6)]
    return _clk_charge_wave(t_end, 13.6e-15, -10e-15, **more)


def test_pd_current_sums_vdd_and_each_pin_once():
    # VDD 3 uA delivered (i(vsup) = -3 uA), array 1.8 and fsm 1.0 uA of it, CLK 1.36 uA, PD
    # held with 2 nA: 4.362 uA (a dropped sign reads -1.638, a doubled pin sum 5.724)
    for br in ({"vdda": 1.8, "fsm": 1.0}, {"vdda": 1.0, "fsm": 1.8}):
        w = _pd_wave(130, 3.0, br, 2.0)
        names = {n: f"i(vi_{n})" for n in br}
        pd = gbwave.pd_current(w, 12.5 * NS, 112.5 * NS, 1.8, ["clk", "pd"], 1e8, "i(vsup)",
                               -1.0, names)
        near(pd["vdd"], 3.0e-6, 1e-12, "VDD")
        near(pd["pin"]["clk"], 1.36e-6, 0.005e-6, "CLK")
        near(pd["pin"]["pd"], 2e-9, 1e-12, "PD")
        near(pd["pins"], 1.362e-6, 0.005e-6, "pins")
        near(pd["total"], 4.362e-6, 0.005e-6, "total")
        for n, v in br.items():
            near(pd["branch"][n], v * 1e-6, 1e-12, n)
        near(pd["rest"], 0.2e-6, 1e-12, "VDD less its branches")


def test_sleep_window_and_split():
    case = gen_cases.sleep()
    t_rel = case.release_ns * NS
    t0, t1 = sleep.pd_window(case, t_rel)
    near(t1, gen_cases.edge(32) * NS - 2.5 * NS, 1e-15, "ends halfway through the low phase")
    near(t1 - t0, 100 * NS, 1e-15, "ten cycles")
    assert t_rel - t1 >= 1 * NS
    fails(sleep.pd_window, case, t1 + 0.5 * NS)
    w = _pd_wave(t_rel / NS + 10, 3.0, {n: 0.5 for n in sleep.BRANCHES}, 2.0,
                 held=[p for p in sleep.PINS if p not in ("clk", "pd")])
    pd = sleep.pd_split(w, t0, t1, 1.8)
    near(pd["total"], 4.362e-6, 0.005e-6, "the sleep deck's VDD sense and sign")
    near(pd["rest"], 0.5e-6, 1e-12, "five branches of 0.5 uA under 3 uA")


# wake to valid data (bench/post/sleep.py) -----------------------------------------------------

def _wake_wave(starts, stop_at=None):
    """The sleep case's release (PD falls through half supply at case.release_ns) and its
    first read after wake (CLK 50 % at that edge); DOUT bit b rises linearly over 2 ns from
    starts[b] ns after that edge (90 % 1.8 ns after the start, half way 1 ns after)."""
    case = gen_cases.sleep()
    k = case.first_read_edge
    e, r = gen_cases.edge(k), case.release_ns
    vec = {"pd": [(0, 1.8), (r - 0.05, 1.8), (r + 0.05, 0.0)],
           "clk": [(0, 0.0), (e - 0.05, 0.0), (e + 0.05, 1.8)]}
    for b, s in enumerate(starts):
        top = 1.8 if stop_at is None or b != 0 else stop_at
        vec[f"dout{b}"] = [(0, 0.0), (e + s, 0.0), (e + s + 2, top)]
    return case, wave((gen_cases.edge(k + 1) + 1) * NS, 0.01 * NS, **vec)


def test_wake_time_to_valid_data_slow_edges_either_bit_last():
    for last in (0, 7):
        starts = [1.0 + 0.1 * b for b in range(8)]
        starts[last] = 2.5
        case, w = _wake_wave(starts)
        edge = gen_cases.edge(case.first_read_edge)
        valid, half = sleep.wake_time(w, case, 1.8)
        near(valid, (edge + 2.5 + 1.8 - case.release_ns) * NS, 1e-12,
             f"bit {last} last into its valid band")
        near(half, (edge + 2.5 + 1.0 - case.release_ns) * NS, 1e-12, "half supply")


def test_wake_time_refuses_a_bit_short_of_its_band():
    case, w = _wake_wave([1.0] * 8, stop_at=1.5)
    fails(sleep.wake_time, w, case, 1.8)


# the measurements' files -----------------------------------------------------------------------

def _power_wave(vsup_ua, clk_ua, wrong=None):
    """The power case: VDD at 1.8 V with i(vsup) = -vsup_ua (delivering), CLK's pin drawing
    clk_ua while high, the other pins nothing, DOUT the expected word from 2 ns after each
    read's edge (read edge `wrong` gives the complement)."""
    case = gen_cases.power()
    t_end = gen_cases.edge(case.n_edges) + 1
    clk, icl = [(0, 0.0)], [(0, 0.0)]
    for k in range(case.n_edges + 1):
        e = gen_cases.edge(k)
        clk += [(e - 0.05, 0.0), (e + 0.05, 1.8), (e + 4.95, 1.8), (e + 5.05, 0.0)]
        icl += [(e - 0.05, 0.0), (e + 0.05, clk_ua * 1e-6), (e + 4.95, clk_ua * 1e-6),
                (e + 5.05, 0.0)]
    vec = {"vdd": [(0, 1.8)], "i_vsup": [(0, -vsup_ua * 1e-6)], "clk": clk, "i_vi_clk": icl}
    for p in power.PINS[1:]:
        vec[p], vec[f"i_vi_{p}"] = [(0, 0.0)], [(0, 0.0)]
    douts = {b: [(0, 0.0)] for b in range(8)}
    for k, _, exp in gen_cases.expected(case):
        if k == wrong:
            exp ^= 0xFF
        t = gen_cases.edge(k) + 2
        for b in range(8):
            v = 1.8 if (exp >> b) & 1 else 0.0
            douts[b] += [(t, douts[b][-1][1]), (t + 0.1, v)]
    for b in range(8):
        vec[f"dout{b}"] = douts[b]
    return case, wave(t_end * NS, 0.05 * NS, **vec)


def _write_wave(w, path):
    with open(path, "w") as f:
        f.write(" ".join(["time"] + w.names[1:]) + "\n")
        for i, t in enumerate(w.t):
            f.write(" ".join([repr(t)] + [repr(w.v[n][i]) for n in w.names[1:]]) + "\n")


def _with_vdd(f, *args, **kw):
    old = os.environ.get("SIGNOFF_VDD")
    os.environ["SIGNOFF_VDD"] = "1.8"
    try:
        return f(*args, **kw)
    finally:
        if old is None:
            del os.environ["SIGNOFF_VDD"]
        else:
            os.environ["SIGNOFF_VDD"] = old


def test_power_measure_known_power_and_a_wrong_read_stops():
    import tempfile
    case, w = _power_wave(200.0, 10.0)
    with tempfile.TemporaryDirectory() as d:
        path = os.path.join(d, "power.dat")
        _write_wave(w, path)
        fig = _with_vdd(power.measure, path, say=lambda s: None)
        # 1.8 V x 200 uA = 0.360 mW from the supply; CLK 1.8 V x 10 uA half the time, 0.009 mW
        near(fig["power_pins_mw"], 0.009, 0.0002, "pins")
        near(fig["active_power_mw"], 0.369, 0.0002, "supply and pins")
        near(fig["idle_static_vdd_ua"], 200.0, 0.01, "idle static")
        reads = [k for k, _, _ in gen_cases.expected(case)]
        _, w = _power_wave(200.0, 10.0, wrong=reads[-1])
        _write_wave(w, path)
        fails(_with_vdd, power.measure, path, say=lambda s: None)


def test_power_and_sleep_measure_missing_or_garbled_input_fails():
    for m in (power.measure, sleep.measure):
        for f in ("no_such_file.dat", "empty.dat", "garbled.dat", "short_row.dat"):
            fails(_with_vdd, m, os.path.join(CASES, f), say=lambda s: None)
        # a table without the vectors the measurement reads
        fails(_with_vdd, m, os.path.join(CASES, "good.dat"), say=lambda s: None)
