"""Datasheet table tests."""
import os
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "tools"))
import datasheet_tables as dt  # noqa: E402
sys.path.append(HERE)
from test_post import fails  # noqa: E402

HEAD = "row,where,value,unit,netlist\n"

SPECS = '''
[[spec]]
name = "acc"
about = "read access"
figure = "access.access_ns"
max = 5
unit = "ns"

[[spec]]
name = "dv"
about = "differential"
figure = "access.dv_sae_mv"
min = 120
unit = "mV"
'''


def setup(values, specs):
    d = tempfile.mkdtemp(prefix="gb-ds-")
    csv_path = os.path.join(d, "values.csv")
    with open(csv_path, "w") as f:
        f.write(HEAD + "".join(values))
    cfg = os.path.join(d, "cfg.toml")
    with open(cfg, "w") as f:
        f.write(specs)
    return cfg, csv_path


def run_folders(logs):
    """A spec folder holding {(bench, corner): {log name: text}}."""
    d = tempfile.mkdtemp(prefix="gb-ds-spec-")
    for (bench, corner), files in logs.items():
        folder = os.path.join(d, bench, corner)
        os.makedirs(folder)
        for name, text in files.items():
            with open(os.path.join(folder, name), "w") as f:
                f.write(text)
    return d


def row(lines, name):
    hit = [ln for ln in lines if ln.startswith(f"| {name}")]
    assert len(hit) == 1, hit
    return [c.strip() for c in hit[0].split("|")[1:-1]]


# rows table

def test_worst_by_the_limit_side_in_both_orders():
    for order in (0, 1):
        vals = ["acc,tt part=0,2.0,ns,schematic\n", "acc,tt part=1,3.0,ns,schematic\n",
                "dv,ss_cold,400,mV,schematic\n", "dv,ss_cold,300,mV,schematic\n"]
        if order:
            vals.reverse()
        cfg, path = setup(vals, SPECS)
        lines = dt.rows_table([(cfg, path)])
        acc, dv = row(lines, "acc:"), row(lines, "dv:")
        assert acc[3] == "3 (2)", acc        # tt: the larger access of the two parts
        assert acc[-2] == "2", acc           # margin 5 - 3
        assert dv[4] == "300 (2)", dv        # ss_cold: the smaller differential
        assert dv[-2] == "180", dv           # margin 300 - 120


def test_two_sided_row_takes_the_nearer_bound_in_both_orders():
    specs = SPECS + '\n[[spec]]\nname = "mean"\nfigure = "sa.offset_mv"\nmin = -15\nmax = 15\nunit = "mV"\n'
    for order in (0, 1):
        vals = ["mean,tt,-2,mV,layout\n", "mean,tt,11,mV,layout\n",
                "mean,ff_hot,-12,mV,layout\n", "mean,ff_hot,1,mV,layout\n"]
        if order:
            vals.reverse()
        cfg, path = setup(vals, specs)
        m = row(dt.rows_table([(cfg, path)]), "mean:")
        assert m[3] == "11 (2)", m           # tt: 4 from the upper bound, against 13 from the lower
        assert m[5] == "-12 (2)", m          # ff_hot: 3 from the lower bound
        assert m[-2] == "3", m


def test_missed_row_has_a_negative_margin():
    cfg, path = setup(["acc,ss_cold,6.5,ns,schematic\n"], SPECS)
    assert row(dt.rows_table([(cfg, path)]), "acc:")[-2] == "-1.5"


def test_unmeasured_row_says_so():
    cfg, path = setup(["acc,tt,2,ns,schematic\n"], SPECS)
    assert row(dt.rows_table([(cfg, path)]), "dv:")[-2] == "not measured"


def test_missing_garbled_and_limitless_fail():
    cfg, path = setup(["acc,tt,2,ns,schematic\n"], SPECS)
    fails(dt.rows_table, [(cfg, path + ".missing")])
    cfg, path = setup(["acc,tt,two,ns,schematic\n"], SPECS)
    fails(dt.rows_table, [(cfg, path)])
    cfg, path = setup(["acc,tt,2,ns\n"], SPECS)
    fails(dt.rows_table, [(cfg, path)])
    cfg, path = setup([], '[[spec]]\nname = "x"\nfigure = "b.x"\n')
    fails(dt.rows_table, [(cfg, path)])


# figures of the run folders

def test_min_and_max_name_their_corners_in_both_orders():
    for slow, fast in ((3.488, 1.795), (1.795, 3.488)):
        spec = run_folders({("access", "tt"): {"post.log": "access_ns = 2.314\n"},
                            ("access", "ss_cold"): {"post.log": f"access_ns = {slow}\n"},
                            ("access", "ff_hot"): {"post.log": f"access_ns = {fast}\n"}})
        lo, typ, hi = dt.span(dt.corner_values(spec, "access.access_ns"))
        assert typ == "2.314", typ
        if slow > fast:
            assert (lo, hi) == ("1.795 (ff_hot)", "3.488 (ss_cold)"), (lo, hi)
        else:
            assert (lo, hi) == ("1.795 (ss_cold)", "3.488 (ff_hot)"), (lo, hi)


def test_negative_figures_order_by_value():
    spec = run_folders({("pin_timing", "tt"): {"command.log": "hold_a_ns = -0.120\n"},
                        ("pin_timing", "ss_cold"): {"command.log": "hold_a_ns = 0.050\n"},
                        ("pin_timing", "ff_hot"): {"command.log": "hold_a_ns = -0.300\n"}})
    assert dt.span(dt.corner_values(spec, "pin_timing.hold_a_ns")) == \
        ("-0.3 (ff_hot)", "-0.12", "0.05 (ss_cold)")


def test_one_corner_and_no_tt():
    spec = run_folders({("power", "tt"): {"post.log": "active_power_mw = 0.6136\n"},
                        ("sleep", "ff_hot"): {"post.log": "pd_current_ua = 1.381\n"},
                        ("sleep", "ss_cold"): {"post.log": "pd_current_ua = 0.612\n"}})
    assert dt.span(dt.corner_values(spec, "power.active_power_mw")) == \
        ("tt only", "0.6136", "tt only")
    assert dt.span(dt.corner_values(spec, "sleep.pd_current_ua")) == \
        ("0.612 (ss_cold)", "not measured", "1.381 (ff_hot)")


def test_post_log_first_and_its_last_line():
    spec = run_folders({("access", "tt"): {"run.log": "access_ns = 9.9\n",
                                           "post.log": "access_ns = 2.0\nx\naccess_ns = 2.5\n"}})
    assert dt.figure(spec, "access", "tt", "access_ns") == 2.5
    spec = run_folders({("access", "tt"): {"run.log": "access_ns  =  1.5e+00\n",
                                           "post.log": "dv_sae_mv = 400\n"}})
    assert dt.figure(spec, "access", "tt", "access_ns") == 1.5


def test_name_must_match_whole():
    spec = run_folders({("sleep", "tt"): {"post.log": "wake_half_supply_ns = 41.9\n"
                                                      "pd_pin_clk_ua = 0.9\n"}})
    assert dt.figure(spec, "sleep", "tt", "wake_ns") is None
    assert dt.figure(spec, "sleep", "tt", "pd_pin_clk_ua") == 0.9


def test_missing_folder_and_figure_are_not_measured():
    spec = run_folders({("sleep", "tt"): {"post.log": "wake_ns = 42.04\n"}})
    assert dt.figure(spec, "pin_timing", "tt", "setup_ns") is None
    assert dt.figure(spec, "sleep", "tt", "pd_current_ua") is None
    lines = dt.timing_table(spec, [])
    assert row(lines, "Setup, worst input")[1:4] == ["not measured"] * 3
    assert row(lines, "Wake,")[1:4] == ["tt only", "42.04", "tt only"]
    assert row(lines, "CLK high")[1:4] == ["not characterised"] * 3


def test_garbled_figure_fails():
    spec = run_folders({("access", "tt"): {"post.log": "access_ns = fast\n"}})
    fails(dt.figure, spec, "access", "tt", "access_ns")
    spec = run_folders({("access", "tt"): {"post.log": "access_ns =\n"}})
    fails(dt.figure, spec, "access", "tt", "access_ns")
    spec = run_folders({("access", "ff_hot"): {"post.log": "access_ns = 1.8 ns\n"}})
    fails(dt.timing_table, spec, [])


def test_limits_of_the_rows_that_judge_a_figure():
    rows = [{"name": "read_access", "figure": "access.access_ns", "max": 5.0},
            {"name": "read_access_stretch", "figure": "access.access_ns", "max": 3.5,
             "stretch": True},
            {"name": "dout_hold", "figure": "pin_timing.dout_hold_ns", "min": 0.1,
             "corners": ["ff_hot"]},
            {"name": "all", "figure": "sleep.wake_ns", "max": 50, "corners": list(dt.CORNERS)}]
    assert dt.limit_text(rows, "access.access_ns") == "<= 5, <= 3.5 (stretch)"
    assert dt.limit_text(rows, "pin_timing.dout_hold_ns") == ">= 0.1 at ff_hot"
    assert dt.limit_text(rows, "sleep.wake_ns") == "<= 50"
    assert dt.limit_text(rows, "power.active_power_mw") == ""


def test_split_at_its_corner_only():
    spec = run_folders({("sleep", "ff_hot"): {"post.log": "pd_current_ua = 1.3807\n"
                                                          "pd_fsm_ua = 0.0208\n"},
                        ("sleep", "tt"): {"post.log": "pd_current_ua = 0.993\n"
                                                      "pd_vdd_ua = 0.0130\n"}})
    lines = dt.split_table(spec)
    assert row(lines, "Power-down current")[1] == "1.381"
    assert row(lines, "of which gb_ctrl")[1] == "0.0208"
    assert row(lines, "VDD")[1] == "not measured"


# the sheet's blocks

def sheet(text):
    d = tempfile.mkdtemp(prefix="gb-ds-sheet-")
    path = os.path.join(d, "sheet.md")
    with open(path, "w") as f:
        f.write(text)
    return path


def test_blocks_are_rewritten_between_their_markers():
    path = sheet("# Sheet\n\n<!-- timing: begin -->\nold\n<!-- timing: end -->\n\nprose\n")
    makers = {"timing": lambda: ["new", "| a |"], "rows": lambda: ["unused"]}
    assert dt.rewrite(path, makers) == ["timing"]
    text = open(path).read()
    assert text == "# Sheet\n\n<!-- timing: begin -->\nnew\n| a |\n\n<!-- timing: end -->\n\nprose\n", text


def test_broken_or_absent_markers_fail():
    makers = {"timing": lambda: ["new"]}
    fails(dt.rewrite, sheet("no markers\n"), makers)
    fails(dt.rewrite, sheet("<!-- timing: begin -->\nold\n"), makers)
    fails(dt.rewrite, sheet("<!-- timing: end -->\n<!-- timing: begin -->\n"), makers)
    fails(dt.rewrite, sheet("<!-- timing: begin -->\n<!-- timing: end -->\n"
                            "<!-- timing: begin -->\n<!-- timing: end -->\n"), makers)


def test_a_run_without_folders_fails():
    makers = dt.blocks("a run", tempfile.mkdtemp(prefix="gb-ds-none-"))
    fails(makers["timing"])
    fails(makers["rows"])
