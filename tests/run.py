#!/usr/bin/env python3
"""Unit test runner."""
import importlib.util
import os
import sys
import traceback

HERE = os.path.dirname(os.path.abspath(__file__))


def known_misses():
    path = os.path.join(HERE, "known_misses")
    out = {}
    with open(path) as f:
        for line in f:
            line = line.split("#", 1)[0].strip()
            if line:
                name, _, why = line.partition(" ")
                out[name] = why.strip()
    return out


def main():
    # A listed miss is printed and does not fail the run; any exception, SystemExit included,
    # is a failure.
    misses = known_misses()
    files = sorted(f for f in os.listdir(HERE) if f.startswith("test_") and f.endswith(".py"))
    if not files:
        print("no test files found")
        print("0 passed, 1 failed")
        return 1
    passed, failed, hard = 0, 0, 0
    seen = set()
    for fn in files:
        spec = importlib.util.spec_from_file_location(fn[:-3], os.path.join(HERE, fn))
        mod = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(mod)
        tests = [(n, getattr(mod, n)) for n in vars(mod) if n.startswith("test_")
                 and callable(getattr(mod, n))]
        for name, fn_ in tests:
            full = f"{fn[:-3]}.{name}"
            seen.add(full)
            try:
                fn_()
            except BaseException as e:  # SystemExit from a measurement counts as a failure
                failed += 1
                if full in misses:
                    print(f"MISS {full} (listed: {misses[full]}): {type(e).__name__}: {e}")
                else:
                    hard += 1
                    print(f"FAIL {full}: {type(e).__name__}: {e}")
                    traceback.print_exc(limit=3, file=sys.stdout)
                continue
            passed += 1
            print(f"ok   {full}" + ("  (listed as a miss, now passes)" if full in misses else ""))
    for name in sorted(set(misses) - seen):
        print(f"FAIL known_misses names {name}, which is no test")
        failed += 1
        hard += 1
    print(f"{passed} passed, {failed} failed")
    return 1 if hard else 0


if __name__ == "__main__":
    sys.exit(main())
