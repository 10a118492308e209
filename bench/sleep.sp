* sleep: retention, wake-up and power-down current, whole macro
.include $ROOT/netlist/gb_core.sp
* gb_ctrl's routed netlist on the kit's extracted cells (make fsm_spice), on VDD, so its
* current with CLK running counts in the power-down current
.include $ROOT/build/fsm/gb_ctrl_mapped.sp
.include $ROOT/bench/inc/macro.sp
* gb_ctrl's VDD through a 0 V source: its own share of the power-down current, pd_fsm_ua
* (already inside i(vsup), which pd_current_ua counts)
vi_fsm vdd vdd_fsm 0
xctrl pd clk ready clamp pre_f hdr_en vdd_fsm 0 gb_ctrl_mapped
.include $ROOT/tests/cases/sleep.sp
.save v(clk) v(pd) v(vdd) v(vsup) i(vsup) v(ready) v(xcore.vddp) v(dout0) v(dout1) v(dout2)
+ v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6)
+ v(q7) v(xcore.wl0) v(xcore.wl1) v(xcore.wl2) v(xcore.wl3) v(xcore.wl4) v(xcore.wl5)
+ v(xcore.wl6) v(xcore.wl7) v(xcore.wl8) v(xcore.wl9) v(xcore.wl10) v(xcore.wl11)
+ v(xcore.wl12) v(xcore.wl13) v(xcore.wl14) v(xcore.wl15) i(vi_clk) i(vi_pd) i(vi_a0)
+ i(vi_a1) i(vi_a2) i(vi_a3) i(vi_a4) i(vi_rw) i(vi_din0) i(vi_din1) i(vi_din2) i(vi_din3)
+ i(vi_din4) i(vi_din5) i(vi_din6) i(vi_din7) v(a0) v(a1) v(a2) v(a3) v(a4) v(rw) v(din0)
+ v(din1) v(din2) v(din3) v(din4) v(din5) v(din6) v(din7) i(vi_fsm) i(vi_vdda) i(vi_vddc)
+ i(vi_vddh) i(vi_vddo) v(hdr_en) v(xcore.xs0.bl) v(xcore.xs0.blb) v(xcore.bl1_0)
+ v(xcore.blb1_0)
* KLU: the sparse solver for this large transient (not for .noise, which it breaks)
.option klu
.control
set wr_singlescale
set wr_vecnames
* uic: start from the case's .ic, because an operating point of the whole array is slow and
* may leave cells metastable
tran 0.1n $&t_stop 0 0.2n uic
wrdata sleep.dat v(clk) v(pd) v(vdd) v(vsup) i(vsup) v(ready) v(xcore.vddp) v(dout0)
+ v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(q0) v(q1) v(q2) v(q3)
+ v(q4) v(q5) v(q6) v(q7) v(xcore.wl0) v(xcore.wl1) v(xcore.wl2) v(xcore.wl3) v(xcore.wl4)
+ v(xcore.wl5) v(xcore.wl6) v(xcore.wl7) v(xcore.wl8) v(xcore.wl9) v(xcore.wl10)
+ v(xcore.wl11) v(xcore.wl12) v(xcore.wl13) v(xcore.wl14) v(xcore.wl15) i(vi_clk) i(vi_pd)
+ i(vi_a0) i(vi_a1) i(vi_a2) i(vi_a3) i(vi_a4) i(vi_rw) i(vi_din0) i(vi_din1) i(vi_din2)
+ i(vi_din3) i(vi_din4) i(vi_din5) i(vi_din6) i(vi_din7) v(a0) v(a1) v(a2) v(a3) v(a4) v(rw)
+ v(din0) v(din1) v(din2) v(din3) v(din4) v(din5) v(din6) v(din7) i(vi_fsm) i(vi_vdda)
+ i(vi_vddc) i(vi_vddh) i(vi_vddo) v(hdr_en) v(xcore.xs0.bl) v(xcore.xs0.blb) v(xcore.bl1_0)
+ v(xcore.blb1_0)
.endc
.end
