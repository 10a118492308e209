"""Tests of the run-time table."""
import os
import shutil
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "tools"))
import run_times  # noqa: E402
from test_post import fails  # noqa: E402


def _run(top, rel, seconds, cmd="run.log.cmd", log="run.log"):
    folder = os.path.join(top, rel)
    os.makedirs(folder, exist_ok=True)
    for name, t in ((cmd, 1000.0), (log, 1000.0 + seconds)):
        path = os.path.join(folder, name)
        open(path, "w").close()
        os.utime(path, (t, t))


def test_run_times_known_sums():
    top = tempfile.mkdtemp(prefix="gb_times_")
    try:
        _run(top, "gurnard/spec/access/tt", 300)
        _run(top, "gurnard/spec/access/ss_cold", 360)
        _run(top, "gurnard/spec/model/tt", 1200, "command.log.cmd", "command.log")
        _run(top, "sa/spec/sa_offset_drawn/tt_sample_1", 6)
        _run(top, "gurnard.sim.access/spec/access/tt", 9999)
        t = run_times.runs(top)
        assert sorted(t) == [("gurnard", "spec/access"), ("gurnard", "spec/model"),
                             ("sa", "spec/sa_offset_drawn")], sorted(t)
        assert sorted(t[("gurnard", "spec/access")]) == [300, 360]
        text = run_times.table(t, "a run")
        assert "| gurnard | spec/access | 2 | 360 | 11.0 |" in text, text
        assert "| gurnard | spec/model | 1 | 1200 | 20.0 |" in text, text
        assert "| all | | 4 | 1200 | 31.1 |" in text, text
    finally:
        shutil.rmtree(top, ignore_errors=True)


def test_run_times_unfinished_empty_missing_fail():
    top = tempfile.mkdtemp(prefix="gb_times_")
    try:
        fails(run_times.runs, os.path.join(top, "none"))
        fails(run_times.runs, top)
        _run(top, "gurnard/spec/access/tt", 300)
        os.remove(os.path.join(top, "gurnard/spec/access/tt/run.log"))
        fails(run_times.runs, top)
        _run(top, "gurnard/spec/access/tt", -5)
        fails(run_times.runs, top)
    finally:
        shutil.rmtree(top, ignore_errors=True)


def test_run_times_markers():
    top = tempfile.mkdtemp(prefix="gb_times_")
    try:
        path = os.path.join(top, "r.md")
        with open(path, "w") as f:
            f.write("a\n<!-- times: begin -->\nold\n<!-- times: end -->\nb\n")
        run_times.rewrite(path, "new")
        text = open(path).read()
        assert "old" not in text and "new" in text and text.endswith("<!-- times: end -->\nb\n")
        with open(path, "w") as f:
            f.write("no markers\n")
        fails(run_times.rewrite, path, "new")
    finally:
        shutil.rmtree(top, ignore_errors=True)
