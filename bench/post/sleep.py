"""sleep post: retention, wake-up and power-down current."""
from gbwave import (idle_current, Wave, vdd, run_file, ns, bits_correct, gen_cases, pd_current,
                    first_crossing, access_time, half_supply_time)

PINS = ["clk", "pd", "a0", "a1", "a2", "a3", "a4", "rw"] + [f"din{i}" for i in range(8)]
# 0 V sources in VDD's branches (bench/inc/macro.sp, and vi_fsm in the deck)
BRANCHES = {"vdda": "i(vi_vdda)", "vddc": "i(vi_vddc)", "vddh": "i(vi_vddh)",
            "vddo": "i(vi_vddo)", "fsm": "i(vi_fsm)"}
# the power-down window: PD_CYCLES whole cycles from halfway through a low phase, ending
# halfway through the low phase before the release edge (2.6 ns before the release)
PD_CYCLES = 10
PD_LEAD_NS = 1.0          # the window ends at least this long before the release


def release_time(w, case, supply):
    """PD's fall at the pin (50 %), near the case's release."""
    rel = [t for t, d in w.crossings("v(pd)", supply / 2, case.release_ns * 1e-9 - 1e-9,
                                      case.release_ns * 1e-9 + 1e-9) if d < 0]
    if not rel:
        raise SystemExit("no PD release seen")
    return rel[0]


def wake_time(w, case, supply):
    """wake_ns (s): from PD's fall at the pin (50 %) to the first read after wake holding valid
    data: CLK's 50 % rise of that read plus its access to valid data (gbwave.access_time: the
    last entry of its bits into their valid band, held to the next edge). Also the earlier
    definition, that read's last DOUT bit at half supply, for comparison: (valid, half)."""
    t_rel = release_time(w, case, supply)
    k = case.first_read_edge
    word = {e: d for e, a, d in gen_cases.expected(case)}.get(k)
    if word is None:
        raise SystemExit(f"edge {k}: the case reads nothing there")
    t_clk = first_crossing(w, "v(clk)", supply / 2, ns(k) - 1e-9, ns(k) + 1e-9, +1)
    valid = t_clk + access_time(w, t_clk, ns(k + 1), supply, word, gen_cases.BITS)
    half = t_clk + half_supply_time(w, t_clk, ns(k + 1), supply, gen_cases.BITS)
    return valid - t_rel, half - t_rel


def pd_window(case, t_rel):
    """(t0, t1), s: PD_CYCLES whole cycles of sleep ending halfway through the low phase
    before the release edge, which must be at least PD_LEAD_NS before the release."""
    k_rel = round((case.release_ns - gen_cases.T0) / gen_cases.PERIOD - 0.5)
    half_low = 0.25 * gen_cases.PERIOD * 1e-9
    t1 = ns(k_rel) - half_low
    t0 = ns(k_rel - PD_CYCLES) - half_low
    if t1 > t_rel - PD_LEAD_NS * 1e-9:
        raise SystemExit(f"the power-down window ends {(t_rel - t1) * 1e9:.3f} ns before the "
                         f"release, under {PD_LEAD_NS} ns")
    if t0 < ns(case.sleep_from):
        raise SystemExit("the power-down window starts before the sleep's first edge")
    return t0, t1


def pd_split(w, t0, t1, supply):
    """The power-down current over [t0, t1] in the sleep deck, VDD sensed at its supply
    (i(vsup) < 0 delivering), pins by their rising edges' charge at the clock rate."""
    return pd_current(w, t0, t1, supply, PINS, 1e9 / gen_cases.PERIOD, "i(vsup)", -1.0,
                      BRANCHES)


def measure(path=None, say=print):
    """Measure the sleep deck's table (sleep.dat in the run folder, or path); each line goes
    to say(). Returns {figure name: value} in the units printed (uA, mV, ns)."""
    case = gen_cases.sleep()
    w = Wave(path or run_file("sleep.dat"))
    fig = {}

    def put(name, value, digits):
        fig[name] = value
        say(f"{name} = {value:.{digits}f}")

    static, cycle = idle_current(w, case.ready[0])
    put("idle_static_vdd_ua", static * 1e6, 3)
    put("idle_cycle_vdd_ua", cycle * 1e6, 3)
    supply = vdd()

    after = [r for r in gen_cases.expected(case) if r[0] >= case.first_read_edge]
    good, misses = bits_correct(w, after, supply)
    for m in misses:
        say(f"miss: {m}")
    t_rel = release_time(w, case, supply)
    wake, wake_half = wake_time(w, case, supply)

    # power-down current and its split
    t0, t1 = pd_window(case, t_rel)
    pd = pd_split(w, t0, t1, supply)
    tm = 0.5 * (t0 + t1)
    first, last = pd_split(w, t0, tm, supply), pd_split(w, tm, t1, supply)
    say(f"power-down window {t0 * 1e9:.2f}-{t1 * 1e9:.2f} ns, release at {t_rel * 1e9:.2f} ns; "
        f"VDDP {w.at('v(xcore.vddp)', t0) * 1e3:.1f} mV at its start")
    for n in ("v(xcore.xs0.bl)", "v(xcore.xs0.blb)", "v(xcore.bl1_0)", "v(xcore.blb1_0)"):
        say(f"{n} {w.at(n, t0) * 1e3:.1f} mV at the window's start, {w.at(n, t1) * 1e3:.1f} mV "
            "at its end")
    for n, v in pd["branch"].items():
        put(f"pd_{n}_ua", v * 1e6, 4)
    put("pd_vdd_rest_ua", pd["rest"] * 1e6, 4)
    for p, v in pd["pin"].items():
        put(f"pd_pin_{p}_ua", v * 1e6, 4)
    put("pd_first_half_ua", first["total"] * 1e6, 4)
    put("pd_last_half_ua", last["total"] * 1e6, 4)

    # VDDP at the release; the highest wordline while READY is low, from the release
    lo, hi = case.lowready
    vddp_rel = w.at("v(xcore.vddp)", t_rel)
    wl_max = max(w.maximum(f"v(xcore.wl{r})", t_rel, ns(hi) - 0.05e-9) for r in range(16))
    # the wake-settling case (release just after an edge here): VDD - VDDP when READY rises
    rdy = [t for t, d in w.crossings("v(ready)", supply / 2, t_rel, ns(hi)) if d > 0]
    if not rdy:
        raise SystemExit("READY did not rise after the release")
    vddp_gap = w.at("v(vdd)", rdy[0]) - w.at("v(xcore.vddp)", rdy[0])

    # DOUT holds word 31 (0x00) from its read through sleep and wake until the first
    # read after wake, and the consumer's flop takes 0x00 at the edge after PD rose
    t_a = ns(case.last_read_edge + 1) - 0.1e-9
    t_b = ns(case.first_read_edge) + 0.05e-9
    hold = all(w.maximum(f"v(dout{b})", t_a, t_b) < 0.1 * supply for b in range(gen_cases.BITS))
    t_q = ns(case.last_read_edge + 1) + 1e-9
    hold = hold and all(w.at(f"v(q{b})", t_q) < 0.1 * supply for b in range(gen_cases.BITS))

    put("pd_vdd_ua", pd["vdd"] * 1e6, 4)
    put("pd_pins_ua", pd["pins"] * 1e6, 4)
    put("vddp_release_mv", vddp_rel * 1e3, 2)
    put("wl_max_mv", wl_max * 1e3, 2)
    put("vddp_gap_ready_mv", vddp_gap * 1e3, 2)
    put("dout_hold", 1 if hold else 0, 0)
    put("wake_half_supply_ns", wake_half * 1e9, 4)
    put("wake_ns", wake * 1e9, 4)
    put("pd_current_ua", pd["total"] * 1e6, 4)
    put("bits_correct", good, 0)
    return fig


if __name__ == "__main__":
    measure()
