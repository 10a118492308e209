#!/usr/bin/env python3
"""fsm bench: gb_ctrl inside the timed model gb_model, in Icarus (no transistor corner bears on it).

Compiles every rtl/*.sv with model/gb_model.sv and each testbench of bench/fsm/, runs them, and
prints the figures as "name = number":
    failures         every failed check of both testbenches, every error that the model
                     reports ($error: a pin-timing or access rule broken), and every line of
                     the simulations' output that this script cannot read
    unknown_outputs  every sampled value of gb_ctrl's outputs (READY, clamp, pre_f, hdr_en)
                     that is X or Z, in both testbenches
and the counts of what ran (accesses, reads checked, sleeps, sweep steps, forced cases, ...).
Each check that failed is printed on a line of its own ("failed check: ...").

A figure is a result only if the simulation ran to its end: the script exits non-zero (and
prints neither figure) when a testbench does not compile, when vvp fails or stops early, or
when a testbench's output lacks its failures or unknown_outputs line.

    python3 bench/fsm/run.py [--workdir DIR] [--bench-dir DIR]

Run from the project's root; the work directory is $SIGNOFF_DIR under signoff, else build/fsm.
"""
import argparse
import glob
import os
import re
import subprocess
import sys

TESTBENCHES = ("gb_fsm_tb", "gb_fsm_reset_tb")
REQUIRED = ("failures", "unknown_outputs")
SHOW_FAILS = 20  # FAIL lines echoed to the output a testbench


class RunError(Exception):
    """The bench could not produce its figures."""


def parse(text, tb):
    """Read one testbench's vvp output.

    Returns (results, checks, fails, errors, unread): results maps each RESULT name to its
    integer, checks each CHECK name to its count, fails lists the FAIL lines, errors the
    simulator's ERROR messages (one per $error), unread the lines that are none of these.
    Raises RunError when a RESULT or CHECK line is garbled, a name repeats, a required
    RESULT is missing or the run did not reach $finish.
    """
    results, checks, fails, errors, unread = {}, {}, [], [], []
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


def sources(root):
    rtl = sorted(glob.glob(os.path.join(root, "rtl", "*.sv")))
    if not rtl:
        raise RunError("no rtl/*.sv found")
    model = os.path.join(root, "model", "gb_model.sv")
    if not os.path.isfile(model):
        raise RunError("model/gb_model.sv not found")
    return rtl + [model]


def run_tb(tb, root, bench_dir, workdir):
    src = os.path.join(bench_dir, tb + ".sv")
    if not os.path.isfile(src):
        raise RunError(f"{src} not found")
    vvp = os.path.join(workdir, tb + ".vvp")
    if os.path.exists(vvp):
        os.remove(vvp)
    cmd = ["iverilog", "-g2012", "-o", vvp, "-s", tb] + sources(root) + [src]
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
    return parse(sim.stdout + sim.stderr, tb)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR") or "build/fsm")
    ap.add_argument("--bench-dir", default="bench/fsm")
    args = ap.parse_args(argv)
    root = os.getcwd()
    workdir = os.path.abspath(args.workdir)
    bench_dir = os.path.abspath(args.bench_dir)
    os.makedirs(workdir, exist_ok=True)

    failures = unknown = 0
    counts = {}
    failed_checks = []
    try:
        for tb in TESTBENCHES:
            results, checks, fails, errors, unread = run_tb(tb, root, bench_dir, workdir)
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
