* sleep_phase: gurnard-bank whole macro, the other ends of the PD pin timing
* PD setup: PD rises PD_SETUP (1.5 ns) before a CLK rise that offers a write of 0x00 to word 0
* (0xFF); that edge, and every edge asleep (each offers a read of word 0), must be no access,
* and DOUT must hold word 31 (0x00), read just before. Wake settling: PD falls 0.3 ns before the edge
* that the synchroniser catches, the phase that leaves the least time before READY (20 ns
* with N_WAKE = 1, against 30 ns after a release just after an edge): VDDP and every bitline
* must be within 5% of VDD when READY rises, and the eight words of the sleep bench intact.
* Then three short sleeps released 0.1, 2.5 and 4.9 ns after an edge E, while CLK is high:
* READY must rise on edge E + 2 + N_WAKE, with no access before it.
* bench/post/sleep_phase.py gives bits_correct (64), vddp_gap_ready_pct, bl_gap_ready_pct,
* pd_to_sleep_ns (PD's rise to the last of READY, CLAMP and PRE_F at SLEEP's values),
* wl_max_mv (highest WL from PD's rise to the first access after wake), dout_hold,
* vddp_release_mv, and for the releases while CLK is high ready_edge_rel_0p1, _2p5, _4p9
* (edges from E to READY's rise), clk_high_wl_max_mv and clk_high_bits_correct (48). The
* sequence is tools/gen_cases.py's sleep_phase().
* gb_core on transistors (gb_slice as signoff hands it over: its extraction, the other blocks
* their schematics), gb_ctrl co-simulated.
.include $ROOT/netlist/gb_core.sp
.include $ROOT/bench/inc/gb_ctrl_cosim.sp
* gb_ctrl's output delay: a slow flop's (dfrtp_1 at ss, 1.62 V, -40 C: 0.6-0.7 ns), so PD's
* path to READY, CLAMP and PRE_F is at its longest against the setup time
.param ctrl_tcq=0.7n
.include $ROOT/bench/inc/macro.sp
* gb_ctrl, co-simulated (Icarus through d_cosim); its outputs reach gb_core through its own
* output drivers (sky130_fd_sc_hd__buf_2 on VDD) inside the wrapper.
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
* uic: no operating point; every cell, the supply and the header start from the .ic of the
* generated case (an operating point of the whole array is slow and may leave cells metastable)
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
