#!/usr/bin/env python3
"""Model bench: gb_model's parameters at a corner and its read access against the transistors."""
import glob
import os
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "bench", "post"))
import deck  # noqa: E402
import model  # noqa: E402
import access  # noqa: E402  (the access bench's measurement)
import sleep  # noqa: E402  (the sleep bench's measurement)
import pin_timing  # noqa: E402  (the pin_timing bench's measurement)
from gbwave import Wave, ns, gen_cases, stop_on_misses, pd_current  # noqa: E402

NS = 1e-9
# the wake deck's power-down windows (ns), five whole cycles each from halfway through a low
# phase (CLK rises at 5 + 10 k ns), the second ending 7.5 ns before PD's fall at 150 ns
PD_A, PD_B, PD_C = 42.5, 92.5, 142.5


def netlist_kinds(path):
    """(extracted, schematic) block names, from the netlist's '* NAME[, extracted by ...]' heads."""
    ext, sch = [], []
    with open(path) as f:
        for ln in f:
            if ln.startswith("* ") and not ln.startswith("* The cells"):
                head = ln[2:].strip()
                name = head.split(",")[0].split()[0] if head else ""
                if not name or name.startswith("sky130_fd_sc"):
                    continue
                (ext if "extracted" in head else sch).append(name)
    if not ext and not sch:
        raise SystemExit(f"{path}: no block heads found")
    return ext, sch


def stage_params(supply):
    """Step 1: the stages deck and its measurement."""
    path = deck.assemble("bench/model/stages.sp", "model_stages")
    dat = deck.run_ngspice(path, "model_stages", "model_stages.dat")
    w = Wave(dat)
    case = gen_cases.slice_read()
    reads = {k: (a, e) for k, a, e in gen_cases.expected(case)}
    misses, measured = [], []
    for k in case.measured:
        addr, exp = reads[k]
        h, bit = addr & 1, exp & 1
        got = model.bit_at(w, "v(dout)", ns(k + 1) - 0.1 * NS, supply)
        if got != bit:
            misses.append(f"edge {k} word {addr} (half {h}): expected {bit}, DOUT {got}")
            continue
        s = model.stages(model.read_events(w, ns(k), ns(k + 1), h, bit, supply))
        measured.append((f"edge {k} word {addr} half {h} bit {bit}", s))
        print(f"stages read edge {k} word {addr} half {h} bit {bit}: "
              + ", ".join(f"{n} {s[n]:.4f}" for n in model.STAGES)
              + f", CLK to DOUT {s['total']:.4f} ns, decoder {s['T_CLK_DEC']:.4f} ns, "
              f"cut-off dv {s['DV_CUT_MV']:.1f} mV")
    stop_on_misses(misses, "the stages deck's reads")
    label, worst = model.worst_read(measured)
    print(f"stages: worst read (CLK to DOUT) {label}")
    edges = [(k, reads[k][1] & 1) for k in case.measured]
    worst["T_DOUT_HOLD"] = pin_timing.dout_hold(w, supply, edges)
    print(f"stages: DOUT hold {worst['T_DOUT_HOLD']:.4f} ns")
    return worst


def pin_params(supply):
    """The pin timing deck: setup and hold of A, RW and DIN, EN's hold, READY's delays; and
    every figure of the deck, for the pin rows."""
    fig = pin_timing.inputs(supply, say=lambda s: print(f"pin_timing: {s}"))
    names = {"T_CLK_READY": "ready_delay_ns", "T_PD_READY": "ready_fall_pd_ns",
             "T_SETUP_A": "setup_a_ns", "T_HOLD_A": "hold_a_ns",
             "T_SETUP_RW": "setup_rw_ns", "T_HOLD_RW": "hold_rw_ns",
             "T_SETUP_DIN": "setup_din_ns", "T_HOLD_DIN": "hold_din_ns",
             "T_HOLD_EN": "hold_en_ns"}
    missing = [f for f in names.values() if f not in fig]
    if missing:
        raise SystemExit(f"the pin timing measurement gave no {', '.join(missing)}")
    return {p: fig[f] for p, f in names.items()}, fig


def wake_params(supply):
    """Step 2: the wake deck: T_VDDP_ON, and its power-down current (A) counted as the sleep
    bench counts it, with VDD taken inside the grid decoupling (comparison only)."""
    path = deck.assemble("bench/model/wake.sp", "model_wake")
    dat = deck.run_ngspice(path, "model_wake", "model_wake.dat")
    w = Wave(dat)
    rate = 1e9 / gen_cases.PERIOD
    # VDD's current: the sum of its branches' senses (the deck has no sense of its own)
    w.v["i(vdd_branches)"] = [sum(c) for c in zip(*(w.sig(v) for v in sleep.BRANCHES.values()))]

    def count(t0, t1):
        return pd_current(w, t0 * NS, t1 * NS, supply, sleep.PINS, rate, "i(vdd_branches)",
                          1.0, sleep.BRANCHES)
    first, pd = count(PD_A, PD_B), count(PD_B, PD_C)
    # VDDP must settle before READY rises (an access may follow it): read the ramp up to READY
    t_ready = model.first_crossing(w, "v(ready)", w.at("v(vdd)", PD_C * NS) / 2,
                                   gen_cases.MODEL_SLEEP_NS * NS, w.t[-1], +1)
    t_on = model.vddp_on(w, gen_cases.MODEL_SLEEP_NS * NS - 1 * NS, t_ready)
    print(f"wake: READY rose {(t_ready / NS) - gen_cases.MODEL_SLEEP_NS:.3f} ns after PD's fall")
    print(f"wake deck in SLEEP ({PD_B:.1f}-{PD_C:.1f} ns): VDD {pd['vdd'] * 1e6:.4f} uA ("
          + ", ".join(f"{n} {v * 1e6:.4f}" for n, v in pd["branch"].items())
          + f", rest {pd['rest'] * 1e6:.4f}), pins {pd['pins'] * 1e6:.4f} uA (clk "
          f"{pd['pin']['clk'] * 1e6:.4f}); total {pd['total'] * 1e6:.4f} uA, "
          f"{first['total'] * 1e6:.4f} uA over {PD_A:.1f}-{PD_B:.1f} ns")
    return {"T_VDDP_ON": t_on / NS}, pd["total"]


def bench_figure(name, measure, figure):
    """A whole-macro bench's deck (bench/NAME.sp), assembled and run here, and one figure of its
    measurement; the bench's other figures are printed as notes (its rows judge them there)."""
    path = deck.assemble(f"bench/{name}.sp", name)
    deck.run_ngspice(path, name, f"{name}.dat")
    lines = []
    fig = measure(say=lines.append)
    for ln in lines:
        print(f"{name}: " + ln.replace(" = ", " "))
    if figure not in fig:
        raise SystemExit(f"the {name} measurement gave no {figure}")
    return fig[figure]


def write_case_include(folder):
    """gb_model_access_case.svh: the access bench's sequence for the Icarus testbench."""
    case = gen_cases.access()
    exp = {k: e for k, a, e in gen_cases.expected(case)}
    first = case.ready
    ks = sorted(case.ops)
    if ks != list(range(first, first + len(ks))):
        raise SystemExit("the access case's operations are not on consecutive edges")
    lines = ["// Generated by bench/model/run.py from tools/gen_cases.py access(); do not edit.",
             f"localparam int N_OPS = {len(ks)};",
             f"localparam int FIRST_EDGE = {first};",
             f"localparam real T0_NS = {gen_cases.T0};",
             f"localparam real PERIOD_NS = {gen_cases.PERIOD};",
             f"localparam real PIN_AFTER_NS = {gen_cases.PIN_AFTER};",
             f"localparam real PD_FALL_NS = {case.pd[1][0]};",
             "task automatic load_case;"]
    for wd in range(32):
        lines.append(f"    preload[{wd}] = 8'h{gen_cases.word_of(case.array0, wd):02X};")
    for i, k in enumerate(ks):
        kind, addr, data = case.ops[k]
        if kind not in ("R", "W"):
            raise SystemExit(f"edge {k}: operation {kind} not in the model's testbench")
        value = exp[k] if kind == "R" else data
        lines.append(f'    op_kind[{i}] = "{kind}"; op_addr[{i}] = 5\'d{addr}; '
                     f"op_data[{i}] = 8'h{value:02X};")
    lines.append("endtask")
    with open(os.path.join(folder, "gb_model_access_case.svh"), "w") as f:
        f.write("\n".join(lines) + "\n")
    return sum(1 for k in ks if case.ops[k][0] == "R")


def model_access(folder, corner, params):
    """Step 4: compile and run the model's testbench; the worst read access (ns)."""
    n_reads = write_case_include(folder)
    rtl = sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv")))
    if not rtl:
        raise SystemExit("no rtl/*.sv")
    top = "gb_model_access_tb"
    vvp = os.path.join(folder, top + ".vvp")
    cmd = ["iverilog", "-g2012", "-o", vvp, "-s", top, "-I", folder,
           "-I", os.path.join(ROOT, "model"),
           f'-DGB_CORNER="{corner}"']
    cmd += [f"-P{top}.{n}={params[n]:.6f}" for n in model.PARAMS]
    cmd += [os.path.join(ROOT, "model", "gb_model.sv")] + rtl
    cmd += [os.path.join(HERE, "gb_model_access_tb.sv")]
    log = os.path.join(folder, "model_icarus.log")
    with open(log, "w") as f:
        f.write(" ".join(cmd) + "\n")
        rc = subprocess.call(cmd, stdout=f, stderr=subprocess.STDOUT, cwd=folder)
    if rc != 0:
        sys.stderr.write(open(log).read())
        raise SystemExit(f"iverilog failed (exit {rc}); see {log}")
    res = subprocess.run(["vvp", "-n", vvp], cwd=folder, capture_output=True, text=True)
    with open(log, "a") as f:
        f.write(res.stdout + res.stderr)
    for ln in res.stdout.splitlines():
        print(f"model {ln}")
    if res.returncode != 0 or res.stderr.strip():
        sys.stderr.write(res.stderr)
        raise SystemExit(f"the model's testbench failed (exit {res.returncode}); see {log}")
    worst, _ = model.parse_tb(res.stdout, n_reads)
    return worst


def main():
    corner = deck.env("SIGNOFF_CORNER")
    supply = float(deck.env("SIGNOFF_VDD"))
    folder = deck.env("SIGNOFF_DIR")
    ext, sch = netlist_kinds(deck.env("SIGNOFF_NETLIST"))
    print(f"netlist: extracted {', '.join(ext) or 'none'}; schematic {', '.join(sch)}")
    source = (f"bench model, corner {corner}, gb_slice "
              f"{'extracted' if 'gb_slice' in ext else 'schematic'}")
    t_start = time.time()

    # measure the read stages, DOUT hold and pin timing
    params = stage_params(supply)
    pins, pin_figures = pin_params(supply)
    params.update(pins)
    pin_figures["dout_hold_ns"] = params["T_DOUT_HOLD"]
    t_stages = time.time()

    # measure the wake and the power-down current
    wake, i_wake = wake_params(supply)
    params.update(wake)
    params["I_PD_UA"] = bench_figure("sleep", sleep.measure, "pd_current_ua")
    t_wake = time.time()

    # write the corner's parameter set
    text = model.format_params(corner, params, source)
    with open(os.path.join(folder, "gb_model_params.txt"), "w") as f:
        f.write(text)
    for ln in text.splitlines():
        if not ln.startswith("#"):
            print("param " + ln.replace(" = ", " "))

    # run the model, then the transistors' whole-macro read
    model_ns = model_access(folder, corner, params)
    t_model = time.time()
    transistor_ns = bench_figure("access", access.measure, "access_ns")
    t_access = time.time()
    err, signed = model.error_pct(model_ns, transistor_ns)
    print(f"run time: stages and pins {t_stages - t_start:.0f} s, wake and sleep {t_wake - t_stages:.0f} s, "
          f"model {t_model - t_wake:.0f} s, access {t_access - t_model:.0f} s")
    for n in model.STAGES + ["T_CLK_DEC", "T_ACT_WLEN", "T_VDDP_ON"] + model.PINS:
        print(f"{n.lower()}_ns = {params[n]:.4f}")
    print(f"stages_sum_ns = {sum(params[n] for n in model.STAGES):.4f}")
    for line in pin_timing.report(pin_figures):
        print(line)
    print(f"i_pd_ua = {params['I_PD_UA']:.4f}")
    print(f"i_pd_wake_deck_ua = {i_wake * 1e6:.4f}")
    print(f"dv_cut_mv = {params['DV_CUT_MV']:.2f}")
    print(f"model_access_ns = {model_ns:.4f}")
    print(f"access_ns = {transistor_ns:.4f}")
    print(f"model_minus_access_pct = {signed:.3f}")
    print(f"access_error_pct = {err:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
