"""access post: read access and the bitline differential at SAE, per half and worst."""
from gbwave import print_idle, Wave, vdd, run_file, ns, read_word, gen_cases

case = gen_cases.access()
w = Wave(run_file("access.dat"))
print_idle(w, case.ready)   # DR-3
supply = vdd()
reads = {k: (a, e) for k, a, e in gen_cases.expected(case)}
half = {}
worst = {"access": 0.0, "dv": 1e9, "so": 0.0}
failed = []
for k in case.measured:
    addr, exp = reads[k]
    h = addr & 1
    t0, t1 = ns(k), ns(k + 1)
    got = read_word(w, k, supply)
    if got != exp:
        failed.append(f"edge {k} word {addr}: expected 0x{exp:02X}, read {got}")
        continue
    clk = [t for t, d in w.crossings("v(clk)", supply / 2, t0 - 1e-9, t0 + 1e-9) if d > 0]
    if not clk:
        raise SystemExit(f"no CLK rise at edge {k}")
    t_clk = clk[0]
    last, so_dout = 0.0, 0.0
    for b in range(gen_cases.BITS):
        x = w.crossings(f"v(dout{b})", supply / 2, t_clk, t1)
        if len(x) != 1:
            raise SystemExit(f"edge {k} bit {b}: DOUT crossed half supply {len(x)} times")
        last = max(last, x[0][0])
        # DR-2: the SA output that rises (SO_S for a 1, SO_R for a 0) to DOUT
        so = "so_s" if (exp >> b) & 1 else "so_r"
        vp = w.at("v(xcore.vddp)", t_clk)
        xs = [t for t, d in w.crossings(f"v(xcore.{so}{b})", vp / 2, t_clk, t1) if d > 0]
        if not xs:
            raise SystemExit(f"edge {k} bit {b}: {so} never rose")
        so_dout = max(so_dout, x[0][0] - xs[0])
    # dv when SAE crosses 10% of VDDP
    vp = w.at("v(xcore.vddp)", t_clk)
    sae = [t for t, d in w.crossings("v(xcore.sae)", 0.1 * vp, t_clk, t1) if d > 0]
    if not sae:
        raise SystemExit(f"edge {k}: SAE never rose")
    dv = min(abs(w.at(f"v(xcore.xs{b}.st)", sae[0]) - w.at(f"v(xcore.xs{b}.sb)", sae[0]))
             for b in range(gen_cases.BITS))
    acc = last - t_clk
    hh = half.setdefault(h, {"access": 0.0, "dv": 1e9})
    hh["access"] = max(hh["access"], acc)
    hh["dv"] = min(hh["dv"], dv)
    worst["access"] = max(worst["access"], acc)
    worst["dv"] = min(worst["dv"], dv)
    worst["so"] = max(worst["so"], so_dout)
    print(f"read edge {k} word {addr} 0x{exp:02X}: access {acc * 1e9:.3f} ns, dv {dv * 1e3:.1f} mV")
for m in failed:
    print("miss:", m)
if failed:
    raise SystemExit(f"{len(failed)} of the measured reads returned wrong data")

# DR-11: the worst 100 ps average of VDD - VDDP over the reads and writes after the wake
t_a, t_b = ns(case.ready), ns(case.n_edges - 1)
step, span, droop = 20e-12, 100e-12, 0.0
t = t_a
while t + span < t_b:
    d = w.average("v(vdd)", t, t + span) - w.average("v(xcore.vddp)", t, t + span)
    droop = max(droop, d)
    t += step
for h in sorted(half):
    print(f"access_h{h}_ns = {half[h]['access'] * 1e9:.4f}")
    print(f"dv_sae_h{h}_mv = {half[h]['dv'] * 1e3:.2f}")
print(f"so_to_dout_ns = {worst['so'] * 1e9:.4f}")
print(f"vddp_droop_mv = {droop * 1e3:.2f}")
print(f"access_ns = {worst['access'] * 1e9:.4f}")
print(f"dv_sae_mv = {worst['dv'] * 1e3:.2f}")
