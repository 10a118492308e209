"""power post: active power over ten cycles of alternating writes and reads at 100 MHz."""
from gbwave import print_idle, Wave, vdd, run_file, bits_correct, gen_cases

case = gen_cases.power()
w = Wave(run_file("power.dat"))
print_idle(w, case.ready)   # DR-3
supply = vdd()
PINS = ["clk", "pd", "a0", "a1", "a2", "a3", "a4", "rw"] + [f"din{i}" for i in range(8)]
t0, t1 = case.window[0] * 1e-9, case.window[1] * 1e-9
# supply power: the macro's VDD times the current its supply delivers, averaged
ts = w.t
p_sup = 0.0
p = [-a * b for a, b in zip(w.sig("v(vdd)"), w.sig("i(vsup)"))]
w.v["p_sup"] = p
p_sup = w.average("p_sup", t0, t1)
# power delivered into the macro through each pin
p_pin = 0.0
for n in PINS:
    w.v[f"p_{n}"] = [a * b for a, b in zip(w.sig(f"v({n})"), w.sig(f"i(vi_{n})"))]
    p_pin += w.average(f"p_{n}", t0, t1)
good, misses = bits_correct(w, gen_cases.expected(case), supply)
for m in misses:
    print("miss:", m)
print(f"power_pins_mw = {p_pin * 1e3:.4f}")
print(f"power_reads_ok = {1 if not misses else 0}")
print(f"active_power_mw = {(p_sup + p_pin) * 1e3:.4f}")
