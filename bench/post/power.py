"""power post: active power."""
from gbwave import idle_current, Wave, vdd, run_file, bits_correct, gen_cases, stop_on_misses

PINS = ["clk", "pd", "a0", "a1", "a2", "a3", "a4", "rw"] + [f"din{i}" for i in range(8)]


def supply_power(w, t0, t1):
    """The macro's VDD times the current its supply delivers (i(vsup) < 0 delivering),
    averaged over [t0, t1] (W)."""
    w.v["p_sup"] = [-a * b for a, b in zip(w.sig("v(vdd)"), w.sig("i(vsup)"))]
    return w.average("p_sup", t0, t1)


def pin_power(w, t0, t1, pins):
    """The power delivered into the macro through each pin (its voltage times its current,
    i(vi_X) > 0 into the macro), averaged over [t0, t1]: {pin: W}."""
    out = {}
    for n in pins:
        w.v[f"p_{n}"] = [a * b for a, b in zip(w.sig(f"v({n})"), w.sig(f"i(vi_{n})"))]
        out[n] = w.average(f"p_{n}", t0, t1)
    return out


def measure(path=None, say=print):
    """Measure the power deck's table (power.dat in the run folder, or path); each line goes
    to say(). A wrong read stops it: a bench whose reads went wrong measures nothing.
    Returns {figure name: value} in the units printed (uA, mW)."""
    case = gen_cases.power()
    w = Wave(path or run_file("power.dat"))
    fig = {}

    def put(name, value, digits):
        fig[name] = value
        say(f"{name} = {value:.{digits}f}")

    static, cycle = idle_current(w, case.ready)
    put("idle_static_vdd_ua", static * 1e6, 3)
    put("idle_cycle_vdd_ua", cycle * 1e6, 3)
    supply = vdd()
    good, misses = bits_correct(w, gen_cases.expected(case), supply)
    stop_on_misses(misses, "the reads")
    t0, t1 = case.window[0] * 1e-9, case.window[1] * 1e-9
    p_sup = supply_power(w, t0, t1)
    p_pin = sum(pin_power(w, t0, t1, PINS).values())
    put("power_pins_mw", p_pin * 1e3, 4)
    put("power_reads_ok", 1, 0)
    put("active_power_mw", (p_sup + p_pin) * 1e3, 4)
    return fig


if __name__ == "__main__":
    measure()
