* gb_wdrv: write driver of one bit
.subckt gb_wdrv QD D DB VDDP VSS
* 1 um in series with the 1 um write pass discharges a 25 fF bitline in about 0.2 ns at tt
xp1 DB QD VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1 DB QD VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 D DB VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 D DB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends gb_wdrv
