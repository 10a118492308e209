"""slice_read post: the drawn slice's differential at SAE and resolve time."""
from gbwave import (Wave, vdd, run_file, ns, gen_cases, first_crossing, dv_at_sae, worst_by_half,
                    stop_on_misses)

case = gen_cases.slice_read()
w = Wave(run_file("slice_read.dat"))
supply = vdd()
BL = {0: [("v(xs.bl)", "v(xs.blb)")], 1: [("v(bl1)", "v(blb1)")]}
reads = {k: (a, e) for k, a, e in gen_cases.expected(case)}
measured, failed, resolve = [], [], 0.0
for k in case.measured:
    addr, exp = reads[k]
    h, bit = addr & 1, exp & 1
    t0, t1 = ns(k), ns(k + 1)
    v_do = w.at("v(dout)", t1 - 0.1e-9)
    got = 1 if v_do >= 0.9 * supply else 0 if v_do <= 0.1 * supply else None
    if got != bit:
        failed.append(f"edge {k} word {addr} (half {h}): expected {bit}, DOUT {v_do:.3f} V")
        continue
    t_clk = first_crossing(w, "v(clk)", supply / 2, t0 - 1e-9, t0 + 1e-9, +1)
    vp = w.at("v(vddp)", t_clk)
    _, dv = dv_at_sae(w, t_clk, t1, vp, [("v(xs.st)", "v(xs.sb)")], sae="v(sae)")
    _, bl = dv_at_sae(w, t_clk, t1, vp, BL[h], sae="v(sae)")
    t_sae = first_crossing(w, "v(sae)", vp / 2, t_clk, t1, +1)
    so = "v(so_s)" if bit else "v(so_r)"
    res = first_crossing(w, so, vp / 2, t_sae - 0.2e-9, t1, +1) - t_sae
    resolve = max(resolve, res)
    measured.append((h, 0.0, dv[0], bl[0]))
    print(f"read edge {k} word {addr} half {h} bit {bit}: dv {dv[0] * 1e3:.1f} mV, "
          f"bitlines {bl[0] * 1e3:.1f} mV, resolve {res * 1e9:.3f} ns")
stop_on_misses(failed, "the slice's reads")
worst = worst_by_half(measured)
for h in (0, 1):
    if h not in worst:
        raise SystemExit(f"no read of half {h} measured")
    print(f"dv_sae_h{h}_mv = {worst[h]['dv'] * 1e3:.2f}")
    print(f"bl_dv_sae_h{h}_mv = {worst[h]['bl_dv'] * 1e3:.2f}")
print(f"resolve_ns = {resolve * 1e9:.4f}")
print(f"bl_dv_sae_mv = {worst['all']['bl_dv'] * 1e3:.2f}")
print(f"dv_sae_mv = {worst['all']['dv'] * 1e3:.2f}")
