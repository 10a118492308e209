pin_timing ready: READY's delays from gb_ctrl's routed netlist, CLK's and PD's charge
.include $ROOT/build/fsm/gb_ctrl_mapped.sp

* supplies
vvddp vddp 0 {vdd}
vvdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* CLK at 100 MHz from 5 ns; PD released 0.1 ns after edge 0 (READY rises on edge 3) and
* raised 6 ns after edge 4, in the second half of the cycle
vs_clk s_clk 0 pulse(0 {vdd} 4.95n 0.1n 0.1n 4.9n 10n)
vs_pd s_pd 0 pwl(0 {vdd} 5.05n {vdd} 5.15n 0 50.95n 0 51.05n {vdd})

* pin drivers and their 0 V senses
xb_clk s_clk 0 0 vbench vbench d_clk sky130_fd_sc_hd__buf_4
vi_clk d_clk clk 0
xb_pd s_pd 0 0 vbench vbench d_pd sky130_fd_sc_hd__buf_4
vi_pd d_pd pd 0

* the consumer flops on the CLK driver, as in the whole-macro decks
xq0 d_clk 0 0 0 vbench vbench q0 sky130_fd_sc_hd__dfxtp_1
xq1 d_clk 0 0 0 vbench vbench q1 sky130_fd_sc_hd__dfxtp_1
xq2 d_clk 0 0 0 vbench vbench q2 sky130_fd_sc_hd__dfxtp_1
xq3 d_clk 0 0 0 vbench vbench q3 sky130_fd_sc_hd__dfxtp_1
xq4 d_clk 0 0 0 vbench vbench q4 sky130_fd_sc_hd__dfxtp_1
xq5 d_clk 0 0 0 vbench vbench q5 sky130_fd_sc_hd__dfxtp_1
xq6 d_clk 0 0 0 vbench vbench q6 sky130_fd_sc_hd__dfxtp_1
xq7 d_clk 0 0 0 vbench vbench q7 sky130_fd_sc_hd__dfxtp_1

* gb_ctrl on VDD; READY's only load is gb_inreg's READY input, as in the whole-macro decks
xctrl pd clk ready clamp pre_f hdr_en vdd 0 gb_ctrl_mapped
xin clki 0 0 0 0 0 0 0 0 0 0 0 0 0 0 ready
+ qa0 qa0n qa1 qa1n qa2 qa2n qa3 qa3n qa4 qa4n qrw qrwn qd0 qd1 qd2 qd3 qd4 qd5 qd6 qd7
+ en vddp 0 gb_inreg
xtim clk en qrw qrwn qa0 qa0n pre_f clki pre_b sap_b wlen rsel_b0 rsel_b1
+ wsel0 wsel1 sae vddp 0 gb_timing

.option trtol=3 klu
.save v(clk) v(pd) v(ready) i(vi_clk) i(vi_pd)
.control
set wr_singlescale
set wr_vecnames
tran 10p 56n 0 0.5n
wrdata pin_ready.dat v(clk) v(pd) v(ready) i(vi_clk) i(vi_pd)
.endc
.end
