* gb_wdrv: write driver of one bit, shared by both columns of the bit. The sampled data bit
* QD drives two inverters: DB = !QD, D = QD, onto the write lines; the NMOS passes in
* gb_colmux (gate WSEL[h]) are the write mux. Writing a 0 on a side pulls its bitline to VSS
* through the driver's NMOS and the pass in series: 1.0 um each discharges 25 fF in about
* 0.2 ns at tt. Supply VDDP. QD meets only gates.
.subckt gb_wdrv QD D DB VDDP VSS
xp1 DB QD VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1 DB QD VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 D DB VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 D DB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends gb_wdrv
