* sleep: gurnard-bank whole macro, retention, wake-up and power-down current.
* Eight words across every address bit and both halves (0, 1, 2, 4, 8, 16, 31, 15), each
* with distinct asymmetric data, are written; word 31 (0x00) is read; PD rises
* 5.2 ns after that read's edge (DOUT must hold); the pins are held high through
* 200 ns of sleep; PD falls just after an edge; while READY is low every edge offers
* the idle bus or a complement write; then the eight words are read, the first
* being word 0 (0xFF). bench/post/sleep.py gives bits_correct (64), wake_ns (PD's fall to
* the first read's last DOUT bit in its valid band, held to the next edge; that read's
* window stepped at 20 ps at most), pd_current_ua (VDD's current plus each pin's
* charge on its rising edges times the clock rate, over ten whole cycles of settled sleep
* ending 2.6 ns before the release, gb_ctrl included) and its split (the array, the clamps,
* gb_header, gb_outbuf, gb_ctrl, each pin), vddp_release_mv, wl_max_mv while READY
* is low and dout_hold.
* gb_core on transistors (gb_slice as signoff hands it over: its extraction); gb_ctrl on
* transistors too: its routed netlist from the flow
* (netlist/gb_ctrl_mapped.v) with the kit's cells extracted from their layouts, junctions
* included (build/fsm/gb_ctrl_mapped.sp, built by make fsm_spice), on VDD, so its current in
* SLEEP with CLK running counts in pd_current_ua. Its own output buffers drive the periphery;
* the bench's CLK driver (a buf_4 on the bench supply) is outside VDD, and CLK's pin charge
* is counted once, through vi_clk.
.include $ROOT/netlist/gb_core.sp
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
* uic: no operating point; every cell, the supply and the header start from the .ic of the
* generated case (an operating point of the whole array is slow and may leave cells metastable)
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
