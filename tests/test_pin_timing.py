"""Tests of the pin_timing bench's measurements (bench/post/pin_timing.py)."""
import math
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "bench", "post"))
import pin_timing as pt  # noqa: E402
from gbwave import Wave, ns  # noqa: E402
from test_post import near, fails, pwl  # noqa: E402

CASES = os.path.join(HERE, "cases")
NS = 1e-9
V = 1.8


def wave(span_ns, step_ns, **vectors):
    """A Wave over [0, span] ns; each vector as PWL points (ns, V); i_X names become i(X)."""
    n = int(round(span_ns / step_ns))
    ts = [i * step_ns * NS for i in range(n + 1)]
    names = ["time"] + [f"i({k[2:]})" if k.startswith("i_") else f"v({k})" for k in vectors]
    cols = [ts] + [pwl([(t * NS, v) for t, v in p], ts) for p in vectors.values()]
    return Wave.from_columns(names, cols)


def ramp(t50, v0, v1, width=0.1):
    """PWL points of a ramp from v0 to v1 centred on t50 (ns), width ns long."""
    return [(t50 - width / 2, v0), (t50 + width / 2, v1)]


# the flop decision --------------------------------------------------------------------------

def _q(*points):
    return wave(8, 0.002, clk=[(0, 0)] + ramp(1.0, 0, V) + [(8, V)], q=[(0, 0)] + list(points))


def test_flop_passes_within_ten_percent_and_fails_beyond():
    # Q rises at 50 % 0.52 ns after CLK against a 0.50 ns reference: 4 % late, passes;
    # at 0.56 ns (12 %) it fails, so a limit of 20 % (or a swapped sign) would show
    w = _q(*ramp(1.52, 0, V), (8, V))
    ok, tcq, _ = pt.flop_test(w, "q", 1.0 * NS, 6.5 * NS, 1, 0.50 * NS, V)
    assert ok
    near(tcq, 0.52 * NS, 1e-13, "CLK-to-Q")
    w = _q(*ramp(1.56, 0, V), (8, V))
    ok, tcq, why = pt.flop_test(w, "q", 1.0 * NS, 6.5 * NS, 1, 0.50 * NS, V)
    assert not ok and "late" in why, why
    near(tcq, 0.56 * NS, 1e-13, "CLK-to-Q")


def test_flop_falling_q_and_its_band():
    # a falling Q that stalls at 15 % of VDDP (outside the 10 % band) has not taken 0
    w = _q((0, V), *ramp(1.5, V, 0.15 * V), (8, 0.15 * V))
    ok, _, why = pt.flop_test(w, "q", 1.0 * NS, 6.5 * NS, 0, 0.5 * NS, V)
    assert not ok and "did not take" in why, why
    w = _q((0, V), *ramp(1.5, V, 0.0), (8, 0.0))
    ok, tcq, _ = pt.flop_test(w, "q", 1.0 * NS, 6.5 * NS, 0, 0.5 * NS, V)
    assert ok
    near(tcq, 0.5 * NS, 1e-13, "falling CLK-to-Q")


def test_flop_that_leaves_its_band_fails():
    # Q takes 1 in time, then dips to 80 % of VDDP at 3 ns and comes back: a hold upset
    w = _q(*ramp(1.5, 0, V), (2.9, V), (3.0, 0.8 * V), (3.1, V), (8, V))
    ok, _, why = pt.flop_test(w, "q", 1.0 * NS, 6.5 * NS, 1, 0.5 * NS, V)
    assert not ok and "left" in why, why


def test_flop_takes_the_last_crossing_as_its_clk_to_q():
    # Q rises to 70 % at 1.5 ns, falls back, then rises for good at 1.9 ns: the last crossing
    # (its 50 % crossings at 1.521 and 1.8875 ns)
    w = _q(*ramp(1.5, 0, 0.7 * V), (1.6, 0.2 * V), *ramp(1.9, 0.2 * V, V), (8, V))
    ok, tcq, _ = pt.flop_test(w, "q", 1.0 * NS, 6.5 * NS, 1, 0.85 * NS, V)
    near(tcq, 0.8875 * NS, 1e-13, "last crossing")
    assert ok
    ok, _, _ = pt.flop_test(w, "q", 1.0 * NS, 6.5 * NS, 1, 0.5 * NS, V)
    assert not ok


def test_flop_not_at_its_old_value_stops():
    # Q already high at the edge of a rising test: the trial's set-up failed
    w = _q((0, V), (8, V))
    fails(pt.flop_test, w, "q", 1.0 * NS, 6.5 * NS, 1, 0.5 * NS, V)
    fails(pt.flop_test, w, "nothere", 1.0 * NS, 6.5 * NS, 1, 0.5 * NS, V)


def test_class_fails_on_its_worst_flop_in_either_order():
    late = ramp(1.6, 0, V)       # 0.6 ns against a 0.5 ns reference: 20 % late
    good = ramp(1.5, 0, V)
    for first, second in ((good, late), (late, good)):
        w = wave(8, 0.002, clk=[(0, 0)] + ramp(1.0, 0, V) + [(8, V)],
                 q1=[(0, 0)] + first + [(8, V)], q2=[(0, 0)] + second + [(8, V)])
        refs = {"q1": 0.5 * NS, "q2": 0.5 * NS}
        ok, tcq, why = pt.class_test(w, ["q1", "q2"], 1.0 * NS, 6.5 * NS, 1, refs, V)
        assert not ok and "late" in why, why
        near(tcq, 0.6 * NS, 1e-13, "worst flop's CLK-to-Q")


# pin-to-pin times ---------------------------------------------------------------------------

def test_pin_time_setup_and_hold_signs_and_worst_pin():
    # CLK at 5.0 ns; pins a0, a1 rise at 4.70 and 4.75 ns: setup is 0.30 ns (the earlier pin
    # moved further ahead, the worst is the largest CLK-to-data time)
    w = wave(10, 0.002, a0=[(0, 0)] + ramp(4.70, 0, V) + [(10, V)],
             a1=[(0, 0)] + ramp(4.75, 0, V) + [(10, V)])
    near(pt.pin_time(w, ["a0", "a1"], 5.0 * NS, 4.7 * NS, True, V, "setup"), 0.30 * NS, 1e-13,
         "setup")
    near(pt.pin_time(w, ["a1", "a0"], 5.0 * NS, 4.7 * NS, True, V, "setup"), 0.30 * NS, 1e-13,
         "setup, pins in the other order")
    # a hold: data falls after CLK at 5.2 and 5.35 ns: 0.35 ns, the later pin
    w = wave(10, 0.002, a0=[(0, V)] + ramp(5.2, V, 0) + [(10, 0)],
             a1=[(0, V)] + ramp(5.35, V, 0) + [(10, 0)])
    near(pt.pin_time(w, ["a0", "a1"], 5.0 * NS, 5.3 * NS, False, V, "hold"), 0.35 * NS, 1e-13,
         "hold")
    # a data edge before the clock is a negative hold
    near(pt.pin_time(w, ["a0"], 5.4 * NS, 5.2 * NS, False, V, "hold"), -0.2 * NS, 1e-13,
         "negative hold")


def test_pin_time_refuses_a_wrong_edge_or_none():
    w = wave(10, 0.002, a0=[(0, 0)] + ramp(4.7, 0, V) + [(10, V)])
    fails(pt.pin_time, w, ["a0"], 5.0 * NS, 4.7 * NS, False, V, "setup")
    fails(pt.pin_time, w, ["a0"], 5.0 * NS, 2.0 * NS, True, V, "setup")


def test_edge_resolved_wants_points_on_both_corners():
    ts = [i * 0.01 * NS for i in range(1000)] + [4.95 * NS + 1e-15, 5.05 * NS]
    ts = sorted(set(ts))
    w = Wave.from_columns(["time", "v(a0)"], [ts, [0.0] * len(ts)])
    pt.edge_resolved(w, 5.0 * NS)
    fails(pt.edge_resolved, w, 5.003 * NS)
    coarse = Wave.from_columns(["time", "v(a0)"], [[i * 0.3 * NS for i in range(40)], [0.0] * 40])
    fails(pt.edge_resolved, coarse, 5.0 * NS)


# the bisection ------------------------------------------------------------------------------

def _bisect(threshold, lo=-1.0, hi=1.5, res=0.005):
    b = pt.Bisection("t", lo, hi, res)
    calls = []
    while not b.done:
        calls.append(b.point)
        b.record(b.point >= threshold, {"at": b.point})
    return b.result(), calls


def test_bisection_finds_a_known_threshold_within_resolution():
    for threshold in (0.1234, -0.6180, 1.4321):
        (x, measured), calls = _bisect(threshold)
        assert threshold <= x <= threshold + 0.005, (threshold, x)
        assert measured == {"at": x}
        assert calls[:2] == [-1.0, 1.5], calls
        assert len(calls) == 2 + 9, len(calls)


def test_bisection_bracket_ends_must_differ():
    fails(_bisect, -2.0)     # passes at the low end
    fails(_bisect, 2.0)      # fails at the high end
    fails(pt.Bisection, "t", 1.0, 1.0, 0.005)
    fails(pt.Bisection, "t", -1.0, 1.0, 0.0)
    b = pt.Bisection("t", -1.0, 1.5, 0.005)
    fails(b.result)


def test_bisection_started_on_another_result_and_its_fallback():
    first = pt.Bisection("a", -1.0, 1.5, 0.005)
    while not first.done:
        first.record(first.point >= 0.1234)
    for threshold, verdicts in ((0.1100, 6), (0.1500, 6), (0.3000, 2 + 11)):
        b = pt.Bisection("rw", -1.0, 1.5, 0.005, after=pt.Bisection("x", -1.0, 1.5, 0.005),
                         seed_ns=0.04)
        assert b.waiting
        fails(b.record, True)
        b.after = first
        b.release()
        assert not b.waiting and b.point == first.result()[0] - 0.04
        n = 0
        while not b.done:
            b.record(b.point >= threshold)
            n += 1
        assert threshold <= b.result()[0] <= threshold + 0.005, (threshold, b.result())
        assert n == verdicts, (threshold, n)
    # the fallback's own ends must differ too
    b = pt.Bisection("rw", -1.0, 1.5, 0.005, after=first, seed_ns=0.04)
    b.release()
    fails(lambda: [b.record(True) for _ in range(2)])


def _tests(**done):
    out = {}
    for t, (kind, _) in pt.TESTS.items():
        lo, hi = pt.SETUP_BRACKET_NS if kind == "setup" else pt.HOLD_BRACKET_NS
        out[t] = pt.Bisection(t, lo, hi, pt.RESOLUTION_NS)
        if done.get(t):
            out[t].phase = "done"
    return out


def test_schedule_tests_one_class_near_the_edge_and_keeps_the_others_still():
    bs = {"a": _tests(), "en": _tests()}
    # the bracket's ends move the data 1 ns or more from the edge: both classes test
    act = pt.schedule({"a": 0, "en": 0}, bs)
    assert act == {"a": ("test", "setup_rise"), "en": ("test", "setup_rise")}, act
    # only setup_rise left to run from Q = 0, now at 0.25 ns, near the edge: one class tests,
    # the one with more verdicts to come, and the other idles
    bs = {"a": _tests(hold_fall=True), "en": _tests(hold_fall=True)}
    for c in bs:
        bs[c]["setup_rise"].record(False)
        bs[c]["setup_rise"].record(True)
    act = pt.schedule({"a": 0, "en": 0}, bs)
    assert act == {"a": ("test", "setup_rise"), "en": ("idle", None)}, act
    bs["a"]["setup_rise"].record(True)
    act = pt.schedule({"a": 0, "en": 0}, bs)
    assert act == {"a": ("idle", None), "en": ("test", "setup_rise")}, act
    # a class whose flops disagree samples settled data while another tests
    act = pt.schedule({"a": None, "en": 1}, {"a": _tests(), "en": _tests()})
    assert act == {"a": ("init", 0), "en": ("test", "setup_fall")}, act
    # nothing left that starts from Q = 1: Q is set to 0
    one = {"a": _tests(setup_fall=True, hold_rise=True)}
    assert pt.schedule({"a": 1}, one) == {"a": ("init", 0)}
    assert pt.schedule({"a": 0}, one)["a"][0] == "test"
    done = {"a": _tests(**{t: True for t in pt.TESTS})}
    assert pt.schedule({"a": 0}, done) == {"a": ("idle", None)}


def test_action_events_place_the_data_around_the_edge():
    k = 5
    e, prep = pt.edge_ns(k), pt.edge_ns(k - 1) + pt.PREP_NS
    # setup rise 0.3 ns before the edge, from data already low
    assert pt.action_events(("test", "setup_rise"), k, 0.3, 0) == [(e - 0.3, 1)]
    # from data left high, it is lowered first
    assert pt.action_events(("test", "setup_rise"), k, 0.3, 1) == [(prep, 0), (e - 0.3, 1)]
    # hold fall: data high before the edge, falling 0.2 ns after it; a negative hold before it
    assert pt.action_events(("test", "hold_fall"), k, 0.2, 0) == [(prep, 1), (e + 0.2, 0)]
    assert pt.action_events(("test", "hold_rise"), k, -0.4, 0) == [(e - 0.4, 1)]
    assert pt.action_events(("init", 1), k, None, 0) == [(prep, 1)]
    assert pt.action_events(("init", 1), k, None, 1) == []
    assert pt.action_events(("idle", None), k, None, 1) == []
    pts = pt.pwl_points([(prep, 1), (e + 0.2, 0)], V)
    assert all(b > a for a, b in zip(pts[0::2], pts[2::2])), "PWL times must increase"
    fails(pt.check_events, [(10.0, 1), (10.15, 0)])


class FlopModel:
    """Classes of flops that pass a test at or above its threshold: Q takes the new value on a
    pass and keeps the old one on a fail; on the edges in `unsettled` the flops disagree."""

    def __init__(self, thresholds, bisections, unsettled=()):
        self.th, self.bis, self.unsettled = thresholds, bisections, unsettled
        self.q = {c: 0 for c in thresholds}

    def __call__(self, k, actions):
        out = {}
        for c, (kind, what) in actions.items():
            if kind == "test":
                one = pt.TESTS[what][1]
                assert self.q[c] == 1 - one, f"edge {k}: {c} {what} run from Q = {self.q[c]}"
                x = self.bis[c][what].point
                ok = x >= self.th[c][what]
                self.q[c] = one if ok else self.q[c]
                out[c] = (ok, {"pin": x + 0.01}, self.q[c])
            else:
                self.q[c] = what if kind == "init" else self.q[c]
                out[c] = (None, None, self.q[c])
            if k in self.unsettled:
                out[c] = out[c][:2] + (None,)
                self.q[c] = 0       # the scheduler's init sets 0
        return out


def test_characterise_finds_every_threshold_and_bounds_its_edges():
    th = {"a": {"setup_rise": -0.04, "setup_fall": -0.02, "hold_fall": 0.19, "hold_rise": 0.17},
          "en": {"setup_rise": 0.22, "setup_fall": 0.25, "hold_fall": -0.08, "hold_rise": -0.1}}
    for unsettled in ((), (7, 20)):
        bis = {c: _tests() for c in th}
        n = pt.characterise(FlopModel(th, bis, unsettled), bis, {c: 0 for c in th},
                            say=lambda s: None)
        for c in th:
            for t, x in th[c].items():
                hi, measured = bis[c][t].result()
                assert x <= hi <= x + pt.RESOLUTION_NS, (c, t, x, hi)
                near(measured["pin"], hi + 0.01, 1e-12, "the passing end's measurement")
        # one test near an edge: 88 less the far ones that ran beside another class
        assert 60 <= n <= 90, n
    bis = {c: _tests() for c in th}
    fails(pt.characterise, FlopModel(th, bis), bis, {c: 0 for c in th}, say=lambda s: None,
          limit=60)


def test_characterise_starts_a_class_on_another_class_result():
    th = {"a": {"setup_rise": -0.04, "setup_fall": -0.16, "hold_fall": 0.19, "hold_rise": 0.09},
          "rw": {"setup_rise": -0.05, "setup_fall": -0.15, "hold_fall": 0.20, "hold_rise": 0.30}}
    bis = {"a": _tests()}
    bis["rw"] = {t: pt.Bisection(t, b.full[0], b.full[1], pt.RESOLUTION_NS, bis["a"][t], 0.04)
                 for t, b in _tests().items()}
    n = pt.characterise(FlopModel(th, bis), bis, {c: 0 for c in th}, say=lambda s: None)
    for c in th:
        for t, x in th[c].items():
            assert x <= bis[c][t].result()[0] <= x + pt.RESOLUTION_NS, (c, t, bis[c][t].result())
    # rw: 6 verdicts for each test near a's result, 2 + 11 for hold_rise, 0.21 ns away: fewer
    # edges than the 88 of two classes started on their whole brackets
    assert 60 <= n < 88, n


def test_characterise_stops_on_a_missing_verdict():
    bis = {"a": _tests()}
    fails(pt.characterise, lambda k, actions: {"a": (None, None, 0)}, bis, {"a": 0},
          say=lambda s: None)


def test_worst_picks_the_largest_in_either_order():
    assert pt.worst({"rise": 0.21, "fall": 0.34}) == ("fall", 0.34)
    assert pt.worst({"fall": 0.34, "rise": 0.21}) == ("fall", 0.34)
    assert pt.worst({"a": -0.3, "en": -0.1}) == ("en", -0.1)
    fails(pt.worst, {})


# charges ------------------------------------------------------------------------------------

def test_rise_cap_known_charge_and_largest_edge():
    # 20 uA for 0.2 ns on the first rise is 4 fC (2.22 fF at 1.8 V), 8 fC on the second, and
    # the fall's -8 fC is not counted
    w = wave(20, 0.002, a0=[(0, 0)] + ramp(3.0, 0, V) + [(8, V)] + ramp(9.0, V, 0) + [(12, 0)]
             + ramp(13.0, 0, V) + [(20, V)],
             i_vi_a0=[(0, 0), (2.95, 0), (2.96, 20e-6), (3.15, 20e-6), (3.16, 0), (8.95, 0),
                      (8.96, -40e-6), (9.15, -40e-6), (9.16, 0), (12.95, 0), (12.96, 40e-6),
                      (13.15, 40e-6), (13.16, 0), (20, 0)])
    near(pt.rise_cap(w, "a0", V, 0, 10 * NS), 4e-15 / V, 0.05e-15, "one rise")
    near(pt.rise_cap(w, "a0", V, 0, 20 * NS), 8e-15 / V, 0.05e-15, "the larger rise")
    fails(pt.rise_cap, w, "a0", V, 14 * NS, 20 * NS)


def test_edge_charge_cancels_the_simulators_ringing():
    # +-20 uA alternating from sample to sample all along, as the trapezoidal rule rings on
    # a gate load where the steps are long (100 and 170 ps in turn, 10 ps around the edge),
    # and 20 uA more on the samples from 2.96 to 3.15 ns: the samples' trapezoids cancel the
    # ringing and leave the pulse's charge to a hundredth of a fF, where a window end
    # between samples reads up to a tenth of a fF off
    ts, t = [], 0.0
    while t < 10 * NS:
        ts.append(t)
        step = 0.010 if 2.8 * NS <= t <= 3.3 * NS else 0.100 if len(ts) % 2 else 0.170
        t += step * NS
    on = [k for k, x in enumerate(ts) if 2.96 * NS <= x <= 3.15 * NS]
    k1, k2 = on[0], on[-1]
    q = 20e-6 * ((ts[k1] - ts[k1 - 1]) / 2 + (ts[k2] - ts[k1]) + (ts[k2 + 1] - ts[k2]) / 2)
    assert abs(q - 4e-15) < 0.5e-15, q
    i = [(20e-6 if k % 2 else -20e-6) + (20e-6 if k1 <= k <= k2 else 0.0)
         for k in range(len(ts))]
    w = Wave.from_columns(["time", "i(vi_a0)"], [ts, i])
    for t in (3.0, 3.003, 3.007):
        near(pt.edge_charge(w, "i(vi_a0)", t * NS) / V, q / V, 0.01e-15, "ringing cancelled")
    fails(pt.edge_charge, w, "i(vi_a0)", 0.2 * NS)
    fails(pt.edge_charge, w, "i(vi_a0)", 9.0 * NS)


# READY ---------------------------------------------------------------------------------------

def _clock(span, first=5.0, period=10.0):
    pts, t = [(0, 0)], first
    while t + period / 2 < span:
        pts += ramp(t, 0, V) + ramp(t + period / 2, V, 0)
        t += period
    return pts + [(span, pts[-1][1])]


def test_edge_to_takes_the_last_clock_rise_before_ready():
    # READY rises 0.45 ns after the rise at 35 ns; the CLK fall at 40 ns is no edge
    w = wave(60, 0.005, clk=_clock(60), ready=[(0, 0)] + ramp(35.45, 0, V) + [(60, V)])
    t_edge, d = pt.edge_to(w, "v(clk)", "v(ready)", +1, 6 * NS, 60 * NS, V)
    near(t_edge, 35 * NS, 1e-12, "the edge")
    near(d, 0.45 * NS, 1e-12, "CLK to READY")
    # a READY that rises in the low phase, more than 5 ns after any rise, has no edge
    w = wave(60, 0.005, clk=_clock(60), ready=[(0, 0)] + ramp(41.0, 0, V) + [(60, V)])
    fails(pt.edge_to, w, "v(clk)", "v(ready)", +1, 6 * NS, 60 * NS, V, span=5 * NS)
    w = wave(60, 0.005, clk=_clock(60), ready=[(0, 0), (60, 0)])
    fails(pt.edge_to, w, "v(clk)", "v(ready)", +1, 6 * NS, 60 * NS, V)


def test_cause_to_measures_pd_to_ready_fall():
    w = wave(70, 0.005, pd=[(0, 0)] + ramp(61.0, 0, V) + [(70, V)],
             ready=[(0, V)] + ramp(61.8, V, 0) + [(70, 0)])
    t, d = pt.cause_to(w, "v(pd)", +1, "v(ready)", -1, 40 * NS, 70 * NS, V)
    near(t, 61 * NS, 1e-12, "PD's rise")
    near(d, 0.8 * NS, 1e-12, "PD to READY's fall")
    # READY falling before PD rises is not the delay: none after it
    w = wave(70, 0.005, pd=[(0, 0)] + ramp(61.0, 0, V) + [(70, V)],
             ready=[(0, V)] + ramp(60.0, V, 0) + [(70, 0)])
    fails(pt.cause_to, w, "v(pd)", +1, "v(ready)", -1, 40 * NS, 70 * NS, V)


def _ready_deck_wave(ready_rise=35.4, pd_fall=5.1, pd_rise=61.0, ready_fall=61.7):
    return wave(66, 0.005, clk=_clock(66),
                pd=[(0, V)] + ramp(pd_fall, V, 0) + ramp(pd_rise, 0, V) + [(66, V)],
                ready=[(0, 0)] + ramp(ready_rise, 0, V) + ramp(ready_fall, V, 0) + [(66, 0)],
                i_vi_clk=[(0, 0), (66, 0)], i_vi_pd=[(0, 0), (66, 0)])


def test_ready_figures_known_delays_and_wake_edge():
    f = pt.ready_figures(_ready_deck_wave(), V, say=lambda s: None)
    near(f["ready_delay_ns"], 0.4, 1e-6, "CLK to READY")
    near(f["ready_fall_pd_ns"], 0.7, 1e-6, "PD to READY's fall")
    # READY on edge 2, one edge early for N_WAKE = 1, stops
    fails(pt.ready_figures, _ready_deck_wave(ready_rise=25.4), V, say=lambda s: None)


# DOUT's hold ----------------------------------------------------------------------------------

def _dout(*points, span=None):
    k = 3
    span = span or (ns(k + 2) / NS)
    return wave(span, 0.005, clk=_clock(span), dout=list(points)), k


def test_dout_hold_known_answer_for_a_falling_and_a_rising_read():
    k = 3
    e = ns(k) / NS
    # DOUT held 1 leaves 90 % 0.40 ns after the edge (falls from 1.8 V at e + 0.35 to 0 V
    # over 0.5 ns: 90 % at e + 0.40)
    w, _ = _dout((0, V), (e + 0.35, V), (e + 0.85, 0), (e + 20, 0))
    near(pt.dout_hold(w, V, [(k, 0)]), 0.40, 1e-6, "falling read")
    # DOUT held 0 leaves 10 % 0.25 ns after the edge
    w, _ = _dout((0, 0), (e + 0.2, 0), (e + 0.7, V), (e + 20, V))
    near(pt.dout_hold(w, V, [(k, 1)]), 0.25, 1e-6, "rising read")


def test_dout_hold_earliest_over_reads_either_order():
    k1, k2 = 3, 4
    e1, e2 = ns(k1) / NS, ns(k2) / NS
    pts = [(0, V), (e1 + 0.35, V), (e1 + 0.85, 0), (e2 + 0.2, 0), (e2 + 0.7, V), (e2 + 20, V)]
    w = wave(ns(k2 + 2) / NS, 0.005, clk=_clock(ns(k2 + 2) / NS), dout=pts)
    for reads in ([(k1, 0), (k2, 1)], [(k2, 1), (k1, 0)]):
        near(pt.dout_hold(w, V, reads), 0.25, 1e-6, "earliest of two reads")


def test_dout_hold_skips_a_read_that_keeps_dout_and_stops_on_bad_reads():
    k = 3
    e = ns(k) / NS
    w, _ = _dout((0, V), (e + 20, V))
    fails(pt.dout_hold, w, V, [(k, 1)])                  # no read changed DOUT
    fails(pt.dout_hold, w, V, [(k, 0)])                  # DOUT never became 0
    w, _ = _dout((0, 0.5 * V), (e + 0.5, 0), (e + 20, 0))
    fails(pt.dout_hold, w, V, [(k, 0)])                  # not valid at the edge
    fails(pt.dout_hold, w, V, [])


# files ------------------------------------------------------------------------------------------

def test_waves_from_missing_empty_short_or_garbled_files_fail():
    fails(Wave, os.path.join(CASES, "pin_timing_missing.dat"))
    for name in ("pin_timing_empty.dat", "pin_timing_short.dat", "pin_timing_garbled.dat"):
        fails(Wave, os.path.join(CASES, name))


def test_dout_hold_on_a_file_without_dout_fails():
    w = Wave(os.path.join(CASES, "pin_timing_no_dout.dat"))
    fails(pt.dout_hold, w, V, [(0, 0)])


def test_figures_are_finite():
    f = pt.ready_figures(_ready_deck_wave(), V, say=lambda s: None)
    assert all(math.isfinite(v) for v in f.values()), f


def test_report_lines_and_a_missing_figure():
    fig = {n: 0.1 * (i + 1) for i, n in enumerate(pt.FIGURES)}
    fig["ready_delay_ns"], fig["hold_en_ns"] = 1.25, -0.05
    lines = pt.report(fig)
    assert lines[0] == "en_hold_margin_ns = 1.3000", lines[0]
    assert lines[1:] == [f"{n} = {fig[n]:.4f}" for n in pt.FIGURES]
    del fig["dout_hold_ns"]
    fails(pt.report, fig)
