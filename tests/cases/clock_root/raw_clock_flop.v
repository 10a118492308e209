// Clock-root case: the first synchroniser flop on the raw CLK (must fail)
module gb_ctrl (clk, pd, ready);
 input clk;
 input pd;
 output ready;
 wire gclk, en, s1, hi;
 sky130_fd_sc_hd__inv_1 _1_ (.A(pd), .Y(en));
 sky130_fd_sc_hd__dlclkp_1 \u_clkgate.u_icg  (.GATE(en), .GCLK(gclk), .CLK(clk));
 sky130_fd_sc_hd__conb_1 tie (.HI(hi));
 sky130_fd_sc_hd__dfrtp_1 \s1$_DFF_PP0_  (.D(hi), .Q(s1), .RESET_B(en), .CLK(clk));
 sky130_fd_sc_hd__dfrtp_1 \s2$_DFF_PP0_  (.D(s1), .Q(ready), .RESET_B(en), .CLK(gclk));
endmodule
