* gb_precharge: bitline precharge and equaliser of one column, gate PRE_B (low = precharge).
* Supply VDDP. Sized to restore a written bitline (about 25 fF from 0 V) to within 5% of
* VDDP in well under the precharge phase (0.84 um: about 0.2 ns at tt).
.subckt gb_precharge BL BLB PRE_B VDDP
xpt BL PRE_B VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpb BLB PRE_B VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* equaliser: only evens out what the two pull-ups leave, so minimum width
xeq BL PRE_B BLB VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends gb_precharge
