// Clock-root checker case: passes. A latch whose enable is the gated clock through a clock
// inverter.
module gb_ctrl (clk, pd, ready);
 input clk;
 input pd;
 output ready;
 wire clkn, gclk, en, s1, hi;
 sky130_fd_sc_hd__inv_1 _1_ (.A(pd), .Y(en));
 sky130_fd_sc_hd__dlclkp_1 \u_clkgate.u_icg  (.GATE(en), .GCLK(gclk), .CLK(clk));
 sky130_fd_sc_hd__conb_1 tie (.HI(hi));
 sky130_fd_sc_hd__dfrtp_1 \s1$_DFF_PP0_  (.D(hi), .Q(s1), .RESET_B(en), .CLK(gclk));
 sky130_fd_sc_hd__inv_1 ck_inv (.A(gclk), .Y(clkn));
 sky130_fd_sc_hd__dlxtp_1 l1 (.D(s1), .GATE(clkn), .Q(ready));
endmodule
