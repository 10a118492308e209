pin_timing inputs: gb_inreg's pin classes against CLK through gb_timing's clock buffer

* The four class sources are placeholders: bench/post/pin_timing.py sets their PWL with
* alter before every transient and runs the trials in one ngspice session.
vs_a s_a 0 pwl(0 0 1n 0)
vs_rw s_rw 0 pwl(0 0 1n 0)
vs_din s_din 0 pwl(0 0 1n 0)
vs_en s_en 0 pwl(0 0 1n 0)

* supplies
vvddp vddp 0 {vdd}
vvdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* CLK at 100 MHz, first rise at 5 ns
vs_clk s_clk 0 pulse(0 {vdd} 4.95n 0.1n 0.1n 4.9n 10n)

* pin drivers and their 0 V senses
xb_clk s_clk 0 0 vbench vbench d_clk sky130_fd_sc_hd__buf_4
vi_clk d_clk clk 0
xb_a0 s_a 0 0 vbench vbench d_a0 sky130_fd_sc_hd__buf_4
vi_a0 d_a0 a0 0
xb_a1 s_a 0 0 vbench vbench d_a1 sky130_fd_sc_hd__buf_4
vi_a1 d_a1 a1 0
xb_a2 s_a 0 0 vbench vbench d_a2 sky130_fd_sc_hd__buf_4
vi_a2 d_a2 a2 0
xb_a3 s_a 0 0 vbench vbench d_a3 sky130_fd_sc_hd__buf_4
vi_a3 d_a3 a3 0
xb_a4 s_a 0 0 vbench vbench d_a4 sky130_fd_sc_hd__buf_4
vi_a4 d_a4 a4 0
xb_rw s_rw 0 0 vbench vbench d_rw sky130_fd_sc_hd__buf_4
vi_rw d_rw rw 0
xb_din0 s_din 0 0 vbench vbench d_din0 sky130_fd_sc_hd__buf_4
vi_din0 d_din0 din0 0
xb_din1 s_din 0 0 vbench vbench d_din1 sky130_fd_sc_hd__buf_4
vi_din1 d_din1 din1 0
xb_din2 s_din 0 0 vbench vbench d_din2 sky130_fd_sc_hd__buf_4
vi_din2 d_din2 din2 0
xb_din3 s_din 0 0 vbench vbench d_din3 sky130_fd_sc_hd__buf_4
vi_din3 d_din3 din3 0
xb_din4 s_din 0 0 vbench vbench d_din4 sky130_fd_sc_hd__buf_4
vi_din4 d_din4 din4 0
xb_din5 s_din 0 0 vbench vbench d_din5 sky130_fd_sc_hd__buf_4
vi_din5 d_din5 din5 0
xb_din6 s_din 0 0 vbench vbench d_din6 sky130_fd_sc_hd__buf_4
vi_din6 d_din6 din6 0
xb_din7 s_din 0 0 vbench vbench d_din7 sky130_fd_sc_hd__buf_4
vi_din7 d_din7 din7 0

* READY from gb_ctrl's output buffer on VDD
xb_ready s_en 0 0 vdd vdd d_ready sky130_fd_sc_hd__buf_2
vi_ready d_ready ready 0

* the CLK driver's other loads: eight consumer flops, and gb_ctrl's input as the model's
* stages deck stands it in
xq0 d_clk 0 0 0 vbench vbench q0 sky130_fd_sc_hd__dfxtp_1
xq1 d_clk 0 0 0 vbench vbench q1 sky130_fd_sc_hd__dfxtp_1
xq2 d_clk 0 0 0 vbench vbench q2 sky130_fd_sc_hd__dfxtp_1
xq3 d_clk 0 0 0 vbench vbench q3 sky130_fd_sc_hd__dfxtp_1
xq4 d_clk 0 0 0 vbench vbench q4 sky130_fd_sc_hd__dfxtp_1
xq5 d_clk 0 0 0 vbench vbench q5 sky130_fd_sc_hd__dfxtp_1
xq6 d_clk 0 0 0 vbench vbench q6 sky130_fd_sc_hd__dfxtp_1
xq7 d_clk 0 0 0 vbench vbench q7 sky130_fd_sc_hd__dfxtp_1
xiclk clk 0 0 vdd vdd clk_b sky130_fd_sc_hd__buf_1

* the flops and their clock; PRE_F high, so no edge is an access
vpre_f pre_f 0 {vdd}
xin clki a0 a1 a2 a3 a4 rw din0 din1 din2 din3 din4 din5 din6 din7 ready
+ qa0 qa0n qa1 qa1n qa2 qa2n qa3 qa3n qa4 qa4n qrw qrwn qd0 qd1 qd2 qd3 qd4 qd5 qd6 qd7
+ en vddp 0 gb_inreg
xtim clk en qrw qrwn qa0 qa0n pre_f clki pre_b sap_b wlen rsel_b0 rsel_b1
+ wsel0 wsel1 sae vddp 0 gb_timing

* The default truncation tolerance (7) left the flops' CLK-to-Q up to 20 ps off the same
* run at 10 ps steps (tt); 3 keeps it within about 3 ps.
.option trtol=3 klu

.save v(clk) v(a0) v(a1) v(a2) v(a3) v(a4) v(rw) v(din0) v(din1) v(din2) v(din3) v(din4)
+ v(din5) v(din6) v(din7) v(ready) v(qa0) v(qa1) v(qa2) v(qa3) v(qa4) v(qrw) v(qd0) v(qd1)
+ v(qd2) v(qd3) v(qd4) v(qd5) v(qd6) v(qd7) v(en) i(vi_a0) i(vi_a1) i(vi_a2) i(vi_a3)
+ i(vi_a4) i(vi_rw) i(vi_din0) i(vi_din1) i(vi_din2) i(vi_din3) i(vi_din4) i(vi_din5)
+ i(vi_din6) i(vi_din7) i(vi_ready)
.control
set wr_singlescale
set wr_vecnames
.endc
.end
