* gb_sa: sense amplifier with MIM-held inputs
.subckt gb_sa ST SB SAE SAP_B SO_S SO_R VDDP VSS

* Precharge: 2 um brings a node from 0 to within 5 % of VDDP in 0.38 ns at ss_cold
* (1 um took 0.6 ns). Equaliser: 1 um, kept weaker than the precharge so the node at the
* rail dips only about 0.1 V as it shares, and the output on it does not rise.
xpst ST SAP_B VDDP VDDP sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpsb SB SAP_B VDDP VDDP sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpeq ST SAP_B SB VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Cross-coupled NMOS pair, the offset's main term: one 3 um x 0.3 um device has a Vth
* sigma of about 4.7 mV (6.7 mV for the pair; the layout draws each as two 1.5 um fingers).
* L = 0.3 is twice minimum for matching while gm/C still resolves 120 mV in about 0.25 ns
* at ss_cold.
xnst ST SB FOOT VSS sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnsb SB ST FOOT VSS sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
* Dummies of the drawn cross-quad, two a side in each row, both strips on the node beside them
xdst1 ST VSS ST VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.2175 as=0.2175 pd=1.79 ps=1.79
xdst2 ST VSS ST VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.2175 as=0.435 pd=1.79 ps=3.58
xdst3 ST VSS ST VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.2175 as=0.2175 pd=1.79 ps=1.79
xdst4 ST VSS ST VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.2175 as=0.435 pd=1.79 ps=3.58
xdsb1 SB VSS SB VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.2175 as=0.2175 pd=1.79 ps=1.79
xdsb2 SB VSS SB VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.2175 as=0.435 pd=1.79 ps=3.58
xdsb3 SB VSS SB VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.2175 as=0.2175 pd=1.79 ps=1.79
xdsb4 SB VSS SB VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.2175 as=0.435 pd=1.79 ps=3.58
* Foot: carries both sides' discharge current; wider than the pair so its drop stays small.
xnft FOOT SAE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Cross-coupled PMOS pair: off until a node has fallen by |Vtp|, so its mismatch enters
* after gain (PMOS Vth sigma from 5 to 15 mV moves the offset sigma by 0.1 mV); 2 um at
* minimum length lifts the latch's metastable point above the output inverters'
* switching point at every corner and returns the winning node to VDDP within the read.
xpst2 ST SB VDDP VDDP sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpsb2 SB ST VDDP VDDP sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Dummies of the drawn row D D A B D D B A D D with a strip on ST or SB. The outer ones,
* every terminal on VDDP, are left out.
xdpst1 ST VDDP VDDP VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.325 as=0.325 pd=1.65 ps=1.65
xdpst2 ST VDDP VDDP VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.325 as=0.325 pd=1.65 ps=1.65
xdpsb1 SB VDDP VDDP VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.325 as=0.325 pd=1.65 ps=1.65
xdpsb2 SB VDDP VDDP VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.325 as=0.325 pd=1.65 ps=1.65

* Hold capacitors, top plate (c0) on the node: 2.6 um x 2.6 um, about 15 fF each, holds
* the bitline level against the cut-off's charge injection while adding least to the
* bitline during the read window. Area mismatch is 0.17 % (sigma).
xcst ST VSS sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xcsb SB VSS sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6

* Output inverters, SO_R = !ST and SO_S = !SB, skewed low (NMOS 3 um against PMOS 1 um:
* switching point 0.76 V at tt, 0.70 V at ss_cold). The winning node's common-mode dip (to
* 1.3 V with 120 mV in) raises nothing, and a latch held at its metastable point (0.71 V at
* ss_cold, 0.83 V at tt) leaves both outputs under 0.6 V (ss_cold) or 0.1 V (tt). The 1 um
* PMOS raises gb_outbuf's input and 30 um of wire 10-90 % in 0.12 ns at tt.
xpor SO_R ST VDDP VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnor SO_R ST VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpos SO_S SB VDDP VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnos SO_S SB VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

.ends gb_sa
