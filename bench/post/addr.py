"""addr post: bits read right in one part of the addr bench (128 a part, 16 words of 8 bits).

Reads the run's addr.dat (wrdata, one header line of vector names, then rows of numbers);
fails with a message on a missing, empty or garbled file, or on a missing vector.
"""
import os
import sys
from gbwave import Wave, vdd, run_file, bits_correct, print_idle, gen_cases

NEEDED = ["v(clk)", "i(vsup)", "v(ready)"] + [f"v(dout{b})" for b in range(gen_cases.BITS)]


def check_table(path):
    """The table must exist, have a header naming every vector used, and rows of as many
    numbers as the header has names."""
    if not os.path.isfile(path):
        sys.exit(f"addr: {path} is missing (the deck's wrdata did not run)")
    with open(path) as f:
        head = f.readline().split()
        n = 0
        for i, ln in enumerate(f, start=2):
            if not ln.strip():
                continue
            cells = ln.split()
            if len(cells) != len(head):
                sys.exit(f"addr: {path} line {i}: {len(cells)} fields, the header has {len(head)}")
            try:
                [float(c) for c in cells]
            except ValueError:
                sys.exit(f"addr: {path} line {i}: not a row of numbers")
            n += 1
    if not head or n == 0:
        sys.exit(f"addr: {path} is empty")
    missing = [v for v in NEEDED if v not in [h.lower() for h in head]]
    if missing:
        sys.exit(f"addr: {path} lacks {', '.join(missing)}")


part = os.environ.get("SIGNOFF_PART")
if part is None:
    sys.exit("addr: SIGNOFF_PART is not set")
part = int(float(part))
if not 0 <= part < gen_cases.ADDR_PARTS:
    sys.exit(f"addr: part {part} is not one of 0..{gen_cases.ADDR_PARTS - 1}")
case = gen_cases.addr(part)
reads = gen_cases.expected(case)
if len(reads) != 16:
    sys.exit(f"addr: the case has {len(reads)} reads, not 16")
path = run_file("addr.dat")
check_table(path)
w = Wave(path)
supply = vdd()
if w.t[-1] < gen_cases.edge(case.n_edges - 1) * 1e-9:
    sys.exit(f"addr: the run ends at {w.t[-1]} s, before the last read's edge")
good, misses = bits_correct(w, reads, supply)
for m in misses:
    print("miss:", m)
print_idle(w, case.ready)
print(f"addr_bits_correct = {good}")
