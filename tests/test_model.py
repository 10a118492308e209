"""Tests of the model bench's own measurements and parsing (bench/post/model.py, bench/model/,
tools/model_corners.py): each crossing and stage on a synthetic read with a known answer,
tight enough to catch a factor of 2 or a swapped edge; worst picks fed unequal reads in both
orders; missing and garbled inputs, which must fail; and the model's testbench in Icarus, which
must return the sum of the stages and fail on a wrong word."""
import os
import shutil
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "bench", "post"))
sys.path.insert(0, os.path.join(ROOT, "bench", "model"))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import model  # noqa: E402
from gbwave import Wave  # noqa: E402
sys.path.append(HERE)  # after bench/model: tests/run.py is the runner, not the bench
from test_post import near, fails, pwl  # noqa: E402  (the measurements' test helpers)

NS = 1e-9
VP = 1.8


def wave(span_ns, step_ns, vectors):
    """A Wave from {name: [(t_ns, v), ...]} sampled every step_ns."""
    n = int(round(span_ns / step_ns))
    ts = [i * step_ns * NS for i in range(n + 1)]
    names = ["time"] + list(vectors)
    cols = [ts] + [pwl([(t * NS, v) for t, v in p], ts) for p in vectors.values()]
    return Wave.from_columns(names, cols)


def rise(t50, v=VP, width=0.1):
    """A rising edge whose 50 % point is at t50 (ns), linear over width ns."""
    return [(0, 0.0), (t50 - width / 2, 0.0), (t50 + width / 2, v), (20, v)]


def fall(t50, v=VP, width=0.1):
    return [(0, v), (t50 - width / 2, v), (t50 + width / 2, 0.0), (20, 0.0)]


# one read of half 0, data 1: CLK 50 % at 1.0 ns; ACT 1.3; WLEN 1.8; WL15 2.0;
# RSEL_B0 crosses 90 % at 2.6 (a 1 ns ramp from 2.1 to 3.1 crosses 0.9 * VP at 2.1 + 0.9 =
# 3.0: so the ramp runs 1.7..2.7 for 2.6); SAE 2.75; SO_S 2.95; DOUT half way at 3.2 on a
# 0.4 ns edge, so in its valid band (90 % up, or 10 % down) at 3.36
DOUT_50, DOUT_EDGE = 3.2, 0.4
EV = {"clk": 1.0, "act": 1.3, "wlen": 1.8, "wl": 2.0, "cut": 2.6, "sae": 2.75, "so": 2.95,
      "dout": 3.36}


def read_wave(half=0, bit=1, dout_dir=None, rsel_other=None, p1_settle=1.5, dv=(1.6, 1.2),
              cut=EV["cut"], sae=EV["sae"]):
    cut_ramp = [(0, 0.0), (cut - 0.9, 0.0), (cut + 0.1, VP), (20, VP)]
    other = rsel_other or rise(1.35)
    rs = {0: cut_ramp, 1: other} if half == 0 else {0: other, 1: cut_ramp}
    so_rise = rise(EV["so"])
    dd = dout_dir if dout_dir is not None else bit
    vec = {
        "v(clk)": rise(EV["clk"]),
        "v(xtim.act)": rise(EV["act"]),
        "v(wlen)": rise(EV["wlen"]),
        "v(wl15)": rise(EV["wl"]),
        "v(rsel_b0)": rs[0], "v(rsel_b1)": rs[1],
        "v(sae)": rise(sae),
        "v(so_s)": so_rise if bit else [(0, 0.0), (20, 0.0)],
        "v(so_r)": [(0, 0.0), (20, 0.0)] if bit else so_rise,
        "v(dout)": (rise(DOUT_50, width=DOUT_EDGE) if dd else fall(DOUT_50, width=DOUT_EDGE)),
        "v(xs.st)": [(0, VP), (1.5, VP), (2.6, dv[0]), (20, dv[0])],
        "v(xs.sb)": [(0, VP), (1.5, VP), (2.6, dv[1]), (20, dv[1])],
        "v(vddp)": [(0, VP), (20, VP)],
    }
    # predecoders: p1_2 falls (settled below 10 % at p1_settle), p1_3 rises (90 % at 1.4),
    # the rest hold their rails
    for i in range(4):
        vec[f"v(xrow.p1_{i})"] = [(0, 0.0), (20, 0.0)]
        vec[f"v(xrow.p2_{i})"] = [(0, VP if i == 3 else 0.0), (20, VP if i == 3 else 0.0)]
    vec["v(xrow.p1_2)"] = [(0, VP), (p1_settle - 0.2, VP), (p1_settle, 0.1 * VP), (p1_settle + 0.1, 0.0),
                           (20, 0.0)]
    vec["v(xrow.p1_3)"] = [(0, 0.0), (1.2, 0.0), (1.4, 0.9 * VP), (1.5, VP), (20, VP)]
    vec["v(xrow.p2_3)"] = [(0, VP), (20, VP)]
    return wave(6, 0.005, vec)


# crossings and stages ---------------------------------------------------------------------------

def test_read_events_known_answer():
    w = read_wave()
    ev = model.read_events(w, 1.0 * NS, 5.5 * NS, 0, 1, VP)
    for k, t in EV.items():
        near(ev[k], t * NS, 1e-12, f"event {k}")
    near(ev["dec"], 1.5 * NS, 1e-12, "decoder settled (p1_2 below 10 %)")
    near(ev["dv_cut"], 0.4, 1e-6, "ST - SB at the cut-off")


def test_stages_telescope_and_match():
    s = model.stages(model.read_events(read_wave(), 1.0 * NS, 5.5 * NS, 0, 1, VP))
    want = {"T_CLK_ACT": 0.3, "T_ACT_WL": 0.7, "T_WL_CUT": 0.6, "T_CUT_SAE": 0.15,
            "T_SAE_SO": 0.2, "T_SO_DOUT": 0.41, "T_CLK_DEC": 0.5, "T_ACT_WLEN": 0.5,
            "DV_CUT_MV": 400.0}
    for k, v in want.items():
        near(s[k], v, 1e-3, k)
    near(sum(s[k] for k in model.STAGES), s["total"], 1e-9, "stages sum to CLK-to-DOUT")
    near(s["total"], 2.36, 1e-3, "CLK to DOUT in its valid band")


def test_half_one_takes_its_own_read_mux_gate():
    # half 1: RSEL_B1 is the selected gate; RSEL_B0 (the unselected) rises at ACT
    s = model.stages(model.read_events(read_wave(half=1), 1.0 * NS, 5.5 * NS, 1, 1, VP))
    near(s["T_WL_CUT"], 0.6, 1e-3, "half 1's cut-off")
    # reading it as half 0 takes the unselected gate, which rose before the wordline: refused
    fails(model.read_events, read_wave(half=1), 1.0 * NS, 5.5 * NS, 0, 1, VP)


def test_data_zero_takes_so_r_and_falling_dout():
    s = model.stages(model.read_events(read_wave(bit=0), 1.0 * NS, 5.5 * NS, 0, 0, VP))
    near(s["T_SAE_SO"], 0.2, 1e-3, "SO_R for a 0")
    near(s["T_SO_DOUT"], 0.41, 1e-3, "DOUT falling for a 0, to 10 %")


def test_swapped_dout_edge_fails():
    # DOUT falls while a 1 was read: no rising DOUT to measure
    fails(model.read_events, read_wave(bit=1, dout_dir=0), 1.0 * NS, 5.5 * NS, 0, 1, VP)


def test_sae_before_cut_off_fails():
    fails(model.read_events, read_wave(sae=2.4), 1.0 * NS, 5.5 * NS, 0, 1, VP)


def test_decoder_settling_and_unsettled_line():
    w = read_wave(p1_settle=1.9)
    ev = model.read_events(w, 1.0 * NS, 5.5 * NS, 0, 1, VP)
    near(ev["dec"], 1.9 * NS, 1e-12, "the latest settling line sets T_CLK_DEC")
    names = ["v(xrow.p1_2)"]
    fails(model.settle_time, w, names, 1.0 * NS, 1.75 * NS, VP)   # mid-rail at the window's end


def test_missing_vector_fails():
    w2 = wave(6, 0.01, {"v(clk)": rise(1.0), "v(vddp)": [(0, VP), (20, VP)]})
    fails(model.read_events, w2, 1.0 * NS, 5.5 * NS, 0, 1, VP)


# worst picks ----------------------------------------------------------------------------------------

def _s(total, dec, dv, first=0.3):
    return {"T_CLK_ACT": first, "T_ACT_WL": 0.5, "T_WL_CUT": 0.5, "T_CUT_SAE": 0.1,
            "T_SAE_SO": 0.2, "T_SO_DOUT": total - first - 1.3, "T_ACT_WLEN": 0.4,
            "T_CLK_DEC": dec, "DV_CUT_MV": dv, "total": total}


def test_worst_read_both_orders():
    a, b = ("a", _s(2.0, 0.7, 300.0, first=0.31)), ("b", _s(2.4, 0.6, 500.0, first=0.29))
    for reads in ([a, b], [b, a]):
        label, p = model.worst_read(reads)
        assert label == "b", label
        near(p["T_CLK_ACT"], 0.29, 1e-12, "stages from the slowest read")
        near(sum(p[k] for k in model.STAGES), 2.4, 1e-9, "its stages sum to its total")
        near(p["T_CLK_DEC"], 0.7, 1e-12, "latest decoder over all reads")
        near(p["DV_CUT_MV"], 300.0, 1e-12, "smallest differential over all reads")
    fails(model.worst_read, [])


# wake and power-down ------------------------------------------------------------------------------

def test_vddp_on_known_answer():
    # HDR_EN 50 % at 10 ns; VDDP ramps 0 -> 1.8 V from 10.5 to 20.5 ns: within 5 % of 1.8 V
    # (1.71 V) at 10.5 + 9.5 = 20.0 ns
    w = wave(40, 0.01, {"v(vdd)": [(0, VP), (40, VP)],
                        "v(xcore.vddp)": [(0, 0.0), (10.5, 0.0), (20.5, VP), (40, VP)],
                        "v(hdr_en)": rise(10.0)})
    near(model.vddp_on(w, 5 * NS, 39 * NS), 10.0 * NS, 2e-12, "T_VDDP_ON")
    # a dip out of the band after the first entry counts: the last entry
    w = wave(40, 0.01, {"v(vdd)": [(0, VP), (40, VP)],
                        "v(xcore.vddp)": [(0, 0.0), (10.5, 0.0), (20.5, VP), (25, VP),
                                          (26, 1.6), (27, VP), (40, VP)],
                        "v(hdr_en)": rise(10.0)})
    t = model.vddp_on(w, 5 * NS, 39 * NS)
    assert 26 * NS < t + 10 * NS < 27 * NS, t


def test_vddp_never_settled_fails():
    w = wave(40, 0.01, {"v(vdd)": [(0, VP), (40, VP)],
                        "v(xcore.vddp)": [(0, 0.0), (10.5, 0.0), (40, 1.5)],
                        "v(hdr_en)": rise(10.0)})
    fails(model.vddp_on, w, 5 * NS, 39 * NS)


def test_settled_current():
    # the macro draws 4 uA, then 4.1 uA, plus 0.5 uA through a pin: settled within 5 %
    w = wave(150, 0.5, {"i(vi_vdd)": [(0, 4e-6), (100, 4e-6), (100.5, 4.1e-6), (150, 4.1e-6)],
                        "i(vi_a0)": [(0, 0.5e-6), (150, 0.5e-6)]})
    names = ["i(vi_vdd)", "i(vi_a0)"]
    near(model.settled_current(w, names, 50 * NS, 100 * NS, 150 * NS), 4.6e-6, 1e-9, "I_PD")
    w = wave(150, 0.5, {"i(vi_vdd)": [(0, 4e-6), (100, 4e-6), (100.5, 8e-6), (150, 8e-6)]})
    fails(model.settled_current, w, ["i(vi_vdd)"], 50 * NS, 100 * NS, 150 * NS)
    # sf_cold's case: the pins' few nA net moves by 10 % while the total holds within 1 %; the
    # bench judges the total (I_PD_UA), the pins' part alone would fail
    w = wave(150, 0.5, {"i(vi_vdd)": [(0, 1.2546e-6), (150, 1.2546e-6)],
                        "i(vi_clk)": [(0, 47.6e-9), (100, 47.6e-9), (100.5, 43.1e-9), (150, 43.1e-9)]})
    near(model.settled_current(w, ["i(vi_vdd)", "i(vi_clk)"], 50 * NS, 100 * NS, 150 * NS),
         1.2977e-6, 1e-9, "I_PD, total")
    fails(model.settled_current, w, ["i(vi_clk)"], 50 * NS, 100 * NS, 150 * NS)


# the parameter file ---------------------------------------------------------------------------------

PARAMS = {"T_CLK_ACT": 0.31, "T_ACT_WL": 0.77, "T_WL_CUT": 0.6, "T_CUT_SAE": 0.1,
          "T_SAE_SO": 0.17, "T_SO_DOUT": 0.21, "T_CLK_DEC": 0.64, "T_ACT_WLEN": 0.57,
          "DV_CUT_MV": 502.0, "T_VDDP_ON": 8.5, "I_PD_UA": 4.2,
          "T_DOUT_HOLD": 1.6, "T_CLK_READY": 0.45, "T_PD_READY": 0.38, "T_SETUP_A": 0.12,
          "T_HOLD_A": 0.21, "T_SETUP_RW": 0.13, "T_HOLD_RW": 0.22, "T_SETUP_DIN": 0.14,
          "T_HOLD_DIN": 0.23, "T_HOLD_EN": 0.3}


def test_params_round_trip():
    text = model.format_params("ss_cold", PARAMS, "bench model, corner ss_cold")
    corner, p = model.parse_params(text)
    assert corner == "ss_cold"
    for k, v in PARAMS.items():
        near(p[k], v, 1e-4, k)


def test_params_garbled_missing_unknown_twice():
    good = model.format_params("tt", PARAMS, "run")
    fails(model.parse_params, good.replace("T_WL_CUT = ", "T_WL_CUT: "))
    fails(model.parse_params, good.replace("T_SAE_SO = 0.1700", "T_SAE_SO = 0.17O0"))
    fails(model.parse_params, "\n".join(ln for ln in good.splitlines() if "I_PD_UA" not in ln))
    fails(model.parse_params, good + "T_EXTRA = 1\n")
    fails(model.parse_params, good + "T_ACT_WL = 0.8\n")
    fails(model.parse_params, good.replace("CORNER = tt\n", ""))
    fails(model.parse_params, good.replace("T_VDDP_ON = 8.5000", "T_VDDP_ON = nan"))
    fails(model.parse_params, "")
    missing = dict(PARAMS)
    del missing["T_SO_DOUT"]
    fails(model.format_params, "tt", missing, "run")


# the testbench's report and the error -------------------------------------------------------------

TB = """read edge 5 word 30: expected 0x00, DOUT 0x00 at 57.1700 ns, access 2.1700 ns
read edge 7 word 31: expected 0xff, DOUT 0xff at 77.2100 ns, access 2.2100 ns
done: 2 reads, 0 wrong
"""


def test_parse_tb():
    worst, reads = model.parse_tb(TB, 2)
    near(worst, 2.21, 1e-9, "the worst read")
    assert len(reads) == 2


def test_parse_tb_failures():
    fails(model.parse_tb, TB.replace("DOUT 0xff", "DOUT 0xfe"), 2)        # wrong word
    fails(model.parse_tb, TB.replace("DOUT 0xff", "DOUT 0xxx"), 2)        # unknown word
    fails(model.parse_tb, TB.replace("done: 2 reads, 0 wrong\n", ""), 2)  # did not finish
    fails(model.parse_tb, TB + "ERROR: gb_model(tt): access before VDDP settled\n", 2)
    fails(model.parse_tb, TB, 3)                                           # a read missing
    fails(model.parse_tb, TB.replace("0 wrong", "1 wrong"), 2)


def test_error_pct():
    err, signed = model.error_pct(2.0, 2.5)
    near(err, 20.0, 1e-9, "abs")
    near(signed, -20.0, 1e-9, "signed")
    err, signed = model.error_pct(5.0, 2.5)
    near(err, 100.0, 1e-9, "a factor of 2")
    fails(model.error_pct, 2.0, 0.0)


# the model in Icarus ---------------------------------------------------------------------------

def _icarus(params):
    if not shutil.which("iverilog"):
        raise AssertionError("iverilog is not installed: the model's testbench cannot run")
    import run
    folder = tempfile.mkdtemp(prefix="gb_model_tb_")
    try:
        return run.model_access(folder, "tt", params)
    finally:
        shutil.rmtree(folder, ignore_errors=True)


def test_model_access_is_the_stage_sum():
    got = _icarus(PARAMS)
    near(got, sum(PARAMS[k] for k in model.STAGES), 1.5e-3, "model access = sum of stages")
    slower = dict(PARAMS, T_WL_CUT=2 * PARAMS["T_WL_CUT"])
    near(_icarus(slower), got + PARAMS["T_WL_CUT"], 1.5e-3, "one stage doubled")


def test_model_wrong_word_fails():
    # under the differential floor the model returns unknown data: a wrong word
    fails(_icarus, dict(PARAMS, DV_CUT_MV=50.0))


# tools/model_corners.py ----------------------------------------------------------------------------

def test_model_corners_writes_every_corner():
    import model_corners
    folder = tempfile.mkdtemp(prefix="gb_model_corners_")
    try:
        run_dir = os.path.join(folder, "model")
        for i, c in enumerate(model_corners.CORNERS):
            os.makedirs(os.path.join(run_dir, c))
            p = dict(PARAMS, T_CLK_ACT=0.3 + 0.01 * i)
            with open(os.path.join(run_dir, c, "gb_model_params.txt"), "w") as f:
                f.write(model.format_params(c, p, f"bench model, corner {c}"))
        out = os.path.join(folder, "corners.svh")
        model_corners.main([run_dir, out, "--run", "test run"])
        text = open(out).read()
        assert text.startswith("// Generated by tools/model_corners.py"), text[:80]
        assert "test run" in text.splitlines()[0]
        for i, c in enumerate(model_corners.CORNERS):
            assert f"`define GB_MODEL_{c.upper()}" in text, c
            assert f".T_CLK_ACT({0.3 + 0.01 * i:.4f})" in text, c
        # a corner whose file names another corner, or a missing corner, fails
        with open(os.path.join(run_dir, "ff_hot", "gb_model_params.txt"), "w") as f:
            f.write(model.format_params("tt", PARAMS, "x"))
        fails(model_corners.main, [run_dir, out, "--run", "test run"])
        shutil.rmtree(os.path.join(run_dir, "ff_hot"))
        fails(model_corners.main, [run_dir, out, "--run", "test run"])
    finally:
        shutil.rmtree(folder, ignore_errors=True)


def test_committed_corner_sets_elaborate():
    # every macro of model/gb_model_corners.svh is a valid parameter list for gb_model
    import glob
    import subprocess
    import model_corners
    if not shutil.which("iverilog"):
        raise AssertionError("iverilog is not installed")
    folder = tempfile.mkdtemp(prefix="gb_model_svh_")
    try:
        top = os.path.join(folder, "top.sv")
        with open(top, "w") as f:
            f.write('`include "gb_model_corners.svh"\nmodule top;\n'
                    "    logic [7:0] d0, d1, d2, d3, d4; logic r0, r1, r2, r3, r4;\n")
            for i, c in enumerate(model_corners.CORNERS):
                f.write(f"    gb_model #(`GB_MODEL_{c.upper()}) u{i} (.A(5'd0), .RW(1'b1), "
                        f".DIN(8'd0), .DOUT(d{i}), .CLK(1'b0), .PD(1'b1), .READY(r{i}));\n")
            f.write("endmodule\n")
        cmd = ["iverilog", "-g2012", "-s", "top", "-o", os.path.join(folder, "t.vvp"),
               "-I", os.path.join(ROOT, "model"), os.path.join(ROOT, "model", "gb_model.sv"),
               top] + sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv")))
        res = subprocess.run(cmd, capture_output=True, text=True)
        if res.returncode != 0:
            raise AssertionError(res.stdout + res.stderr)
    finally:
        shutil.rmtree(folder, ignore_errors=True)


def test_committed_defaults_are_the_tt_set():
    import re
    text = open(os.path.join(ROOT, "model", "gb_model_corners.svh")).read()
    tt = text[text.index("`define GB_MODEL_TT "):]
    tt = tt[:tt.index("\n//")]
    sets = dict(re.findall(r"\.([A-Z_]+)\(([-0-9.]+)\)", tt))
    defaults = dict(re.findall(r"^`define GB_MODEL_DEFAULT_([A-Z_]+) (\S+)$", text, re.M))
    assert sorted(defaults) == sorted(model.PARAMS), sorted(defaults)
    for name in model.PARAMS:
        assert defaults[name] == sets[name], (name, defaults[name], sets[name])
    assert "GB_MODEL_DEFAULT_" in open(os.path.join(ROOT, "model", "gb_model.sv")).read()


def test_model_corners_defaults_follow_tt():
    import model_corners
    sets = {c: (dict(PARAMS, T_HOLD_A=0.1 * (i + 1)), c) for i, c in enumerate(model_corners.CORNERS)}
    text = model_corners.render(sets, "test run")
    assert "`define GB_MODEL_DEFAULT_T_HOLD_A 0.1000" in text, text[-400:]
    sets["tt"] = (dict(PARAMS, T_HOLD_A=0.7), "tt")
    assert "`define GB_MODEL_DEFAULT_T_HOLD_A 0.7000" in model_corners.render(sets, "test run")


def _pins_tb():
    import glob
    import subprocess
    if not shutil.which("iverilog"):
        raise AssertionError("iverilog is not installed")
    folder = tempfile.mkdtemp(prefix="gb_model_pins_")
    try:
        vvp = os.path.join(folder, "t.vvp")
        cmd = ["iverilog", "-g2012", "-s", "gb_model_pins_tb", "-o", vvp,
               "-I", os.path.join(ROOT, "model"), os.path.join(ROOT, "model", "gb_model.sv"),
               os.path.join(ROOT, "tests", "cases", "model", "gb_model_pins_tb.sv")]
        cmd += sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv")))
        res = subprocess.run(cmd, capture_output=True, text=True)
        if res.returncode != 0:
            raise AssertionError(res.stdout + res.stderr)
        res = subprocess.run(["vvp", "-n", vvp], capture_output=True, text=True, cwd=folder)
        return res.returncode, res.stdout
    finally:
        shutil.rmtree(folder, ignore_errors=True)


def test_model_pin_timing():
    # DOUT hold, READY's delays, setup and hold violations, the header's restart
    rc, out = _pins_tb()
    fails_ = [ln for ln in out.splitlines() if ln.startswith("FAIL")]
    assert rc == 0 and not fails_, "\n".join(fails_) or out[-400:]
    assert "done: 24 checks, 0 failed" in out, out[-400:]
