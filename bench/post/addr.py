"""addr post: bits read right in one part of the addr bench."""
import os
import sys
from gbwave import Wave, vdd, run_file, bits_correct, print_idle, gen_cases

NEEDED = ["v(clk)", "i(vsup)", "v(ready)"] + [f"v(dout{b})" for b in range(gen_cases.BITS)]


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
w = Wave(run_file("addr.dat"))   # a missing, empty, short-row or garbled table stops it
missing = [v for v in NEEDED if v not in w.v]
if missing:
    sys.exit(f"addr: addr.dat lacks {', '.join(missing)}")
supply = vdd()
if w.t[-1] < gen_cases.edge(case.n_edges - 1) * 1e-9:
    sys.exit(f"addr: the run ends at {w.t[-1]} s, before the last read's edge")
good, misses = bits_correct(w, reads, supply)
for m in misses:
    print("miss:", m)
print_idle(w, case.ready)
print(f"addr_bits_correct = {good}")
