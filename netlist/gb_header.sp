* gb_header: periphery header
.include gb_gates.sp
.subckt gb_header HDR_EN VDDP VDD VSS
* break-before-make: G falls only once DIS is low, and DIS rises only once G is high
* G = NAND(HDR_EN, !DIS): strong pull-up turns the header off at once; the pull-down NMOS
* are long (L = 0.5 um) so G falls over a few ns and limits the inrush into VDDP's decap
xg HDR_EN disb G VDD VSS gb_nand2 wn=0.42 wp=2.0 l=0.5
xgi G gb VDD VSS gb_inv
* DIS = NOR(HDR_EN, !G)
xd HDR_EN gb DIS VDD VSS gb_nor2
xdi DIS disb VDD VSS gb_inv
* header: 12 x 10 um at L = 0.3 um, about 32 ohm at tt for the cycle-average
* periphery current (6 x 10 um, 64 ohm, let VDDP sag 60 mV through a read at tt, access
* bench, schematic); L above minimum cuts its off current at ff_hot
xh1 VDDP G VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.3 ad=2.9 as=2.9 pd=20.6 ps=20.6
xh2 VDDP G VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.3 ad=2.9 as=2.9 pd=20.6 ps=20.6
xh3 VDDP G VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.3 ad=2.9 as=2.9 pd=20.6 ps=20.6
xh4 VDDP G VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.3 ad=2.9 as=2.9 pd=20.6 ps=20.6
xh5 VDDP G VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.3 ad=2.9 as=2.9 pd=20.6 ps=20.6
xh6 VDDP G VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.3 ad=2.9 as=2.9 pd=20.6 ps=20.6
xh7 VDDP G VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.3 ad=2.9 as=2.9 pd=20.6 ps=20.6
xh8 VDDP G VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.3 ad=2.9 as=2.9 pd=20.6 ps=20.6
xh9 VDDP G VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.3 ad=2.9 as=2.9 pd=20.6 ps=20.6
xh10 VDDP G VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.3 ad=2.9 as=2.9 pd=20.6 ps=20.6
xh11 VDDP G VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.3 ad=2.9 as=2.9 pd=20.6 ps=20.6
xh12 VDDP G VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.3 ad=2.9 as=2.9 pd=20.6 ps=20.6
* VDDP discharge in SLEEP: 2 um takes the rail and its 4.4 pF below 0.1 VDD in about 30 ns
xdis VDDP DIS VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MOS decoupling on VDDP: 16 x (16 x 2 um) NMOS gates, about 4.4 pF, carry the access peaks.
* L = 2 um keeps the channel's RC near 10 ps, so the caps act within an edge
* (0.85 pF at L = 5 let VDDP dip 150 mV at an access edge at tt, march bench, schematic)
xdc1 VSS VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
xdc2 VSS VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
xdc3 VSS VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
xdc4 VSS VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
xdc5 VSS VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
xdc6 VSS VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
xdc7 VSS VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
xdc8 VSS VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
xdc9 VSS VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
xdc10 VSS VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
xdc11 VSS VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
xdc12 VSS VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
xdc13 VSS VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
xdc14 VSS VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
xdc15 VSS VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
xdc16 VSS VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
.ends gb_header
