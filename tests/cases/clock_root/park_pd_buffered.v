// Clock-root checker case: must fail. The OR's other input is a buffered copy of PD, not
// the PD port itself.
module gb_ctrl (clk, pd, ready);
 input clk;
 input pd;
 output ready;
 wire pdb, park, gclk, en, s1, hi;
 sky130_fd_sc_hd__inv_1 _1_ (.A(pd), .Y(en));
 sky130_fd_sc_hd__buf_1 pdbuf (.A(pd), .X(pdb));
 sky130_fd_sc_hd__or2_2 \u_clkgate.u_park  (.A(clk), .B(pdb), .X(park));
 sky130_fd_sc_hd__dlclkp_1 \u_clkgate.u_icg  (.GATE(en), .GCLK(gclk), .CLK(park));
 sky130_fd_sc_hd__conb_1 tie (.HI(hi));
 sky130_fd_sc_hd__dfrtp_1 \s1$_DFF_PP0_  (.D(hi), .Q(s1), .RESET_B(en), .CLK(gclk));
 sky130_fd_sc_hd__dfrtp_1 \s2$_DFF_PP0_  (.D(s1), .Q(ready), .RESET_B(en), .CLK(gclk));
endmodule
