`timescale 1ns/1ps
// gb_clkgate: gb_ctrl's root clock gate. In synthesis it is the kit's integrated clock gate
// sky130_fd_sc_hd__dlclkp_1 itself, instantiated so that the flow places that cell at the
// clock's root and nothing of the clock tree ahead of it. Elsewhere (Icarus, through
// d_cosim) it is the same function written out: a latch transparent while CLK is low,
// ANDed with CLK. SYNTHESIS: ORFS reads the sources with Yosys's read_verilog, which
// defines it (its slang front end passes -D SYNTHESIS as well); Icarus does not.
module gb_clkgate (
    input  logic clk,   // CLK port, straight from the pin
    input  logic en,    // 1 = clock runs; sampled while CLK is low
    output logic gclk   // gated clock: every flop of gb_ctrl
);
`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlclkp_1 u_icg (
        .CLK (clk),
        .GATE(en),
        .GCLK(gclk)
    );
`else
    logic en_l;
    always_latch begin
        if (!clk) en_l = en;
    end
    assign gclk = clk & en_l;
`endif
endmodule
