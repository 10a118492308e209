* access: read access and bitline differential, whole macro
.include $ROOT/netlist/gb_core.sp
.include $ROOT/bench/inc/gb_ctrl_cosim.sp
* gb_ctrl's output delay: a fast flop's clock-to-Q, the hold race of READY at its worst
.param ctrl_tcq=0.2n
.include $ROOT/bench/inc/macro.sp
* gb_ctrl co-simulated in Icarus, through its own output buffers on VDD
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
* uic: start from the case's .ic, because an operating point of the whole array is slow and
* may leave cells metastable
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
