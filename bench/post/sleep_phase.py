"""sleep_phase post: PD setup, wake settling and releases while CLK is high."""
from gbwave import print_idle, Wave, vdd, run_file, ns, bits_correct, gen_cases

ROWS = 16
READY_AFTER_EDGE_NS = 3.0   # READY's flop and buffers: its rise comes within this of its edge


def first(w, name, direction, t0, t1, what, supply):
    x = [t for t, d in w.crossings(name, supply / 2, t0, t1) if d == direction]
    if not x:
        raise SystemExit(f"{what}: no crossing of {name} in {t0 * 1e9:.2f}..{t1 * 1e9:.2f} ns")
    return x[0]


def ready_rise_edge(w, t_release, t_end, supply):
    """Index of the CLK edge on which READY rose after a release at t_release: READY low at
    the release, its first rise through VDD/2 before t_end, within READY_AFTER_EDGE_NS of the
    last edge at or before it. A rise between edges, or none, stops the script."""
    if w.at("v(ready)", t_release) >= supply / 2:
        raise SystemExit(f"READY high at the release at {t_release * 1e9:.2f} ns")
    t = first(w, "v(ready)", +1, t_release, t_end, "READY rise", supply)
    k = int((t * 1e9 - gen_cases.T0) // gen_cases.PERIOD)
    if k < 0 or not 0 <= t - ns(k) < READY_AFTER_EDGE_NS * 1e-9:
        raise SystemExit(f"READY rose at {t * 1e9:.3f} ns, not within "
                         f"{READY_AFTER_EDGE_NS} ns after an edge")
    return k


def in_clk_high(w, t, k, supply):
    """Stops the script unless t lies between CLK's rise at edge k and its next fall, both
    through VDD/2 at the macro's CLK pin."""
    t_rise = first(w, "v(clk)", +1, ns(k) - 1e-9, ns(k) + 1e-9, f"CLK rise {k}", supply)
    t_fall = first(w, "v(clk)", -1, t_rise, ns(k + 1), f"CLK fall after edge {k}", supply)
    if not t_rise < t < t_fall:
        raise SystemExit(f"{t * 1e9:.3f} ns is outside CLK's high phase after edge {k} "
                         f"({t_rise * 1e9:.3f}..{t_fall * 1e9:.3f} ns)")
    return t_fall - t


def highest_wordline(w, spans):
    """The highest of the 16 wordlines over every span (t0, t1), in V."""
    return max(w.maximum(f"v(xcore.wl{r})", t0, t1) for t0, t1 in spans for r in range(ROWS))


def release_name(after_ns):
    """Figure suffix of a release `after_ns` past an edge: 0.1 -> 0p1."""
    return f"{after_ns:.1f}".replace(".", "p")


def measure():
    case = gen_cases.sleep_phase()
    w = Wave(run_file("sleep_phase.dat"))
    print_idle(w, case.ready[0])
    supply = vdd()
    bitlines = ([f"v(xcore.xs{b}.bl)" for b in range(gen_cases.BITS)]
                + [f"v(xcore.xs{b}.blb)" for b in range(gen_cases.BITS)]
                + [f"v(xcore.bl1_{b})" for b in range(gen_cases.BITS)]
                + [f"v(xcore.blb1_{b})" for b in range(gen_cases.BITS)])
    reads = gen_cases.expected(case)

    # PD setup: PD's rise at the pin (50%) to the last of READY's fall, CLAMP's and PRE_F's
    # rises at gb_core's inputs, all before the edge that offers the write
    t_pd = first(w, "v(pd)", +1, case.pd_rise_ns * 1e-9 - 1e-9, case.pd_rise_ns * 1e-9 + 1e-9,
                 "PD rise", supply)
    t_edge = ns(case.setup_edge)
    t_sleep = max(first(w, "v(ready)", -1, t_pd, t_edge + 2e-9, "READY fall", supply),
                  first(w, "v(clamp)", +1, t_pd, t_edge + 2e-9, "CLAMP rise", supply),
                  first(w, "v(pre_f)", +1, t_pd, t_edge + 2e-9, "PRE_F rise", supply))
    pd_to_sleep = t_sleep - t_pd

    # No wordline rises from PD's rise to the first access after wake
    t_first = ns(case.first_read_edge)
    wl_max = highest_wordline(w, [(t_pd, t_first - 0.05e-9)])

    # DOUT holds word 31 (0x00) from its read to the first read after wake; the consumer's
    # flop takes 0x00 at the edge that PD's rise preceded and at every edge asleep
    t_a = ns(case.last_read_edge + 1) - 0.1e-9
    hold = all(w.maximum(f"v(dout{b})", t_a, t_first + 0.05e-9) < 0.1 * supply
               for b in range(gen_cases.BITS))
    hold = hold and all(w.maximum(f"v(q{b})", t_edge + 1e-9, t_first) < 0.1 * supply
                        for b in range(gen_cases.BITS))

    # Wake settling: the release, 0.3 ns ahead of the edge that catches it
    t_rel = first(w, "v(pd)", -1, case.release_ns * 1e-9 - 1e-9, case.release_ns * 1e-9 + 1e-9,
                  "PD release", supply)
    if t_rel >= ns(case.capture_edge):
        raise SystemExit("PD crossed VDD/2 after the CLK edge meant to catch it")
    vddp_rel = w.at("v(xcore.vddp)", t_rel)
    # READY must rise on edge capture + 1 + N_WAKE (the release caught), not one edge later
    k = ready_rise_edge(w, t_rel, t_first, supply)
    if k != case.ready_rise_edge:
        raise SystemExit(f"READY rose after edge {k}, not after edge {case.ready_rise_edge}: "
                         f"the release was not caught at edge {case.capture_edge}")
    t_rdy = first(w, "v(ready)", +1, t_rel, t_first, "READY rise", supply)
    v_dd = w.at("v(vdd)", t_rdy)
    vddp_gap = (v_dd - w.at("v(xcore.vddp)", t_rdy)) / v_dd
    bl_gap = max((v_dd - w.at(n, t_rdy)) / v_dd for n in bitlines)
    # when VDDP last came within 5% of VDD after the release (informative)
    settle = [t for t, d in w.crossings("v(xcore.vddp)", 0.95 * supply, t_rel, t_rdy) if d > 0]
    vddp_settle = (settle[-1] - t_rel) if settle else float("nan")

    # Retention at this phase: the eight words read after wake; the write offered at the setup
    # limit and the writes offered while READY is low are no access
    first_wake = [r for r in reads
                  if case.first_read_edge <= r[0] < case.first_read_edge + len(gen_cases.SLEEP_WORDS)]
    good, misses = bits_correct(w, first_wake, supply)

    # Releases while CLK is high: READY's edge for each, no wordline from each PD rise to its
    # wake's first read, and the two words read after each wake
    high_edges = {}
    to_fall = {}   # PD's release to CLK's fall at the pins (informative)
    high_spans = []
    high_reads = []
    for rel in case.clk_high:
        e = rel["edge"]
        t_up = first(w, "v(pd)", +1, ns(e) - 2.5e-9, ns(e), "PD rise", supply)
        t_dn = first(w, "v(pd)", -1, rel["release_ns"] * 1e-9 - 1e-9,
                     rel["release_ns"] * 1e-9 + 1e-9, "PD release", supply)
        to_fall[rel["after_ns"]] = in_clk_high(w, t_dn, e, supply)
        r0, r1 = rel["reads"]
        high_edges[rel["after_ns"]] = ready_rise_edge(w, t_dn, ns(r0), supply) - e
        high_spans.append((t_up, ns(r0) - 0.05e-9))
        high_reads += [r for r in reads if r0 <= r[0] <= r1]
    high_wl = highest_wordline(w, high_spans)
    high_good, high_misses = bits_correct(w, high_reads, supply)

    for m in misses + high_misses:
        print("miss:", m)
    print(f"vddp_release_mv = {vddp_rel * 1e3:.2f}")
    print(f"vddp_settle_ns = {vddp_settle * 1e9:.3f}")
    print(f"release_to_ready_ns = {(t_rdy - t_rel) * 1e9:.3f}")
    print(f"vddp_gap_ready_pct = {vddp_gap * 100:.3f}")
    print(f"bl_gap_ready_pct = {bl_gap * 100:.3f}")
    print(f"pd_to_sleep_ns = {pd_to_sleep * 1e9:.4f}")
    print(f"wl_max_mv = {wl_max * 1e3:.2f}")
    print(f"dout_hold = {1 if hold else 0}")
    print(f"bits_correct = {good}")
    for after, n in high_edges.items():
        print(f"ready_edge_rel_{release_name(after)} = {n}")
        print(f"release_to_clk_fall_{release_name(after)}_ns = {to_fall[after] * 1e9:.3f}")
    print(f"clk_high_wl_max_mv = {high_wl * 1e3:.2f}")
    print(f"clk_high_bits_correct = {high_good}")


if __name__ == "__main__":
    measure()
