* sleep_phase: PD setup and wake phases, whole macro
.include $ROOT/netlist/gb_core.sp
.include $ROOT/bench/inc/gb_ctrl_cosim.sp
* gb_ctrl's output delay: a slow flop's (dfrtp_1 at ss, 1.62 V, -40 C: 0.6-0.7 ns), so PD's
* path to READY, CLAMP and PRE_F is at its longest against its setup time
.param ctrl_tcq=0.7n
.include $ROOT/bench/inc/macro.sp
* gb_ctrl co-simulated in Icarus, through its own output buffers on VDD
xctrl pd clk ready clamp pre_f hdr_en vdd 0 gb_ctrl_cosim tcq={ctrl_tcq}
.include $ROOT/tests/cases/sleep_phase.sp
.save v(clk) v(pd) v(vdd) i(vsup) v(ready) v(clamp) v(pre_f) v(xcore.vddp) v(dout0) v(dout1)
+ v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5)
+ v(q6) v(q7) v(xcore.wl0) v(xcore.wl1) v(xcore.wl2) v(xcore.wl3) v(xcore.wl4) v(xcore.wl5)
+ v(xcore.wl6) v(xcore.wl7) v(xcore.wl8) v(xcore.wl9) v(xcore.wl10) v(xcore.wl11)
+ v(xcore.wl12) v(xcore.wl13) v(xcore.wl14) v(xcore.wl15) v(xcore.xs0.bl) v(xcore.xs0.blb)
+ v(xcore.bl1_0) v(xcore.blb1_0) v(xcore.xs1.bl) v(xcore.xs1.blb) v(xcore.bl1_1)
+ v(xcore.blb1_1) v(xcore.xs2.bl) v(xcore.xs2.blb) v(xcore.bl1_2) v(xcore.blb1_2)
+ v(xcore.xs3.bl) v(xcore.xs3.blb) v(xcore.bl1_3) v(xcore.blb1_3) v(xcore.xs4.bl)
+ v(xcore.xs4.blb) v(xcore.bl1_4) v(xcore.blb1_4) v(xcore.xs5.bl) v(xcore.xs5.blb)
+ v(xcore.bl1_5) v(xcore.blb1_5) v(xcore.xs6.bl) v(xcore.xs6.blb) v(xcore.bl1_6)
+ v(xcore.blb1_6) v(xcore.xs7.bl) v(xcore.xs7.blb) v(xcore.bl1_7) v(xcore.blb1_7)
* KLU: the sparse solver for this large transient (not for .noise, which it breaks)
.option klu
.control
set wr_singlescale
set wr_vecnames
* XSPICE devices make ngspice tighten trtol to 1 for the whole circuit; restore its default
set xtrtol=7
* uic: start from the case's .ic, because an operating point of the whole array is slow and
* may leave cells metastable
tran 0.1n $&t_stop 0 0.2n uic
wrdata sleep_phase.dat v(clk) v(pd) v(vdd) i(vsup) v(ready) v(clamp) v(pre_f) v(xcore.vddp)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(q0) v(q1) v(q2)
+ v(q3) v(q4) v(q5) v(q6) v(q7) v(xcore.wl0) v(xcore.wl1) v(xcore.wl2) v(xcore.wl3)
+ v(xcore.wl4) v(xcore.wl5) v(xcore.wl6) v(xcore.wl7) v(xcore.wl8) v(xcore.wl9)
+ v(xcore.wl10) v(xcore.wl11) v(xcore.wl12) v(xcore.wl13) v(xcore.wl14) v(xcore.wl15)
+ v(xcore.xs0.bl) v(xcore.xs0.blb) v(xcore.bl1_0) v(xcore.blb1_0) v(xcore.xs1.bl)
+ v(xcore.xs1.blb) v(xcore.bl1_1) v(xcore.blb1_1) v(xcore.xs2.bl) v(xcore.xs2.blb)
+ v(xcore.bl1_2) v(xcore.blb1_2) v(xcore.xs3.bl) v(xcore.xs3.blb) v(xcore.bl1_3)
+ v(xcore.blb1_3) v(xcore.xs4.bl) v(xcore.xs4.blb) v(xcore.bl1_4) v(xcore.blb1_4)
+ v(xcore.xs5.bl) v(xcore.xs5.blb) v(xcore.bl1_5) v(xcore.blb1_5) v(xcore.xs6.bl)
+ v(xcore.xs6.blb) v(xcore.bl1_6) v(xcore.blb1_6) v(xcore.xs7.bl) v(xcore.xs7.blb)
+ v(xcore.bl1_7) v(xcore.blb1_7)
.endc
.end
