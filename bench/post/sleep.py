"""sleep post: retention, wake-up time, power-down current and the mode-change checks."""
from gbwave import print_idle, Wave, vdd, run_file, ns, read_word, bits_correct, gen_cases

case = gen_cases.sleep()
w = Wave(run_file("sleep.dat"))
print_idle(w, case.ready[0])   # DR-3
supply = vdd()
PINS = ["clk", "pd", "a0", "a1", "a2", "a3", "a4", "rw"] + [f"din{i}" for i in range(8)]

after = [r for r in gen_cases.expected(case) if r[0] >= case.first_read_edge]
good, misses = bits_correct(w, after, supply)
for m in misses:
    print("miss:", m)

# wake_ns: PD's fall at the pin (50%) to the last DOUT bit of the first read (0x00 -> 0xFF)
rel = [t for t, d in w.crossings("v(pd)", supply / 2, case.release_ns * 1e-9 - 1e-9,
                                  case.release_ns * 1e-9 + 1e-9) if d < 0]
if not rel:
    raise SystemExit("no PD release seen")
t_rel = rel[0]
k = case.first_read_edge
last = None
for b in range(gen_cases.BITS):
    x = [t for t, d in w.crossings(f"v(dout{b})", supply / 2, t_rel, ns(k + 1)) if d > 0]
    if not x:
        raise SystemExit(f"bit {b}: DOUT did not rise on the first read after wake")
    last = max(last or 0.0, x[0])
wake = last - t_rel

# pd_current_ua: VDD's current and every pin's, averaged over the settled last 100 ns asleep
t_end = t_rel
i_vdd = -w.average("i(vsup)", t_end - 100e-9, t_end)
i_pins = sum(w.average(f"i(vi_{p})", t_end - 100e-9, t_end) for p in PINS)
# gb_ctrl's own VDD current in the same window, a part of i_vdd
i_fsm = w.average("i(vi_fsm)", t_end - 100e-9, t_end)

# DR-10: VDDP at the release; DR-6: highest wordline while READY is low, from the release
lo, hi = case.lowready
vddp_rel = w.at("v(xcore.vddp)", t_rel)
wl_max = max(w.maximum(f"v(xcore.wl{r})", t_rel, ns(hi) - 0.05e-9) for r in range(16))
# the wake-settling case (release just after an edge here): VDD - VDDP when READY rises
rdy = [t for t, d in w.crossings("v(ready)", supply / 2, t_rel, ns(hi)) if d > 0]
if not rdy:
    raise SystemExit("READY did not rise after the release")
vddp_gap = w.at("v(vdd)", rdy[0]) - w.at("v(xcore.vddp)", rdy[0])

# DR-8: DOUT holds word 31 (0x00) from its read through sleep and wake until the first
# read after wake, and the consumer's flop takes 0x00 at the edge after PD rose
t_a = ns(case.last_read_edge + 1) - 0.1e-9
t_b = ns(case.first_read_edge) + 0.05e-9
hold = all(w.maximum(f"v(dout{b})", t_a, t_b) < 0.1 * supply for b in range(gen_cases.BITS))
t_q = ns(case.last_read_edge + 1) + 1e-9
hold = hold and all(w.at(f"v(q{b})", t_q) < 0.1 * supply for b in range(gen_cases.BITS))

print(f"pd_vdd_ua = {i_vdd * 1e6:.4f}")
print(f"pd_pins_ua = {i_pins * 1e6:.4f}")
print(f"pd_fsm_ua = {i_fsm * 1e6:.4f}")
print(f"vddp_release_mv = {vddp_rel * 1e3:.2f}")
print(f"wl_max_mv = {wl_max * 1e3:.2f}")
print(f"vddp_gap_ready_mv = {vddp_gap * 1e3:.2f}")
print(f"dout_hold = {1 if hold else 0}")
print(f"wake_ns = {wake * 1e9:.4f}")
print(f"pd_current_ua = {(i_vdd + i_pins) * 1e6:.4f}")
print(f"bits_correct = {good}")
