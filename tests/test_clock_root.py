"""Tests of the clock-root check."""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "tools"))
import check_clock_root  # noqa: E402

CASES = os.path.join(HERE, "cases", "clock_root")


def faults_of(name):
    with open(os.path.join(CASES, name)) as f:
        return check_clock_root.check(f.read())


def test_gated_netlist_passes():
    assert faults_of("gated.v") == []


def test_latch_behind_the_gate_passes():
    assert faults_of("latch_gated.v") == []


def test_flop_on_the_raw_clock_fails():
    f = faults_of("raw_clock_flop.v")
    assert any("s1$_DFF_PP0_" in x and "raw clock" in x for x in f), f


def test_buffer_ahead_of_the_gate_fails():
    f = faults_of("buffer_ahead.v")
    assert any("clkbuf_0_clk" in x for x in f), f


def test_latch_on_the_raw_clock_fails():
    f = faults_of("latch_raw.v")
    assert any("l1" in x for x in f), f


def test_netlist_without_a_gate_or_unreadable_fails():
    assert faults_of("raw_clock_flop.v")  # sanity: the case itself is read
    no_gate = ("module gb_ctrl (clk, d, q);\n input clk;\n input d;\n output q;\n"
               " sky130_fd_sc_hd__dfxtp_1 f (.D(d), .Q(q), .CLK(clk));\nendmodule\n")
    f = check_clock_root.check(no_gate)
    assert any("no kit clock gate" in x for x in f), f
    assert check_clock_root.check("module gb_ctrl (clk);\n input clk;\n garbage here\nendmodule\n")
    assert check_clock_root.check("")


def test_park_or_passes_in_either_pin_order():
    assert faults_of("park_or.v") == []
    with open(os.path.join(CASES, "park_or.v")) as f:
        text = f.read()
    swapped = text.replace(".A(clk), .B(pd)", ".A(pd), .B(clk)")
    assert swapped != text
    assert check_clock_root.check(swapped) == []


def test_park_or_with_another_input_fails():
    f = faults_of("park_or_other_input.v")
    assert any("u_park" in x and "net s1" in x for x in f), f
    assert any("u_icg" in x for x in f), f


def test_and_ahead_of_the_gate_fails():
    f = faults_of("park_and.v")
    assert any("and2b_2 u_clkgate.u_park" in x and "raw clock" in x for x in f), f


def test_buffer_ahead_of_the_park_or_fails():
    f = faults_of("park_buffer_ahead.v")
    assert any("clkbuf_0_clk" in x and "raw clock" in x for x in f), f
    assert any("u_icg" in x and "net park" in x for x in f), f


def test_two_gates_in_series_fail():
    f = faults_of("park_two_gates.v")
    assert any("u_park" in x and "clkbuf_park" in x for x in f), f
    assert any("u_icg" in x and "net parkb" in x for x in f), f


def test_park_or_on_a_buffered_pd_fails():
    f = faults_of("park_pd_buffered.v")
    assert any("u_park" in x and "net pdb" in x for x in f), f


def test_park_or_with_a_second_load_fails():
    f = faults_of("park_or_shared.v")
    assert any("u_park" in x and "f3 pin CLK" in x for x in f), f
    assert any("f3" in x and "not from a clock gate" in x for x in f), f


def test_park_or_without_a_pd_port_fails():
    with open(os.path.join(CASES, "park_or.v")) as f:
        text = f.read()
    f = check_clock_root.check(text, pd="sleep")
    assert any("no PD input port" in x for x in f), f


def test_committed_mapped_netlist_passes():
    with open(os.path.join(ROOT, "netlist", "gb_ctrl_mapped.v")) as f:
        assert check_clock_root.check(f.read()) == []
