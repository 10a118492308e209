* macro: whole-macro harness

* supply through 2 ohm and 0.5 nH, with 20 pF of the chip's grid decoupling
vsup vsup 0 {vdd}
rsup vsup vsup1 2
lsup vsup1 vdd 0.5n
cgrid vdd 0 20p
* bench supply for the pin drivers and the DOUT consumer
vbench vbench 0 {vdd}

* pin drivers: a sky130_fd_sc_hd__buf_4 from each PWL, and a 0 V sense in each pin
xb_clk s_clk 0 0 vbench vbench d_clk sky130_fd_sc_hd__buf_4
vi_clk d_clk clk 0
xb_pd s_pd 0 0 vbench vbench d_pd sky130_fd_sc_hd__buf_4
vi_pd d_pd pd 0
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

* the macro, each always-on branch tied to VDD through a 0 V sense
vi_vdda vdd vdda 0
vi_vddc vdd vddc 0
vi_vddh vdd vddh 0
vi_vddo vdd vddo 0
xcore a0 a1 a2 a3 a4 rw din0 din1 din2 din3 din4 din5 din6 din7 clk
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 ready clamp pre_f hdr_en
+ vdda vddc vddh vddo 0 gb_core

* DOUT loads: 10 fF of wire and the consumer's flop on each bit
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
