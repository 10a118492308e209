"""sleep_phase post: PD at its latest rise before an edge (the PD-setup case) and released at the
phase that leaves the least time before READY (the wake-settling case)."""
from gbwave import print_idle, Wave, vdd, run_file, ns, bits_correct, gen_cases

case = gen_cases.sleep_phase()
w = Wave(run_file("sleep_phase.dat"))
print_idle(w, case.ready[0])   # DR-3
supply = vdd()
BITLINES = ([f"v(xcore.xs{b}.bl)" for b in range(gen_cases.BITS)]
            + [f"v(xcore.xs{b}.blb)" for b in range(gen_cases.BITS)]
            + [f"v(xcore.bl1_{b})" for b in range(gen_cases.BITS)]
            + [f"v(xcore.blb1_{b})" for b in range(gen_cases.BITS)])


def first(name, direction, t0, t1, what):
    x = [t for t, d in w.crossings(name, supply / 2, t0, t1) if d == direction]
    if not x:
        raise SystemExit(f"{what}: no crossing of {name} in {t0 * 1e9:.2f}..{t1 * 1e9:.2f} ns")
    return x[0]


# PD setup: PD's rise at the pin (50%) to the last of READY's fall, CLAMP's and PRE_F's rises
# at gb_core's inputs, all before the edge that offers the write
t_pd = first("v(pd)", +1, case.pd_rise_ns * 1e-9 - 1e-9, case.pd_rise_ns * 1e-9 + 1e-9,
             "PD rise")
t_edge = ns(case.setup_edge)
t_sleep = max(first("v(ready)", -1, t_pd, t_edge + 2e-9, "READY fall"),
              first("v(clamp)", +1, t_pd, t_edge + 2e-9, "CLAMP rise"),
              first("v(pre_f)", +1, t_pd, t_edge + 2e-9, "PRE_F rise"))
pd_to_sleep = t_sleep - t_pd

# No wordline rises from PD's rise to the first access after wake
t_first = ns(case.first_read_edge)
wl_max = max(w.maximum(f"v(xcore.wl{r})", t_pd, t_first - 0.05e-9) for r in range(16))

# DOUT holds word 31 (0x00) from its read to the first read after wake; the consumer's flop
# takes 0x00 at the edge that PD's rise preceded and at every edge asleep
t_a = ns(case.last_read_edge + 1) - 0.1e-9
hold = all(w.maximum(f"v(dout{b})", t_a, t_first + 0.05e-9) < 0.1 * supply
           for b in range(gen_cases.BITS))
hold = hold and all(w.maximum(f"v(q{b})", t_edge + 1e-9, t_first) < 0.1 * supply
                    for b in range(gen_cases.BITS))

# Wake settling: the release, 0.3 ns ahead of the edge that catches it
t_rel = first("v(pd)", -1, case.release_ns * 1e-9 - 1e-9, case.release_ns * 1e-9 + 1e-9,
              "PD release")
if t_rel >= ns(case.capture_edge):
    raise SystemExit("PD crossed VDD/2 after the CLK edge meant to catch it")
vddp_rel = w.at("v(xcore.vddp)", t_rel)
# READY must rise on edge capture + 1 + N_WAKE (the release caught), not one edge later
t_rdy = first("v(ready)", +1, t_rel, t_first, "READY rise")
if not ns(case.ready_rise_edge) < t_rdy < ns(case.ready_rise_edge) + 3e-9:
    raise SystemExit(f"READY rose at {t_rdy * 1e9:.2f} ns, not after edge "
                     f"{case.ready_rise_edge}: the release was not caught at edge "
                     f"{case.capture_edge}")
v_dd = w.at("v(vdd)", t_rdy)
vddp_gap = (v_dd - w.at("v(xcore.vddp)", t_rdy)) / v_dd
bl_gap = max((v_dd - w.at(n, t_rdy)) / v_dd for n in BITLINES)
# when VDDP last came within 5% of VDD after the release (informative)
settle = [t for t, d in w.crossings("v(xcore.vddp)", 0.95 * supply, t_rel, t_rdy) if d > 0]
vddp_settle = (settle[-1] - t_rel) if settle else float("nan")

# Retention at this phase: the eight words read after wake; the write offered at the setup
# limit and the writes offered while READY is low are no access
after = [r for r in gen_cases.expected(case) if r[0] >= case.first_read_edge]
good, misses = bits_correct(w, after, supply)
for m in misses:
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
