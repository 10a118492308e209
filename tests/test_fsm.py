"""Tests of the fsm bench's runner, bench/fsm/run.py."""
import contextlib
import importlib.util
import io
import os
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
_spec = importlib.util.spec_from_file_location("fsm_run", os.path.join(ROOT, "bench", "fsm", "run.py"))
fsm_run = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(fsm_run)

CASES = os.path.join(HERE, "cases", "fsm")
FINISH = "bench/fsm/gb_fsm_tb.sv:1: $finish called at 10000 (1ps)\n"
RTL = "MODE rtl\n"


def runner(case, *options, env=None):
    """bench/fsm/run.py on the testbenches of tests/cases/fsm/CASE: (exit code, output)."""
    out = io.StringIO()
    cwd = os.getcwd()
    saved = dict(os.environ)
    with tempfile.TemporaryDirectory() as work:
        os.chdir(ROOT)
        os.environ.update(env or {})
        try:
            with contextlib.redirect_stdout(out):
                rc = fsm_run.main(["--workdir", work, "--bench-dir", os.path.join(CASES, case)]
                                  + list(options))
        finally:
            os.chdir(cwd)
            os.environ.clear()
            os.environ.update(saved)
    return rc, out.getvalue()


def figures(text):
    out = {}
    for line in text.splitlines():
        name, sep, value = line.partition(" = ")
        if sep:
            out[name] = int(value)
    return out


def raises(f, *args):
    try:
        f(*args)
    except fsm_run.RunError:
        return
    raise AssertionError(f"{f.__name__} did not raise RunError")


def test_runner_figures_of_a_run():
    rc, out = runner("good")
    assert rc == 0, out
    fig = figures(out)
    # 2 failed checks of gb_fsm_tb, and the $error of gb_fsm_reset_tb counted as a failure
    assert fig["failures"] == 3, out
    assert fig["unknown_outputs"] == 1, out
    assert fig["accesses"] == 7 and fig["sweep_steps"] == 3, out
    assert "failed check: gb_fsm_tb read_data (2)" in out, out
    assert "failed check: gb_fsm_reset_tb model_errors (1)" in out, out


def test_runner_fails_when_a_testbench_does_not_compile():
    rc, out = runner("broken")
    assert rc != 0 and "failures =" not in out and "iverilog failed" in out, out


def test_runner_fails_on_fatal():
    rc, out = runner("fatal")
    assert rc != 0 and "failures =" not in out, out


def test_runner_fails_without_unknown_outputs_line():
    rc, out = runner("no_unknown_line")
    assert rc != 0 and "no RESULT unknown_outputs line" in out, out


def test_runner_fails_without_finish():
    rc, out = runner("no_finish")
    assert rc != 0 and "did not reach $finish" in out, out


def test_runner_fails_without_testbench():
    with tempfile.TemporaryDirectory() as empty:
        out = io.StringIO()
        cwd = os.getcwd()
        os.chdir(ROOT)
        try:
            with contextlib.redirect_stdout(out):
                rc = fsm_run.main(["--workdir", empty, "--bench-dir", empty])
        finally:
            os.chdir(cwd)
    assert rc != 0 and "not found" in out.getvalue(), out.getvalue()


def test_parse_reads_results_checks_and_errors():
    text = (RTL + "FAIL ready_edge: at 25.001 ns: after edge 2: READY 1, expected 0\n"
            "ERROR: model/gb_model.sv:142: gb_model(tt): READY unknown at CLK\n"
            "       Time: 25000  Scope: gb_fsm_tb.dut.access\n"
            "RESULT failures 1\nRESULT unknown_outputs 4\nRESULT accesses 12\n"
            "CHECK ready_edge 1\n" + FINISH)
    results, checks, fails, errors, unread = fsm_run.parse(text, "tb")
    assert results == {"failures": 1, "unknown_outputs": 4, "accesses": 12}
    assert checks == {"ready_edge": 1}
    assert len(fails) == 1 and len(errors) == 1 and unread == []


def test_parse_counts_unread_lines():
    text = RTL + "RESULT failures 0\nRESULT unknown_outputs 0\nsomething else\n" + FINISH
    unread = fsm_run.parse(text, "tb")[4]
    assert unread == ["something else"], unread


def test_parse_refuses_missing_failures_line():
    raises(fsm_run.parse, RTL + "RESULT unknown_outputs 0\n" + FINISH, "tb")


def test_parse_refuses_missing_unknown_outputs_line():
    raises(fsm_run.parse, RTL + "RESULT failures 0\n" + FINISH, "tb")


def test_parse_refuses_a_run_without_finish():
    raises(fsm_run.parse, RTL + "RESULT failures 0\nRESULT unknown_outputs 0\n", "tb")


def test_parse_refuses_garbled_and_repeated_lines():
    raises(fsm_run.parse, RTL + "RESULT failures x\nRESULT unknown_outputs 0\n" + FINISH, "tb")
    raises(fsm_run.parse, RTL + "RESULT failures 0\nRESULT failures 0\nRESULT unknown_outputs 0\n"
           + FINISH, "tb")


def test_parse_refuses_checks_that_disagree_with_failures():
    raises(fsm_run.parse, RTL + "RESULT failures 0\nRESULT unknown_outputs 0\nCHECK read_data 2\n"
           + FINISH, "tb")
    raises(fsm_run.parse, RTL + "RESULT failures 3\nRESULT unknown_outputs 0\nCHECK read_data 2\n"
           + FINISH, "tb")


def test_parse_refuses_fatal():
    raises(fsm_run.parse, RTL + "RESULT failures 0\nRESULT unknown_outputs 0\n"
           "FATAL: tb.sv:3: stopped\n       Time: 0  Scope: tb\n" + FINISH, "tb")


def test_runner_figures_of_a_netlist_run():
    rc, out = runner("good", "--netlist")
    assert rc == 0, out
    fig = figures(out)
    assert fig["failures"] == 3 and fig["unknown_outputs"] == 1, out
    assert fig["accesses"] == 7 and fig["sweep_steps"] == 3, out
    assert "gb_fsm_tb on the routed netlist" in out, out


def test_runner_fails_without_mode_line():
    for options in ((), ("--netlist",)):
        rc, out = runner("no_mode", *options)
        assert rc != 0 and "no MODE line" in out and "failures =" not in out, out


def test_runner_netlist_run_fails_without_the_kit_models():
    with tempfile.TemporaryDirectory() as nokit:
        rc, out = runner("good", "--netlist", env={"PDK_ROOT": nokit})
    assert rc != 0 and "not found" in out and "failures =" not in out, out


def test_runner_netlist_run_fails_without_pdk_root():
    rc, out = runner("good", "--netlist", env={"PDK_ROOT": ""})
    assert rc != 0 and "PDK_ROOT" in out and "failures =" not in out, out


def test_sources_of_the_netlist_run():
    files, defines = fsm_run.sources(ROOT, "netlist")
    names = [os.path.basename(f) for f in files]
    assert names == ["primitives.v", "sky130_fd_sc_hd.v", "gb_ctrl_mapped.v", "gb_model.sv"], names
    assert "-DFUNCTIONAL" in defines and "-DGB_CTRL_NETLIST" in defines, defines
    assert f"-DUNIT_DELAY=#{fsm_run.UNIT_DELAY_NS}" in defines, defines
    assert not any("rtl" + os.sep in f for f in files), files
    files, defines = fsm_run.sources(ROOT, "rtl")
    assert defines == [] and any(f.endswith("gb_ctrl.sv") for f in files), files


def test_sources_refuse_a_missing_netlist():
    with tempfile.TemporaryDirectory() as root:
        os.makedirs(os.path.join(root, "model"))
        open(os.path.join(root, "model", "gb_model.sv"), "w").close()
        raises(fsm_run.sources, root, "netlist")


def test_parse_reads_a_netlist_run():
    text = ("MODE netlist\nRESULT failures 0\nRESULT unknown_outputs 2\nRESULT forced_cases 96\n"
            + FINISH)
    results = fsm_run.parse(text, "tb", "netlist")[0]
    assert results == {"failures": 0, "unknown_outputs": 2, "forced_cases": 96}, results


def test_parse_refuses_the_other_model():
    text = "RESULT failures 0\nRESULT unknown_outputs 0\n" + FINISH
    raises(fsm_run.parse, RTL + text, "tb", "netlist")
    raises(fsm_run.parse, "MODE netlist\n" + text, "tb", "rtl")


def test_parse_refuses_missing_garbled_and_repeated_mode_lines():
    text = "RESULT failures 0\nRESULT unknown_outputs 0\n" + FINISH
    raises(fsm_run.parse, text, "tb", "rtl")
    raises(fsm_run.parse, "MODE\n" + text, "tb", "rtl")
    raises(fsm_run.parse, "MODE gates\n" + text, "tb", "rtl")
    raises(fsm_run.parse, "MODE rtl extra\n" + text, "tb", "rtl")
    raises(fsm_run.parse, RTL + RTL + text, "tb", "rtl")
