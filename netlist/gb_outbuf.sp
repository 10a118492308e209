* gb_outbuf: output latch and driver
.subckt gb_outbuf SO_S SO_R CLAMP DOUT VDD VSS
* Always on (VDD): the latch holds DOUT through power-down. There is no timed enable, so DOUT
* waits for the SA however slow the corner.
* input isolation: minimum NMOS, they only hold an undriven node at VSS
xis SO_S CLAMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xir SO_R CLAMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Hazard: a pfet_01v8 at L = 0.15 um leaks about 116 nA/um at ff_hot, 32 times more than at
* L = 0.18 um. Every p-channel that is off while the latch holds is at L = 0.18 um, widened
* 1.3 times to keep its drive at ss_cold. The SO-gated p-channels are on and stay minimum.
* set/reset latch: q = NOR(SO_R, qb), qb = NOR(SO_S, q). The SO-gated n-channels at 0.84 um
* pull q and qb down against the longer feedback p-channels' gates; the SO-gated p-channels
* minimum (input about 3.5 fF to the SA)
xnq_pa nq SO_R VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnq_pb q qb nq VDD sky130_fd_pr__pfet_01v8 w=2.2 l=0.18 ad=0.638 as=0.638 pd=4.98 ps=4.98
xnq_na q SO_R VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnq_nb q qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnqb_pa nqb SO_S VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnqb_pb qb q nqb VDD sky130_fd_pr__pfet_01v8 w=2.2 l=0.18 ad=0.638 as=0.638 pd=4.98 ps=4.98
xnqb_na qb SO_S VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnqb_nb qb q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* DOUT = q through one inverter from qb: drives 10 fF of wire and a flop's D pin in 0.1 ns
xdrv_p DOUT qb VDD VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.18 ad=0.754 as=0.754 pd=5.78 ps=5.78
xdrv_n DOUT qb VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends gb_outbuf
