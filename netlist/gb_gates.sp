* gb_gates: static CMOS gates

* inverter
.subckt gb_inv A Y VDD VSS wn=0.42 wp=0.84 l=0.15
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends gb_inv

* 2-input NAND: series NMOS (A at the output), parallel PMOS
.subckt gb_nand2 A B Y VDD VSS wn=0.84 wp=0.84 l=0.15
xpa Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xna Y A n1 VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb n1 B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends gb_nand2

* 3-input NAND
.subckt gb_nand3 A B C Y VDD VSS wn=1.26 wp=0.84 l=0.15
xpa Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpc Y C VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xna Y A n1 VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb n1 B n2 VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnc n2 C VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends gb_nand3

* 2-input NOR: parallel NMOS, series PMOS
.subckt gb_nor2 A B Y VDD VSS wn=0.42 wp=1.68 l=0.15
xpa n1 A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb Y B n1 VDD sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xna Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb Y B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends gb_nor2

* AND-OR-invert, Y = !(C | (A & B))
.subckt gb_aoi21 A B C Y VDD VSS wn=0.84 wp=1.68 l=0.15
xpa n1 A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb n1 B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpc Y C n1 VDD sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xna Y A n2 VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb n2 B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnc Y C VSS VSS sky130_fd_pr__nfet_01v8 w={0.5*wn} l={l} ad={0.145*wn} as={0.145*wn} pd={wn+0.58} ps={wn+0.58}
.ends gb_aoi21

* tristate inverter, Y = !A while EN = 1 (ENB = 0); A meets gates only
.subckt gb_tinv A EN ENB Y VDD VSS wn=0.42 wp=0.84 l=0.15
xpa n1 A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpe Y ENB n1 VDD sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xne Y EN n2 VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xna n2 A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends gb_tinv
