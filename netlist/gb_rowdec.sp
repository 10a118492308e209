* gb_rowdec: row decoder and wordline clamps
.include gb_gates.sp
.subckt gb_rowdec QA1 QA1N QA2 QA2N QA3 QA3N QA4 QA4N WLEN CLAMP
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDP VDD VSS
* predecoders: each output drives 4 NAND3 inputs and 40 um of met1 (6 fF)
xp1n0 QA1N QA2N p1b0 VDDP VSS gb_nand2
xp1i0 p1b0 p1_0 VDDP VSS gb_inv wn=0.84 wp=1.68
cp1_0 p1_0 VSS 6f
xp1n1 QA1 QA2N p1b1 VDDP VSS gb_nand2
xp1i1 p1b1 p1_1 VDDP VSS gb_inv wn=0.84 wp=1.68
cp1_1 p1_1 VSS 6f
xp1n2 QA1N QA2 p1b2 VDDP VSS gb_nand2
xp1i2 p1b2 p1_2 VDDP VSS gb_inv wn=0.84 wp=1.68
cp1_2 p1_2 VSS 6f
xp1n3 QA1 QA2 p1b3 VDDP VSS gb_nand2
xp1i3 p1b3 p1_3 VDDP VSS gb_inv wn=0.84 wp=1.68
cp1_3 p1_3 VSS 6f
xp2n0 QA3N QA4N p2b0 VDDP VSS gb_nand2
xp2i0 p2b0 p2_0 VDDP VSS gb_inv wn=0.84 wp=1.68
cp2_0 p2_0 VSS 6f
xp2n1 QA3 QA4N p2b1 VDDP VSS gb_nand2
xp2i1 p2b1 p2_1 VDDP VSS gb_inv wn=0.84 wp=1.68
cp2_1 p2_1 VSS 6f
xp2n2 QA3N QA4 p2b2 VDDP VSS gb_nand2
xp2i2 p2b2 p2_2 VDDP VSS gb_inv wn=0.84 wp=1.68
cp2_2 p2_2 VSS 6f
xp2n3 QA3 QA4 p2b3 VDDP VSS gb_nand2
xp2i3 p2b3 p2_3 VDDP VSS gb_inv wn=0.84 wp=1.68
cp2_3 p2_3 VSS 6f
* Clamp buffer on VDD, so the clamps hold every wordline while VDDP is off or ramping
xcl1 CLAMP clampb VDD VSS gb_inv
xcl2 clampb clampi VDD VSS gb_inv wn=0.84 wp=1.68
* rows: NAND3 (WLEN nearest the output, the last to arrive), then the driver.
* WL load: 32 access gates (0.42/0.15) and 110 um of poly strapped in met1 (about 35 fF);
* driver 2.5/1.0 raises it in about 0.1 ns at tt. Clamp 0.84 um: holds the WL at VSS
* against a driver that powers up undefined while VDDP ramps under CLAMP.
xn0 WLEN p2_0 p1_0 wlb0 VDDP VSS gb_nand3
xd0 wlb0 WL0 VDDP VSS gb_inv wn=1.0 wp=2.5
cwl0 WL0 VSS 15f
xc0 WL0 clampi VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn1 WLEN p2_0 p1_1 wlb1 VDDP VSS gb_nand3
xd1 wlb1 WL1 VDDP VSS gb_inv wn=1.0 wp=2.5
cwl1 WL1 VSS 15f
xc1 WL1 clampi VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn2 WLEN p2_0 p1_2 wlb2 VDDP VSS gb_nand3
xd2 wlb2 WL2 VDDP VSS gb_inv wn=1.0 wp=2.5
cwl2 WL2 VSS 15f
xc2 WL2 clampi VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn3 WLEN p2_0 p1_3 wlb3 VDDP VSS gb_nand3
xd3 wlb3 WL3 VDDP VSS gb_inv wn=1.0 wp=2.5
cwl3 WL3 VSS 15f
xc3 WL3 clampi VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn4 WLEN p2_1 p1_0 wlb4 VDDP VSS gb_nand3
xd4 wlb4 WL4 VDDP VSS gb_inv wn=1.0 wp=2.5
cwl4 WL4 VSS 15f
xc4 WL4 clampi VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn5 WLEN p2_1 p1_1 wlb5 VDDP VSS gb_nand3
xd5 wlb5 WL5 VDDP VSS gb_inv wn=1.0 wp=2.5
cwl5 WL5 VSS 15f
xc5 WL5 clampi VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn6 WLEN p2_1 p1_2 wlb6 VDDP VSS gb_nand3
xd6 wlb6 WL6 VDDP VSS gb_inv wn=1.0 wp=2.5
cwl6 WL6 VSS 15f
xc6 WL6 clampi VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn7 WLEN p2_1 p1_3 wlb7 VDDP VSS gb_nand3
xd7 wlb7 WL7 VDDP VSS gb_inv wn=1.0 wp=2.5
cwl7 WL7 VSS 15f
xc7 WL7 clampi VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn8 WLEN p2_2 p1_0 wlb8 VDDP VSS gb_nand3
xd8 wlb8 WL8 VDDP VSS gb_inv wn=1.0 wp=2.5
cwl8 WL8 VSS 15f
xc8 WL8 clampi VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn9 WLEN p2_2 p1_1 wlb9 VDDP VSS gb_nand3
xd9 wlb9 WL9 VDDP VSS gb_inv wn=1.0 wp=2.5
cwl9 WL9 VSS 15f
xc9 WL9 clampi VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn10 WLEN p2_2 p1_2 wlb10 VDDP VSS gb_nand3
xd10 wlb10 WL10 VDDP VSS gb_inv wn=1.0 wp=2.5
cwl10 WL10 VSS 15f
xc10 WL10 clampi VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn11 WLEN p2_2 p1_3 wlb11 VDDP VSS gb_nand3
xd11 wlb11 WL11 VDDP VSS gb_inv wn=1.0 wp=2.5
cwl11 WL11 VSS 15f
xc11 WL11 clampi VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn12 WLEN p2_3 p1_0 wlb12 VDDP VSS gb_nand3
xd12 wlb12 WL12 VDDP VSS gb_inv wn=1.0 wp=2.5
cwl12 WL12 VSS 15f
xc12 WL12 clampi VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn13 WLEN p2_3 p1_1 wlb13 VDDP VSS gb_nand3
xd13 wlb13 WL13 VDDP VSS gb_inv wn=1.0 wp=2.5
cwl13 WL13 VSS 15f
xc13 WL13 clampi VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn14 WLEN p2_3 p1_2 wlb14 VDDP VSS gb_nand3
xd14 wlb14 WL14 VDDP VSS gb_inv wn=1.0 wp=2.5
cwl14 WL14 VSS 15f
xc14 WL14 clampi VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn15 WLEN p2_3 p1_3 wlb15 VDDP VSS gb_nand3
xd15 wlb15 WL15 VDDP VSS gb_inv wn=1.0 wp=2.5
cwl15 WL15 VSS 15f
xc15 WL15 clampi VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends gb_rowdec
