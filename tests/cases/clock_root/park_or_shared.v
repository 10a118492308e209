// Clock-root checker case: must fail. CLK OR PD drives the clock gate and a flop's clock
// as well.
module gb_ctrl (clk, pd, ready);
 input clk;
 input pd;
 output ready;
 wire park, gclk, en, s1, hi, q3;
 sky130_fd_sc_hd__inv_1 _1_ (.A(pd), .Y(en));
 sky130_fd_sc_hd__or2_2 \u_clkgate.u_park  (.A(clk), .B(pd), .X(park));
 sky130_fd_sc_hd__dlclkp_1 \u_clkgate.u_icg  (.GATE(en), .GCLK(gclk), .CLK(park));
 sky130_fd_sc_hd__dfrtp_1 f3 (.D(hi), .Q(q3), .RESET_B(en), .CLK(park));
 sky130_fd_sc_hd__conb_1 tie (.HI(hi));
 sky130_fd_sc_hd__dfrtp_1 \s1$_DFF_PP0_  (.D(hi), .Q(s1), .RESET_B(en), .CLK(gclk));
 sky130_fd_sc_hd__dfrtp_1 \s2$_DFF_PP0_  (.D(s1), .Q(ready), .RESET_B(en), .CLK(gclk));
endmodule
