* gb_timing: self-timed access chain
.include gb_gates.sp
.subckt gb_timing CLK EN RW RWN A0 A0N PRE_F CLKI PRE_B SAP_B WLEN RSEL_B0 RSEL_B1
+ WSEL0 WSEL1 SAE VDDP VSS

* clock buffer: the pin sees one small gate; CLKI drives gb_inreg's clock inverters and the one-shot
xck1 CLK ckb VDDP VSS gb_inv wn=0.84 wp=1.68
xck2 ckb CLKI VDDP VSS gb_inv wn=1.68 wp=3.36
* CLKI runs 60 um to gb_inreg on met1 (about 0.15 fF/um)
cclki CLKI VSS 9f

* one-shot: S_B low for five slow inverter delays after each CLK rise (about 0.35 ns at tt,
* 0.5 ns at ss_cold), long enough to flip the ACT latch at every corner and well inside the
* chain's 1.6 ns (a three-inverter pulse of 0.3 ns failed to set it at ss_cold, access bench)
xos1 CLKI os1 VDDP VSS gb_inv l=0.3 wp=1.2
xos2 os1 os2 VDDP VSS gb_inv l=0.3 wp=1.2
xos3 os2 os3 VDDP VSS gb_inv l=0.3 wp=1.2
xos4 os3 os4 VDDP VSS gb_inv l=0.3 wp=1.2
xos5 os4 os5 VDDP VSS gb_inv l=0.3 wp=1.2
xos6 CLKI os5 s_b VDDP VSS gb_nand2
* ACT set/reset latch of two NAND2: set by S_B, reset by the end tap d6. The latch node
* act_l carries only its own feedback and one inverter; ACT is buffered to its nine loads
xact1 s_b actb act_l VDDP VSS gb_nand2
xact2 r_b act_l actb VDDP VSS gb_nand2
xactb1 act_l act_n VDDP VSS gb_inv
xactb2 act_n act VDDP VSS gb_inv wn=1.26 wp=2.52
xrst c22 r_b VDDP VSS gb_inv

* enables: every control is gated by ENA = EN & !PRE_F, so an edge with EN low is no access
xpf PRE_F pfb VDDP VSS gb_inv
xena1 EN pfb enab VDDP VSS gb_nand2
xena2 enab ena VDDP VSS gb_inv wn=0.84 wp=1.68
xenr1 ena RW enrb VDDP VSS gb_nand2
xenr2 enrb enr VDDP VSS gb_inv
xenw1 ena RWN enwb VDDP VSS gb_nand2
xenw2 enwb enw VDDP VSS gb_inv
xew01 enw A0N ew0b VDDP VSS gb_nand2
xew02 ew0b ew0 VDDP VSS gb_inv
xew11 enw A0 ew1b VDDP VSS gb_nand2
xew12 ew1b ew1 VDDP VSS gb_inv

* delay chain: 22 inverters at L = 0.3 um (72 ps each at tt, so few devices). Taps at c(2k):
* d1 = c4 WL on, d2 = c10 read cut-off, d3 = c14 SAE on, d4 = d5 = c20 SAE off and write end,
* d6 = c22 ACT reset.
* The write window (d1 to d5, about 1.5 ns at tt) is over twice the read window (d1 to d2).
xc0a act_n c0 VDDP VSS gb_inv wn=0.84 wp=1.68
xc1 c0 c1 VDDP VSS gb_inv l=0.3 wp=1.2
xc2 c1 c2 VDDP VSS gb_inv l=0.3 wp=1.2
xc3 c2 c3 VDDP VSS gb_inv l=0.3 wp=1.2
xc4 c3 c4 VDDP VSS gb_inv l=0.3 wp=1.2
xc5 c4 c5 VDDP VSS gb_inv l=0.3 wp=1.2
xc6 c5 c6 VDDP VSS gb_inv l=0.3 wp=1.2
xc7 c6 c7 VDDP VSS gb_inv l=0.3 wp=1.2
xc8 c7 c8 VDDP VSS gb_inv l=0.3 wp=1.2
xc9 c8 c9 VDDP VSS gb_inv l=0.3 wp=1.2
xc10 c9 c10 VDDP VSS gb_inv l=0.3 wp=1.2
xc11 c10 c11 VDDP VSS gb_inv l=0.3 wp=1.2
xc12 c11 c12 VDDP VSS gb_inv l=0.3 wp=1.2
xc13 c12 c13 VDDP VSS gb_inv l=0.3 wp=1.2
xc14 c13 c14 VDDP VSS gb_inv l=0.3 wp=1.2
xc15 c14 c15 VDDP VSS gb_inv l=0.3 wp=1.2
xc16 c15 c16 VDDP VSS gb_inv l=0.3 wp=1.2
xc17 c16 c17 VDDP VSS gb_inv l=0.3 wp=1.2
xc18 c17 c18 VDDP VSS gb_inv l=0.3 wp=1.2
xc19 c18 c19 VDDP VSS gb_inv l=0.3 wp=1.2
xc20 c19 c20 VDDP VSS gb_inv l=0.3 wp=1.2
xc21 c20 c21 VDDP VSS gb_inv l=0.3 wp=1.2
xc22 c21 c22 VDDP VSS gb_inv l=0.3 wp=1.2

* PRE_B = ACT & ENA: bitline precharge off for the access. Driver for 48 PMOS gates
* (3 per column, 16 columns) and 110 um of met1 across the array (16 fF)
xpr1 act ena prb_b VDDP VSS gb_nand2
xpr2 prb_b PRE_B VDDP VSS gb_inv wn=2 wp=4
cpreb PRE_B VSS 16f
* SAP_B = ACT & ENA & RW: SA precharge off for a read; 24 PMOS gates, 100 um (15 fF)
xsp1 act enr spb_b VDDP VSS gb_nand2
xsp2 spb_b SAP_B VDDP VSS gb_inv wn=1 wp=2
csapb SAP_B VSS 15f

* WLEN = ENA & d1 & !(RW ? d2 : d5): the read or the write wordline window
xwm1 RW c10 wma VDDP VSS gb_nand2
xwm2 RWN c20 wmb VDDP VSS gb_nand2
xwm3 wma wmb wmx VDDP VSS gb_nand2
xwm4 wmx wmxb VDDP VSS gb_inv
xwl1 ena c4 wmxb wlen_b VDDP VSS gb_nand3
* WLEN drives 16 NAND3 inputs in gb_rowdec and 40 um of met1 (6 fF)
xwl2 wlen_b WLEN VDDP VSS gb_inv wn=1.5 wp=3
cwlen WLEN VSS 6f

* SAE = ENA & RW & d3 & !d4: the SA foot pulse, 8 foot NMOS and 100 um of met1 (15 fF)
xsa1 enr c14 c21 sae_b VDDP VSS gb_nand3
xsa2 sae_b SAE VDDP VSS gb_inv wn=2 wp=4
csae SAE VSS 15f

* WSEL[h] = ENA & !RW & (A0 == h) & d1 & !d5. It opens with the WL window, once the sampled
* RW and A0 have settled: gated by ACT, the last cycle's write select pulsed at the start of
* the next access and pulled a bitline down before a read. Its driver leads the WL by a gate.
xws01 ew0 c4 c21 ws0_b VDDP VSS gb_nand3
xws02 ws0_b WSEL0 VDDP VSS gb_inv wn=1.5 wp=3
cwsel0 WSEL0 VSS 15f
xws11 ew1 c4 c21 ws1_b VDDP VSS gb_nand3
xws12 ws1_b WSEL1 VDDP VSS gb_inv wn=1.5 wp=3
cwsel1 WSEL1 VSS 15f

* RSEL_B[h] = ENA & (d2 | ACT & !(RW & A0 == h)): the unselected column (and both in a
* write) is cut off from the SA for the whole access; the selected one at d2. Both reopen
* only when d2 falls, one cut-off window after ACT falls and the SA nodes are precharged.
xrs01 RW A0N u0 VDDP VSS gb_nand2
xrs02 act u0 c10 z0b VDDP VSS gb_aoi21
xrs03 z0b z0 VDDP VSS gb_inv
xrs04 ena z0 rs0_b VDDP VSS gb_nand2
xrs05 rs0_b RSEL_B0 VDDP VSS gb_inv wn=1.5 wp=3
crselb0 RSEL_B0 VSS 15f
xrs11 RW A0 u1 VDDP VSS gb_nand2
xrs12 act u1 c10 z1b VDDP VSS gb_aoi21
xrs13 z1b z1 VDDP VSS gb_inv
xrs14 ena z1 rs1_b VDDP VSS gb_nand2
xrs15 rs1_b RSEL_B1 VDDP VSS gb_inv wn=1.5 wp=3
crselb1 RSEL_B1 VSS 15f
.ends gb_timing
