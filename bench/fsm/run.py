#!/usr/bin/env python3
"""fsm bench: gb_ctrl inside gb_model in Icarus, on the RTL or the routed netlist."""
import argparse
import glob
import os
import re
import subprocess
import sys

TESTBENCHES = ("gb_fsm_tb", "gb_fsm_reset_tb")
REQUIRED = ("failures", "unknown_outputs")
SHOW_FAILS = 20  # FAIL lines echoed to the output a testbench

NETLIST = os.path.join("netlist", "gb_ctrl_mapped.v")
KIT_VERILOG = ("primitives.v", "sky130_fd_sc_hd.v")
# The kit's functional cells are zero-delay except the flops' and latches' UNIT_DELAY, which
# puts each flop's new value behind the zero-delay clock tree; the testbenches sample after it.
UNIT_DELAY_NS = 0.1


class RunError(Exception):
    """The bench could not produce its figures."""


def parse(text, tb, mode="rtl"):
    """Read one testbench's vvp output.

    Returns (results, checks, fails, errors, unread): results maps each RESULT name to its
    integer, checks each CHECK name to its count, fails lists the FAIL lines, errors the
    simulator's ERROR messages (one per $error), unread the lines that are none of these.
    Raises RunError when a RESULT, CHECK or MODE line is garbled, a name or the MODE line
    repeats, a required RESULT is missing, the MODE line is missing or names another model
    than mode, or the run did not reach $finish.
    """
    results, checks, fails, errors, unread = {}, {}, [], [], []
    ran = None
    finished = False
    lines = text.splitlines()
    i = 0
    while i < len(lines):
        line = lines[i].rstrip()
        i += 1
        if not line.strip():
            continue
        if line.startswith("RESULT ") or line.startswith("CHECK "):
            m = re.fullmatch(r"(RESULT|CHECK) ([a-z_][a-z0-9_]*) (-?\d+)", line)
            if not m:
                raise RunError(f"{tb}: garbled line: {line!r}")
            table = results if m.group(1) == "RESULT" else checks
            if m.group(2) in table:
                raise RunError(f"{tb}: {m.group(1)} {m.group(2)} printed twice")
            table[m.group(2)] = int(m.group(3))
        elif line.startswith("MODE ") or line == "MODE":
            m = re.fullmatch(r"MODE (rtl|netlist)", line)
            if not m:
                raise RunError(f"{tb}: garbled line: {line!r}")
            if ran is not None:
                raise RunError(f"{tb}: MODE printed twice")
            ran = m.group(1)
        elif line.startswith("FAIL "):
            fails.append(line)
        elif re.match(r"(ERROR|FATAL|WARNING): ", line):
            msg = line
            # Icarus follows each $error, $fatal and $warning with a "Time: ... Scope: ..." line
            if i < len(lines) and re.match(r"\s+Time: ", lines[i]):
                i += 1
            if line.startswith("FATAL"):
                raise RunError(f"{tb}: {msg}")
            errors.append(msg)
        elif re.search(r"\$finish called at \d+", line):
            finished = True
        else:
            unread.append(line)
    if not finished:
        raise RunError(f"{tb}: the simulation did not reach $finish")
    if ran is None:
        raise RunError(f"{tb}: no MODE line")
    if ran != mode:
        raise RunError(f"{tb}: ran the {ran} model, expected the {mode}")
    for name in REQUIRED:
        if name not in results:
            raise RunError(f"{tb}: no RESULT {name} line")
    for name, n in checks.items():
        if n <= 0:
            raise RunError(f"{tb}: CHECK {name} with count {n}")
    if sum(checks.values()) != results["failures"]:
        raise RunError(f"{tb}: CHECK counts add to {sum(checks.values())}, "
                       f"RESULT failures is {results['failures']}")
    return results, checks, fails, errors, unread


def kit_verilog():
    """The kit's UDPs and cell models, as paths."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise RunError("PDK_ROOT is not set: the kit's cell models are needed")
    vdir = os.path.join(pdk, "sky130A", "libs.ref", "sky130_fd_sc_hd", "verilog")
    paths = [os.path.join(vdir, name) for name in KIT_VERILOG]
    for path in paths:
        if not os.path.isfile(path):
            raise RunError(f"{path} not found")
    return paths


def sources(root, mode="rtl"):
    """Source files and iverilog options for the model with gb_ctrl as RTL or routed netlist."""
    model = os.path.join(root, "model", "gb_model.sv")
    if not os.path.isfile(model):
        raise RunError("model/gb_model.sv not found")
    if mode == "rtl":
        rtl = sorted(glob.glob(os.path.join(root, "rtl", "*.sv")))
        if not rtl:
            raise RunError("no rtl/*.sv found")
        return rtl + [model], []
    netlist = os.path.join(root, NETLIST)
    if not os.path.isfile(netlist):
        raise RunError(f"{NETLIST} not found")
    defines = ["-DFUNCTIONAL", f"-DUNIT_DELAY=#{UNIT_DELAY_NS}", "-DGB_CTRL_NETLIST",
               f"-DGB_CTRL_T_Q={UNIT_DELAY_NS}"]
    return kit_verilog() + [netlist, model], defines


def run_tb(tb, root, bench_dir, workdir, mode="rtl"):
    src = os.path.join(bench_dir, tb + ".sv")
    if not os.path.isfile(src):
        raise RunError(f"{src} not found")
    files, defines = sources(root, mode)
    vvp = os.path.join(workdir, tb + ".vvp")
    if os.path.exists(vvp):
        os.remove(vvp)
    cmd = ["iverilog", "-g2012", "-I", os.path.join(root, "model")] + defines
    cmd += ["-o", vvp, "-s", tb] + files + [src]
    comp = subprocess.run(cmd, capture_output=True, text=True)
    with open(os.path.join(workdir, tb + ".compile.log"), "w") as f:
        f.write(" ".join(cmd) + "\n" + comp.stdout + comp.stderr)
    if comp.returncode != 0 or not os.path.isfile(vvp):
        sys.stdout.write(comp.stdout + comp.stderr)
        raise RunError(f"{tb}: iverilog failed (exit {comp.returncode})")
    sim = subprocess.run(["vvp", "-n", vvp], capture_output=True, text=True, cwd=workdir)
    with open(os.path.join(workdir, tb + ".log"), "w") as f:
        f.write(sim.stdout + sim.stderr)
    if sim.returncode != 0:
        sys.stdout.write(sim.stdout[-3000:] + sim.stderr[-3000:])
        raise RunError(f"{tb}: vvp failed (exit {sim.returncode})")
    # vvp writes $display to stdout; anything on stderr is a message this script must read too
    return parse(sim.stdout + sim.stderr, tb, mode)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR") or "build/fsm")
    ap.add_argument("--bench-dir", default="bench/fsm")
    ap.add_argument("--netlist", action="store_true",
                    help="gb_ctrl as its routed netlist on the kit's cell models")
    args = ap.parse_args(argv)
    mode = "netlist" if args.netlist else "rtl"
    root = os.getcwd()
    workdir = os.path.abspath(args.workdir)
    bench_dir = os.path.abspath(args.bench_dir)
    os.makedirs(workdir, exist_ok=True)

    failures = unknown = 0
    counts = {}
    failed_checks = []
    try:
        for tb in TESTBENCHES:
            print(f"fsm: {tb} on the {'routed netlist' if mode == 'netlist' else 'RTL'}")
            results, checks, fails, errors, unread = run_tb(tb, root, bench_dir, workdir, mode)
            for line in fails[:SHOW_FAILS]:
                print(f"{tb}: {line}")
            if len(fails) > SHOW_FAILS:
                print(f"{tb}: ... {len(fails) - SHOW_FAILS} more FAIL lines in {tb}.log")
            for msg in errors[:5]:
                print(f"{tb}: model {msg}")
            if len(errors) > 5:
                print(f"{tb}: ... {len(errors) - 5} more model errors in {tb}.log")
            for line in unread[:SHOW_FAILS]:
                print(f"{tb}: unread simulator line: {line}")
            failures += results["failures"] + len(errors) + len(unread)
            unknown += results["unknown_outputs"]
            for name, n in checks.items():
                failed_checks.append(f"failed check: {tb} {name} ({n})")
            if errors:
                failed_checks.append(f"failed check: {tb} model_errors ({len(errors)})")
            if unread:
                failed_checks.append(f"failed check: {tb} unread_lines ({len(unread)})")
            for name, n in results.items():
                if name not in REQUIRED:
                    counts[name] = counts.get(name, 0) + n
    except RunError as e:
        print(f"fsm: {e}")
        return 1

    for line in failed_checks:
        print(line)
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    for name, n in counts.items():
        print(f"{name} = {n}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
