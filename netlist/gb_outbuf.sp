* gb_outbuf: output stage of one bit, always on (VDD). The SA's two outputs, both low until
* the latch resolves, set (SO_S) or reset (SO_R) a NOR latch: there is no timed enable, so
* DOUT waits for the SA however slow the corner (DR-2). CLAMP forces both inputs low while
* the periphery is off or ramping (the SA outputs are on VDDP), so the latch, and DOUT,
* hold the last word read through sleep (DR-8).
.include gb_gates.sp
.subckt gb_outbuf SO_S SO_R CLAMP DOUT VDD VSS
* input isolation: minimum NMOS, they only hold an undriven node at VSS
xis SO_S CLAMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xir SO_R CLAMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* set/reset latch: q = NOR(SO_R, qb), qb = NOR(SO_S, q); minimum NOR2 (input 3 fF to the SA)
xnq SO_R qb q VDD VSS gb_nor2
xnqb SO_S q qb VDD VSS gb_nor2
* DOUT = q through one inverter from qb: drives 10 fF of wire and a flop's D pin in 0.1 ns
xdrv qb DOUT VDD VSS gb_inv wn=1.0 wp=2.0
.ends gb_outbuf
