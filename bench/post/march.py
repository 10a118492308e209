"""march post: bits read right in one part of the march (128 a part)."""
import os
from gbwave import Wave, vdd, run_file, bits_correct, ns, gen_cases

part = int(float(os.environ["SIGNOFF_PART"]))
case = gen_cases.march(part)
w = Wave(run_file("march.dat"))
supply = vdd()
good, misses = bits_correct(w, gen_cases.expected(case), supply)
for m in misses:
    print("miss:", m)
# DR-3: the VDD current of the idle cycle before the first access (cells set by .ic):
# static, in CLK's low phase once the access chain has settled (the chain runs on every
# edge, EN or not), and the cycle's average with its clock edges and chain
k = case.ready
static = w.average("i(vsup)", ns(k - 1) + 5.5e-9, ns(k) - 0.5e-9)
cycle = w.average("i(vsup)", ns(k - 1), ns(k) - 0.2e-9)
print(f"idle_static_vdd_ua = {-static * 1e6:.3f}")
print(f"idle_cycle_vdd_ua = {-cycle * 1e6:.3f}")
print(f"bits_correct = {good}")
