"""access post: read access and the bitline differential."""
from gbwave import (idle_current, Wave, vdd, run_file, ns, read_word, gen_cases, first_crossing,
                    access_time, half_supply_time, dv_at_sae, worst_droop, worst_by_half,
                    stop_on_misses)



def measure(path=None, say=print):
    """Measure the access deck's table (access.dat in the run folder, or path); each line goes
    to say() (print: the post script's figures). Returns {figure name: value} in the units
    printed (ns, mV, uA)."""
    case = gen_cases.access()
    w = Wave(path or run_file("access.dat"))
    fig = {}

    def put(name, value, digits):
        fig[name] = value
        say(f"{name} = {value:.{digits}f}")

    static, cycle = idle_current(w, case.ready)
    put("idle_static_vdd_ua", static * 1e6, 3)
    put("idle_cycle_vdd_ua", cycle * 1e6, 3)
    supply = vdd()
    BITS = gen_cases.BITS
    reads = {k: (a, e) for k, a, e in gen_cases.expected(case)}
    # ST - SB, which the bitline_dv row reads, and BL - BLB of each half's column
    ST_SB = [(f"v(xcore.xs{b}.st)", f"v(xcore.xs{b}.sb)") for b in range(BITS)]
    BL = {0: [(f"v(xcore.xs{b}.bl)", f"v(xcore.xs{b}.blb)") for b in range(BITS)],
          1: [(f"v(xcore.bl1_{b})", f"v(xcore.blb1_{b})") for b in range(BITS)]}
    measured, failed, so_dout, half_worst = [], [], 0.0, 0.0
    for k in case.measured:
        addr, exp = reads[k]
        h = addr & 1
        t0, t1 = ns(k), ns(k + 1)
        got = read_word(w, k, supply)
        if got != exp:
            failed.append(f"edge {k} word {addr}: expected 0x{exp:02X}, read {got}")
            continue
        t_clk = first_crossing(w, "v(clk)", supply / 2, t0 - 1e-9, t0 + 1e-9, +1)
        acc = access_time(w, t_clk, t1, supply, exp, BITS)
        half_worst = max(half_worst, half_supply_time(w, t_clk, t1, supply, BITS))
        vp = w.at("v(xcore.vddp)", t_clk)
        # SA output that rises (SO_S for a 1, SO_R for a 0) to its DOUT
        for b in range(BITS):
            so = "so_s" if (exp >> b) & 1 else "so_r"
            t_so = first_crossing(w, f"v(xcore.{so}{b})", vp / 2, t_clk, t1, +1)
            t_do = w.crossings(f"v(dout{b})", supply / 2, t_clk, t1)[0][0]
            so_dout = max(so_dout, t_do - t_so)
        _, dvs = dv_at_sae(w, t_clk, t1, vp, ST_SB)
        _, bls = dv_at_sae(w, t_clk, t1, vp, BL[h])
        measured.append((h, acc, min(dvs), min(bls)))
        say(f"read edge {k} word {addr} 0x{exp:02X}: access {acc * 1e9:.3f} ns, "
              f"dv {min(dvs) * 1e3:.1f} mV, bitlines {min(bls) * 1e3:.1f} mV")
    stop_on_misses(failed, "the measured reads")

    # worst 100 ps average of VDD - VDDP after the wake
    droop = worst_droop(w, ns(case.ready), ns(case.n_edges - 1))
    worst = worst_by_half(measured)
    for h in sorted(k for k in worst if k != "all"):
        put(f"access_h{h}_ns", worst[h]['access'] * 1e9, 4)
        put(f"dv_sae_h{h}_mv", worst[h]['dv'] * 1e3, 2)
        put(f"bl_dv_sae_h{h}_mv", worst[h]['bl_dv'] * 1e3, 2)
    put("so_to_dout_ns", so_dout * 1e9, 4)
    put("access_half_supply_ns", half_worst * 1e9, 4)
    put("vddp_droop_mv", droop * 1e3, 2)
    put("bl_dv_sae_mv", worst['all']['bl_dv'] * 1e3, 2)
    put("access_ns", worst['all']['access'] * 1e9, 4)
    put("dv_sae_mv", worst['all']['dv'] * 1e3, 2)
    return fig


if __name__ == "__main__":
    measure()
