* gb_half: half a 6T bitcell
.subckt gb_half IN OUT BL WL VDD VSS
* pull-up: minimum width, a p-channel weaker than the access nfet, so the write driver
* pulling BL to 0 overrides it (static write trip 0.43 V at fs_hot); L = 0.2 um cuts its
* off current at ff_hot about ten times (the cell's main leakage) for about 10 mV of SNM
xpu OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pull-down: cell ratio (W/L pd)/(W/L ax) = 0.96/0.42 = 2.3 holds the read bump on a 0 node
* to 0.10-0.19 V: read SNM 307 mV for the worst of 30 samples at the worst corner, sf_cold
* (rsnm bench, schematic)
xpd OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.96 l=0.15 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
* access: minimum width and length, the shortest device for read current into the bitline
* (86 uA at fs_hot, the weakest corner); it sets the cell ratio above
xax BL WL OUT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends gb_half
