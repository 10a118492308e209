"""march post: bits read right in one part."""
import os
from gbwave import Wave, vdd, run_file, bits_correct, print_idle, gen_cases

part = int(float(os.environ["SIGNOFF_PART"]))
case = gen_cases.march(part)
w = Wave(run_file("march.dat"))
supply = vdd()
good, misses = bits_correct(w, gen_cases.expected(case), supply)
for m in misses:
    print("miss:", m)
print_idle(w, case.ready)
print(f"bits_correct = {good}")
