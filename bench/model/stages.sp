model stages deck
.include $ROOT/tests/cases/slice_read.sp

* the supply: {vdd} through the bench's stated impedance
vsup vsup 0 {vdd}
rsup vsup vsup1 2
lsup vsup1 vdd 0.5n
cgrid vdd 0 20p
* the bench supply of the pin drivers and the DOUT consumer
vbench vbench 0 {vdd}

* pin drivers
xb_clk s_clk 0 0 vbench vbench clk sky130_fd_sc_hd__buf_4
xb_a0 s_a0 0 0 vbench vbench a0 sky130_fd_sc_hd__buf_4
xb_a1 s_a1 0 0 vbench vbench a1 sky130_fd_sc_hd__buf_4
xb_a2 s_a2 0 0 vbench vbench a2 sky130_fd_sc_hd__buf_4
xb_a3 s_a3 0 0 vbench vbench a3 sky130_fd_sc_hd__buf_4
xb_a4 s_a4 0 0 vbench vbench a4 sky130_fd_sc_hd__buf_4
xb_rw s_rw 0 0 vbench vbench rw sky130_fd_sc_hd__buf_4
xb_d0 s_din0 0 0 vbench vbench din0 sky130_fd_sc_hd__buf_4
* DIN1..7 load their flops only
xb_d1 s_din1 0 0 vbench vbench din1 sky130_fd_sc_hd__buf_4
xb_d2 s_din2 0 0 vbench vbench din2 sky130_fd_sc_hd__buf_4
xb_d3 s_din3 0 0 vbench vbench din3 sky130_fd_sc_hd__buf_4
xb_d4 s_din4 0 0 vbench vbench din4 sky130_fd_sc_hd__buf_4
xb_d5 s_din5 0 0 vbench vbench din5 sky130_fd_sc_hd__buf_4
xb_d6 s_din6 0 0 vbench vbench din6 sky130_fd_sc_hd__buf_4
xb_d7 s_din7 0 0 vbench vbench din7 sky130_fd_sc_hd__buf_4

* gb_ctrl's output drivers (on VDD, always on): READY, PRE_F, CLAMP (with PRE_F), HDR_EN
vs_hdr s_hdr 0 {vdd}
xo_rdy s_ready 0 0 vdd vdd ready sky130_fd_sc_hd__buf_2
xo_pf s_pre_f 0 0 vdd vdd pre_f sky130_fd_sc_hd__buf_2
xo_cl s_pre_f 0 0 vdd vdd clamp sky130_fd_sc_hd__buf_2
xo_hdr s_hdr 0 0 vdd vdd hdr_en sky130_fd_sc_hd__buf_2

* the periphery rail
xhdr hdr_en vddp vdd 0 gb_header

* the blocks of the read path
xin clki a0 a1 a2 a3 a4 rw din0 din1 din2 din3 din4 din5 din6 din7 ready
+ qa0 qa0n qa1 qa1n qa2 qa2n qa3 qa3n qa4 qa4n qrw qrwn qd0 qd1 qd2 qd3 qd4 qd5 qd6 qd7
+ en vddp 0 gb_inreg
xtim clk en qrw qrwn qa0 qa0n pre_f clki pre_b sap_b wlen rsel_b0 rsel_b1
+ wsel0 wsel1 sae vddp 0 gb_timing
xrow qa1 qa1n qa2 qa2n qa3 qa3n qa4 qa4n wlen clamp
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vddp vdd 0 gb_rowdec
xs wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl1 blb1 pre_b rsel_b0 rsel_b1 wsel0 wsel1 sap_b sae qd0 so_s so_r vdd vddp 0 gb_slice
xk wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl1 blb1 pre_b vdd vddp 0 gb_column
xo so_s so_r clamp dout vdd 0 gb_outbuf

* DOUT's load: wire and the consumer's flop, clocked by the bench clock
cdout dout 0 10f
xq clk dout 0 0 vbench vbench q sky130_fd_sc_hd__dfxtp_1
* the CLK pin's other loads in the whole-macro decks (bench/inc/macro.sp, gb_ctrl_cosim.sp),
* which set its edge: the other seven bits' consumer flops and gb_ctrl's CLK input buffer
xq1 clk 0 0 0 vbench vbench q1 sky130_fd_sc_hd__dfxtp_1
xq2 clk 0 0 0 vbench vbench q2 sky130_fd_sc_hd__dfxtp_1
xq3 clk 0 0 0 vbench vbench q3 sky130_fd_sc_hd__dfxtp_1
xq4 clk 0 0 0 vbench vbench q4 sky130_fd_sc_hd__dfxtp_1
xq5 clk 0 0 0 vbench vbench q5 sky130_fd_sc_hd__dfxtp_1
xq6 clk 0 0 0 vbench vbench q6 sky130_fd_sc_hd__dfxtp_1
xq7 clk 0 0 0 vbench vbench q7 sky130_fd_sc_hd__dfxtp_1
xiclk clk 0 0 vdd vdd clk_b sky130_fd_sc_hd__buf_1

* the other seven bits' gate load on each control: SAE 7 x 4 um (SA foot), SAP_B 7 x 5 um
* (SA precharge and equaliser), RSEL_B<h> 7 x 4 um (two read passes), WSEL<h> 7 x 2 um,
* PRE_B 7 x 2 x 2.1 um (both columns' precharge)
csae sae 0 28f
csap sap_b 0 35f
crs0 rsel_b0 0 28f
crs1 rsel_b1 0 28f
cws0 wsel0 0 14f
cws1 wsel1 0 14f
cpre pre_b 0 29f
* the wordlines used: the other seven bits' 28 access gates (about 0.8 fF each) and 7/8 of
* the row's met1 (about 6 fF)
cwl14 wl14 0 28f
cwl15 wl15 0 28f

* the header starts on (gate low, discharge off) with VDDP at VDD
.ic v(xhdr.g)=0 v(xhdr.dis)=0

.save v(clk) v(xtim.act) v(wlen) v(wl15) v(rsel_b0) v(rsel_b1) v(sae) v(so_s) v(so_r)
+ v(dout) v(xs.st) v(xs.sb) v(vddp) v(vdd) v(xrow.p1_0) v(xrow.p1_1) v(xrow.p1_2)
+ v(xrow.p1_3) v(xrow.p2_0) v(xrow.p2_1) v(xrow.p2_2) v(xrow.p2_3)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* start the cells and the output latch from the case's .ic
tran 0.02n $&t_stop 0 0.05n uic
wrdata model_stages.dat v(clk) v(xtim.act) v(wlen) v(wl15) v(rsel_b0) v(rsel_b1) v(sae)
+ v(so_s) v(so_r) v(dout) v(xs.st) v(xs.sb) v(vddp) v(vdd) v(xrow.p1_0) v(xrow.p1_1)
+ v(xrow.p1_2) v(xrow.p1_3) v(xrow.p2_0) v(xrow.p2_1) v(xrow.p2_2) v(xrow.p2_3)
.endc
.end
