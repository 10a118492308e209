* access: gurnard-bank whole macro, read access and the bitline differential at SAE.
* The far row (row 15: words 30 and 31), both halves, 0x00 and 0xFF, each read right after
* a write of the opposite data to the same columns, with the other cells of the columns
* holding the opposite data (tests/cases/access.sp). DOUT alternates, so every bit moves
* on each read. bench/post/access.py measures, for each read, CLK 50% to the last DOUT
* bit's last entry into its valid band (90% of VDD for a one, 10% for a zero, held to the
* next edge; access_ns, the worst read; steps of 20 ps at most through each read window),
* ST - SB when SAE crosses 10% of VDDP (dv_sae_mv, the worst bit and read: the SA's held
* nodes, which the bitline_dv row reads), BL - BLB at the same instant (bl_dv_sae_mv: half
* 0's bitlines are gb_slice's xs<b>.bl/.blb, half 1's gb_column's, gb_core's
* bl1_<b>/blb1_<b>), each half apart, the SA output to DOUT time and the worst 100 ps
* average of VDD - VDDP.
* gb_core on transistors (gb_slice as signoff hands it over: its extraction), gb_ctrl
* co-simulated.
.include $ROOT/netlist/gb_core.sp
.include $ROOT/bench/inc/gb_ctrl_cosim.sp
* gb_ctrl's output delay: a fast flop's clock-to-Q, the hold race of READY at its worst
.param ctrl_tcq=0.2n
.include $ROOT/bench/inc/macro.sp
* gb_ctrl, co-simulated (Icarus through d_cosim); its outputs reach gb_core through its own
* output drivers (sky130_fd_sc_hd__buf_2 on VDD) inside the wrapper.
xctrl pd clk ready clamp pre_f hdr_en vdd 0 gb_ctrl_cosim tcq={ctrl_tcq}
.include $ROOT/tests/cases/access.sp
.save v(clk) v(vdd) i(vsup) v(ready) v(xcore.vddp) v(xcore.sae) v(dout0) v(dout1) v(dout2)
+ v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(xcore.xs0.st) v(xcore.xs0.sb)
+ v(xcore.so_s0) v(xcore.so_r0) v(xcore.xs0.bl) v(xcore.xs0.blb) v(xcore.bl1_0)
+ v(xcore.blb1_0) v(xcore.xs1.st) v(xcore.xs1.sb) v(xcore.so_s1) v(xcore.so_r1)
+ v(xcore.xs1.bl) v(xcore.xs1.blb) v(xcore.bl1_1) v(xcore.blb1_1) v(xcore.xs2.st)
+ v(xcore.xs2.sb) v(xcore.so_s2) v(xcore.so_r2) v(xcore.xs2.bl) v(xcore.xs2.blb)
+ v(xcore.bl1_2) v(xcore.blb1_2) v(xcore.xs3.st) v(xcore.xs3.sb) v(xcore.so_s3)
+ v(xcore.so_r3) v(xcore.xs3.bl) v(xcore.xs3.blb) v(xcore.bl1_3) v(xcore.blb1_3)
+ v(xcore.xs4.st) v(xcore.xs4.sb) v(xcore.so_s4) v(xcore.so_r4) v(xcore.xs4.bl)
+ v(xcore.xs4.blb) v(xcore.bl1_4) v(xcore.blb1_4) v(xcore.xs5.st) v(xcore.xs5.sb)
+ v(xcore.so_s5) v(xcore.so_r5) v(xcore.xs5.bl) v(xcore.xs5.blb) v(xcore.bl1_5)
+ v(xcore.blb1_5) v(xcore.xs6.st) v(xcore.xs6.sb) v(xcore.so_s6) v(xcore.so_r6)
+ v(xcore.xs6.bl) v(xcore.xs6.blb) v(xcore.bl1_6) v(xcore.blb1_6) v(xcore.xs7.st)
+ v(xcore.xs7.sb) v(xcore.so_s7) v(xcore.so_r7) v(xcore.xs7.bl) v(xcore.xs7.blb)
+ v(xcore.bl1_7) v(xcore.blb1_7)
* KLU: the sparse solver for this large transient (not for .noise, which it breaks)
.option klu
.control
set wr_singlescale
set wr_vecnames
* XSPICE devices make ngspice tighten trtol to 1 for the whole circuit; restore its default
set xtrtol=7
* uic: no operating point; every cell, the supply and the header start from the .ic of the
* generated case (an operating point of the whole array is slow and may leave cells metastable)
tran 0.05n $&t_stop 0 0.1n uic
wrdata access.dat v(clk) v(vdd) i(vsup) v(ready) v(xcore.vddp) v(xcore.sae) v(dout0)
+ v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(xcore.xs0.st)
+ v(xcore.xs0.sb) v(xcore.so_s0) v(xcore.so_r0) v(xcore.xs0.bl) v(xcore.xs0.blb)
+ v(xcore.bl1_0) v(xcore.blb1_0) v(xcore.xs1.st) v(xcore.xs1.sb) v(xcore.so_s1)
+ v(xcore.so_r1) v(xcore.xs1.bl) v(xcore.xs1.blb) v(xcore.bl1_1) v(xcore.blb1_1)
+ v(xcore.xs2.st) v(xcore.xs2.sb) v(xcore.so_s2) v(xcore.so_r2) v(xcore.xs2.bl)
+ v(xcore.xs2.blb) v(xcore.bl1_2) v(xcore.blb1_2) v(xcore.xs3.st) v(xcore.xs3.sb)
+ v(xcore.so_s3) v(xcore.so_r3) v(xcore.xs3.bl) v(xcore.xs3.blb) v(xcore.bl1_3)
+ v(xcore.blb1_3) v(xcore.xs4.st) v(xcore.xs4.sb) v(xcore.so_s4) v(xcore.so_r4)
+ v(xcore.xs4.bl) v(xcore.xs4.blb) v(xcore.bl1_4) v(xcore.blb1_4) v(xcore.xs5.st)
+ v(xcore.xs5.sb) v(xcore.so_s5) v(xcore.so_r5) v(xcore.xs5.bl) v(xcore.xs5.blb)
+ v(xcore.bl1_5) v(xcore.blb1_5) v(xcore.xs6.st) v(xcore.xs6.sb) v(xcore.so_s6)
+ v(xcore.so_r6) v(xcore.xs6.bl) v(xcore.xs6.blb) v(xcore.bl1_6) v(xcore.blb1_6)
+ v(xcore.xs7.st) v(xcore.xs7.sb) v(xcore.so_s7) v(xcore.so_r7) v(xcore.xs7.bl)
+ v(xcore.xs7.blb) v(xcore.bl1_7) v(xcore.blb1_7)
.endc
.end
