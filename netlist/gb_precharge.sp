* gb_precharge: bitline precharge and equaliser
.subckt gb_precharge BL BLB PRE_B VDDP
* 0.84 um restores a written bitline (about 25 fF) to 5 % of VDDP in about 0.2 ns at tt
xpt BL PRE_B VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpb BLB PRE_B VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* equaliser: only evens out what the two pull-ups leave, so minimum width
xeq BL PRE_B BLB VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends gb_precharge
