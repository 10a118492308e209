"""Tests of tools/datasheet_tables.py, which picks each row's worst figure at a corner for the
datasheet and the README: the worst on the side its limit binds, fed unequal values in both
orders; the margin's sign; a missing values.csv, a garbled line and a row with no limit fail."""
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


def setup(values, specs):
    d = tempfile.mkdtemp(prefix="gb-ds-")
    csv_path = os.path.join(d, "values.csv")
    with open(csv_path, "w") as f:
        f.write(HEAD + "".join(values))
    cfg = os.path.join(d, "cfg.toml")
    with open(cfg, "w") as f:
        f.write(specs)
    return cfg, csv_path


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


def row(lines, name):
    hit = [ln for ln in lines if ln.startswith(f"| {name}:")]
    assert len(hit) == 1, hit
    return [c.strip() for c in hit[0].split("|")[1:-1]]


def test_worst_by_the_limit_side_in_both_orders():
    for order in (0, 1):
        vals = ["acc,tt part=0,2.0,ns,schematic\n", "acc,tt part=1,3.0,ns,schematic\n",
                "dv,ss_cold,400,mV,schematic\n", "dv,ss_cold,300,mV,schematic\n"]
        if order:
            vals.reverse()
        cfg, path = setup(vals, SPECS)
        lines = dt.table([(cfg, path)])
        acc, dv = row(lines, "acc"), row(lines, "dv")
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
        m = row(dt.table([(cfg, path)]), "mean")
        assert m[3] == "11 (2)", m           # tt: 4 from the upper bound, against 13 from the lower
        assert m[5] == "-12 (2)", m          # ff_hot: 3 from the lower bound
        assert m[-2] == "3", m


def test_missed_row_has_a_negative_margin():
    cfg, path = setup(["acc,ss_cold,6.5,ns,schematic\n"], SPECS)
    assert row(dt.table([(cfg, path)]), "acc")[-2] == "-1.5"


def test_unmeasured_row_says_so():
    cfg, path = setup(["acc,tt,2,ns,schematic\n"], SPECS)
    assert row(dt.table([(cfg, path)]), "dv")[-2] == "not measured"


def test_missing_garbled_and_limitless_fail():
    cfg, path = setup(["acc,tt,2,ns,schematic\n"], SPECS)
    fails(dt.table, [(cfg, path + ".missing")])
    cfg, path = setup(["acc,tt,two,ns,schematic\n"], SPECS)
    fails(dt.table, [(cfg, path)])
    cfg, path = setup(["acc,tt,2,ns\n"], SPECS)
    fails(dt.table, [(cfg, path)])
    cfg, path = setup([], '[[spec]]\nname = "x"\nfigure = "b.x"\n')
    fails(dt.table, [(cfg, path)])
