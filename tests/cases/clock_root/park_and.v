// Clock-root checker case: must fail. CLK AND NOT PD ahead of the clock gate (an extra edge
// at a release while CLK is high).
module gb_ctrl (clk, pd, ready);
 input clk;
 input pd;
 output ready;
 wire park, gclk, en, s1, hi;
 sky130_fd_sc_hd__inv_1 _1_ (.A(pd), .Y(en));
 sky130_fd_sc_hd__and2b_2 \u_clkgate.u_park  (.A_N(pd), .B(clk), .X(park));
 sky130_fd_sc_hd__dlclkp_1 \u_clkgate.u_icg  (.GATE(en), .GCLK(gclk), .CLK(park));
 sky130_fd_sc_hd__conb_1 tie (.HI(hi));
 sky130_fd_sc_hd__dfrtp_1 \s1$_DFF_PP0_  (.D(hi), .Q(s1), .RESET_B(en), .CLK(gclk));
 sky130_fd_sc_hd__dfrtp_1 \s2$_DFF_PP0_  (.D(s1), .Q(ready), .RESET_B(en), .CLK(gclk));
endmodule
