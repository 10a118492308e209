* slice_read: the drawn slice alone, reading the far row
.include $ROOT/tests/cases/slice_read.sp
* the fixtures around the slice, as schematics (signoff/slice.toml lists gb_slice alone)
.include $ROOT/netlist/gb_inreg.sp
.include $ROOT/netlist/gb_timing.sp
.include $ROOT/netlist/gb_rowdec.sp
.include $ROOT/netlist/gb_column.sp
.include $ROOT/netlist/gb_outbuf.sp

vvdd vdd 0 {vdd}
vvddp vddp 0 {vdd}
vbench vbench 0 {vdd}

* pin drivers
xb_clk s_clk 0 0 vbench vbench clk sky130_fd_sc_hd__buf_4
xb_rdy s_ready 0 0 vbench vbench ready sky130_fd_sc_hd__buf_4
xb_pf s_pre_f 0 0 vbench vbench pre_f sky130_fd_sc_hd__buf_4
xb_a0 s_a0 0 0 vbench vbench a0 sky130_fd_sc_hd__buf_4
xb_a1 s_a1 0 0 vbench vbench a1 sky130_fd_sc_hd__buf_4
xb_a2 s_a2 0 0 vbench vbench a2 sky130_fd_sc_hd__buf_4
xb_a3 s_a3 0 0 vbench vbench a3 sky130_fd_sc_hd__buf_4
xb_a4 s_a4 0 0 vbench vbench a4 sky130_fd_sc_hd__buf_4
xb_rw s_rw 0 0 vbench vbench rw sky130_fd_sc_hd__buf_4
xb_d0 s_din0 0 0 vbench vbench din0 sky130_fd_sc_hd__buf_4
* DIN1..7 only load their flops here
xb_d1 s_din1 0 0 vbench vbench din1 sky130_fd_sc_hd__buf_4
xb_d2 s_din2 0 0 vbench vbench din2 sky130_fd_sc_hd__buf_4
xb_d3 s_din3 0 0 vbench vbench din3 sky130_fd_sc_hd__buf_4
xb_d4 s_din4 0 0 vbench vbench din4 sky130_fd_sc_hd__buf_4
xb_d5 s_din5 0 0 vbench vbench din5 sky130_fd_sc_hd__buf_4
xb_d6 s_din6 0 0 vbench vbench din6 sky130_fd_sc_hd__buf_4
xb_d7 s_din7 0 0 vbench vbench din7 sky130_fd_sc_hd__buf_4

* The blocks that drive the slice's controls, so the bitline window is the chain's at each
* corner. Cells driven from fixed-time sources would hold it constant over the corners.
xin clki a0 a1 a2 a3 a4 rw din0 din1 din2 din3 din4 din5 din6 din7 ready
+ qa0 qa0n qa1 qa1n qa2 qa2n qa3 qa3n qa4 qa4n qrw qrwn qd0 qd1 qd2 qd3 qd4 qd5 qd6 qd7
+ en vddp 0 gb_inreg
xtim clk en qrw qrwn qa0 qa0n pre_f clki pre_b sap_b wlen rsel_b0 rsel_b1
+ wsel0 wsel1 sae vddp 0 gb_timing
xrow qa1 qa1n qa2 qa2n qa3 qa3n qa4 qa4n wlen 0
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vddp vdd 0 gb_rowdec

* the slice under test, its second column and its output stage
xs wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl1 blb1 pre_b rsel_b0 rsel_b1 wsel0 wsel1 sap_b sae qd0 so_s so_r vdd vddp 0 gb_slice
xk wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl1 blb1 pre_b vdd vddp 0 gb_column
xo so_s so_r 0 dout vdd 0 gb_outbuf
cdout dout 0 10f

* the other seven bits' gate load on each control: SAE 7 x 4 um (SA foot), SAP_B 7 x 5 um
* (SA precharge and equaliser), RSEL_B<h> 7 x 4 um (two read passes), WSEL<h> 7 x 2 um,
* PRE_B 7 x 2 x 2.1 um (both columns' precharge), QD's own bit only
csae sae 0 28f
csap sap_b 0 35f
crs0 rsel_b0 0 28f
crs1 rsel_b1 0 28f
cws0 wsel0 0 14f
cws1 wsel1 0 14f
cpre pre_b 0 29f
* each wordline: the other seven bits' 28 access gates (about 0.8 fF each) and 7/8 of
* the row's met1 (about 6 fF)
cwl14 wl14 0 28f
cwl15 wl15 0 28f

.save v(clk) v(sae) v(vddp) v(dout) v(so_s) v(so_r) v(xs.st) v(xs.sb) v(xs.bl) v(xs.blb)
+ v(bl1) v(blb1) v(wl15) v(rsel_b0) v(rsel_b1)
.control
set wr_singlescale
set wr_vecnames
* uic: every cell and the output latch start from the case's .ic
tran 0.05n $&t_stop 0 0.1n uic
wrdata slice_read.dat v(clk) v(sae) v(vddp) v(dout) v(so_s) v(so_r) v(xs.st) v(xs.sb)
+ v(xs.bl) v(xs.blb) v(bl1) v(blb1) v(wl15) v(rsel_b0) v(rsel_b1)
.endc
.end
