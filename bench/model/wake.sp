model wake deck
* gb_outbuf's latches start holding 0xFF (the case's .ic), the sleep bench's 0x00.
* Gear integration: the trapezoidal rule rang on the pins' gate capacitance at 1 ns steps,
* +-0.2 uA in alternate windows at tt.
.include $ROOT/netlist/gb_core.sp
.include $ROOT/build/fsm/gb_ctrl_mapped.sp
.include $ROOT/tests/cases/model_wake.sp

vsup vsup 0 {vdd}
rsup vsup vsup1 2
lsup vsup1 vdd 0.5n
cgrid vdd 0 20p
* the macro's VDD current is the sum of its branches' 0 V sources (gb_ctrl's and gb_core's
* four, i(vi_X) > 0 into the macro), apart from the grid decoupling's. KLU needs a device
* on the node that .ic sets, so no 0 V source stands alone between VDD and the grid.
vbench vbench 0 {vdd}

* gb_ctrl on VDD, its outputs into gb_core as in the sleep bench; its own share sensed
vi_fsm vdd vdd_fsm 0
xctrl pd clk ready clamp pre_f hdr_en vdd_fsm 0 gb_ctrl_mapped

* pin drivers, each with its current sense (i(vi_X) > 0 into the macro)
xb_pd s_pd 0 0 vbench vbench d_pd sky130_fd_sc_hd__buf_4
vi_pd d_pd pd 0
xb_clk s_clk 0 0 vbench vbench d_clk sky130_fd_sc_hd__buf_4
vi_clk d_clk clk 0
xb_a0 s_a0 0 0 vbench vbench d_a0 sky130_fd_sc_hd__buf_4
vi_a0 d_a0 a0 0
xb_a1 s_a1 0 0 vbench vbench d_a1 sky130_fd_sc_hd__buf_4
vi_a1 d_a1 a1 0
xb_a2 s_a2 0 0 vbench vbench d_a2 sky130_fd_sc_hd__buf_4
vi_a2 d_a2 a2 0
xb_a3 s_a3 0 0 vbench vbench d_a3 sky130_fd_sc_hd__buf_4
vi_a3 d_a3 a3 0
xb_a4 s_a4 0 0 vbench vbench d_a4 sky130_fd_sc_hd__buf_4
vi_a4 d_a4 a4 0
xb_rw s_rw 0 0 vbench vbench d_rw sky130_fd_sc_hd__buf_4
vi_rw d_rw rw 0
xb_din0 s_din0 0 0 vbench vbench d_din0 sky130_fd_sc_hd__buf_4
vi_din0 d_din0 din0 0
xb_din1 s_din1 0 0 vbench vbench d_din1 sky130_fd_sc_hd__buf_4
vi_din1 d_din1 din1 0
xb_din2 s_din2 0 0 vbench vbench d_din2 sky130_fd_sc_hd__buf_4
vi_din2 d_din2 din2 0
xb_din3 s_din3 0 0 vbench vbench d_din3 sky130_fd_sc_hd__buf_4
vi_din3 d_din3 din3 0
xb_din4 s_din4 0 0 vbench vbench d_din4 sky130_fd_sc_hd__buf_4
vi_din4 d_din4 din4 0
xb_din5 s_din5 0 0 vbench vbench d_din5 sky130_fd_sc_hd__buf_4
vi_din5 d_din5 din5 0
xb_din6 s_din6 0 0 vbench vbench d_din6 sky130_fd_sc_hd__buf_4
vi_din6 d_din6 din6 0
xb_din7 s_din7 0 0 vbench vbench d_din7 sky130_fd_sc_hd__buf_4
vi_din7 d_din7 din7 0

* gb_core's always-on branches, each behind a 0 V source (i(vi_X) > 0 into the macro)
vi_vdda vdd vdda 0
vi_vddc vdd vddc 0
vi_vddh vdd vddh 0
vi_vddo vdd vddo 0
xcore a0 a1 a2 a3 a4 rw din0 din1 din2 din3 din4 din5 din6 din7 clk
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 ready clamp pre_f hdr_en
+ vdda vddc vddh vddo 0 gb_core

* DOUT's loads, as in the whole-macro decks: 10 fF of wire and a flop's D pin each
cw0 dout0 0 10f
cw1 dout1 0 10f
cw2 dout2 0 10f
cw3 dout3 0 10f
cw4 dout4 0 10f
cw5 dout5 0 10f
cw6 dout6 0 10f
cw7 dout7 0 10f
xq0 d_clk dout0 0 0 vbench vbench q0 sky130_fd_sc_hd__dfxtp_1
xq1 d_clk dout1 0 0 vbench vbench q1 sky130_fd_sc_hd__dfxtp_1
xq2 d_clk dout2 0 0 vbench vbench q2 sky130_fd_sc_hd__dfxtp_1
xq3 d_clk dout3 0 0 vbench vbench q3 sky130_fd_sc_hd__dfxtp_1
xq4 d_clk dout4 0 0 vbench vbench q4 sky130_fd_sc_hd__dfxtp_1
xq5 d_clk dout5 0 0 vbench vbench q5 sky130_fd_sc_hd__dfxtp_1
xq6 d_clk dout6 0 0 vbench vbench q6 sky130_fd_sc_hd__dfxtp_1
xq7 d_clk dout7 0 0 vbench vbench q7 sky130_fd_sc_hd__dfxtp_1

.option method=gear
.save v(vdd) v(xcore.vddp) v(hdr_en) v(ready) i(vi_pd) i(vi_clk) i(vi_a0) i(vi_a1)
+ i(vi_a2) i(vi_a3) i(vi_a4) i(vi_rw) i(vi_din0) i(vi_din1) i(vi_din2) i(vi_din3) i(vi_din4)
+ i(vi_din5) i(vi_din6) i(vi_din7) v(pd) v(clk) v(a0) v(a1) v(a2) v(a3) v(a4) v(rw) v(din0)
+ v(din1) v(din2) v(din3) v(din4) v(din5) v(din6) v(din7) i(vi_fsm) i(vi_vdda) i(vi_vddc)
+ i(vi_vddh) i(vi_vddo) v(xcore.xs0.bl) v(xcore.xs0.blb) v(xcore.bl1_0) v(xcore.blb1_0)
* KLU: the sparse solver for this large transient (not for .noise, which it breaks)
.option klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* uic: every cell from the case's .ic, VDDP discharged as in SLEEP
tran 0.1n $&t_stop 0 0.2n uic
wrdata model_wake.dat v(vdd) v(xcore.vddp) v(hdr_en) v(ready) i(vi_pd) i(vi_clk)
+ i(vi_a0) i(vi_a1) i(vi_a2) i(vi_a3) i(vi_a4) i(vi_rw) i(vi_din0) i(vi_din1) i(vi_din2)
+ i(vi_din3) i(vi_din4) i(vi_din5) i(vi_din6) i(vi_din7) v(pd) v(clk) v(a0) v(a1) v(a2)
+ v(a3) v(a4) v(rw) v(din0) v(din1) v(din2) v(din3) v(din4) v(din5) v(din6) v(din7)
+ i(vi_fsm) i(vi_vdda) i(vi_vddc) i(vi_vddh) i(vi_vddo) v(xcore.xs0.bl) v(xcore.xs0.blb)
+ v(xcore.bl1_0) v(xcore.blb1_0)
.endc
.end
