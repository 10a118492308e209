* gb_core: the whole macro
.subckt gb_core A0 A1 A2 A3 A4 RW DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 CLK
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 READY CLAMP PRE_F HDR_EN VDDA VDDC VDDH VDDO VSS
* READY, CLAMP, PRE_F and HDR_EN are ports: the benches bring gb_ctrl in beside the core.
* VDDA, VDDC, VDDH and VDDO are the always-on branches (the array, the wordline clamps,
* gb_header, gb_outbuf), each its own port so a bench can sense it. The chip ties them to VDD.
xhdr HDR_EN VDDP VDDH VSS gb_header
xin CLKI A0 A1 A2 A3 A4 RW DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 READY
+ qa0 qa0n qa1 qa1n qa2 qa2n qa3 qa3n qa4 qa4n qrw qrwn qd0 qd1 qd2 qd3 qd4 qd5 qd6 qd7
+ en VDDP VSS gb_inreg
xtim CLK en qrw qrwn qa0 qa0n PRE_F CLKI pre_b sap_b wlen rsel_b0 rsel_b1
+ wsel0 wsel1 sae VDDP VSS gb_timing
xrow qa1 qa1n qa2 qa2n qa3 qa3n qa4 qa4n wlen CLAMP
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 VDDP VDDC VSS gb_rowdec
* bit b: gb_slice xs<b> holds column 2b (A0 = 0), gb_column xk<b> column 2b+1
xs0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl1_0 blb1_0 pre_b rsel_b0 rsel_b1 wsel0 wsel1 sap_b sae qd0 so_s0 so_r0
+ VDDA VDDP VSS gb_slice
xk0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl1_0 blb1_0 pre_b VDDA VDDP VSS gb_column
xo0 so_s0 so_r0 CLAMP DOUT0 VDDO VSS gb_outbuf
xs1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl1_1 blb1_1 pre_b rsel_b0 rsel_b1 wsel0 wsel1 sap_b sae qd1 so_s1 so_r1
+ VDDA VDDP VSS gb_slice
xk1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl1_1 blb1_1 pre_b VDDA VDDP VSS gb_column
xo1 so_s1 so_r1 CLAMP DOUT1 VDDO VSS gb_outbuf
xs2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl1_2 blb1_2 pre_b rsel_b0 rsel_b1 wsel0 wsel1 sap_b sae qd2 so_s2 so_r2
+ VDDA VDDP VSS gb_slice
xk2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl1_2 blb1_2 pre_b VDDA VDDP VSS gb_column
xo2 so_s2 so_r2 CLAMP DOUT2 VDDO VSS gb_outbuf
xs3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl1_3 blb1_3 pre_b rsel_b0 rsel_b1 wsel0 wsel1 sap_b sae qd3 so_s3 so_r3
+ VDDA VDDP VSS gb_slice
xk3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl1_3 blb1_3 pre_b VDDA VDDP VSS gb_column
xo3 so_s3 so_r3 CLAMP DOUT3 VDDO VSS gb_outbuf
xs4 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl1_4 blb1_4 pre_b rsel_b0 rsel_b1 wsel0 wsel1 sap_b sae qd4 so_s4 so_r4
+ VDDA VDDP VSS gb_slice
xk4 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl1_4 blb1_4 pre_b VDDA VDDP VSS gb_column
xo4 so_s4 so_r4 CLAMP DOUT4 VDDO VSS gb_outbuf
xs5 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl1_5 blb1_5 pre_b rsel_b0 rsel_b1 wsel0 wsel1 sap_b sae qd5 so_s5 so_r5
+ VDDA VDDP VSS gb_slice
xk5 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl1_5 blb1_5 pre_b VDDA VDDP VSS gb_column
xo5 so_s5 so_r5 CLAMP DOUT5 VDDO VSS gb_outbuf
xs6 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl1_6 blb1_6 pre_b rsel_b0 rsel_b1 wsel0 wsel1 sap_b sae qd6 so_s6 so_r6
+ VDDA VDDP VSS gb_slice
xk6 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl1_6 blb1_6 pre_b VDDA VDDP VSS gb_column
xo6 so_s6 so_r6 CLAMP DOUT6 VDDO VSS gb_outbuf
xs7 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl1_7 blb1_7 pre_b rsel_b0 rsel_b1 wsel0 wsel1 sap_b sae qd7 so_s7 so_r7
+ VDDA VDDP VSS gb_slice
xk7 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl1_7 blb1_7 pre_b VDDA VDDP VSS gb_column
xo7 so_s7 so_r7 CLAMP DOUT7 VDDO VSS gb_outbuf
.ends gb_core
