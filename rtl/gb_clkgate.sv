`timescale 1ns/1ps
// gb_clkgate: gb_ctrl's clock root
//
// CLK OR PD, then the kit's integrated clock gate enabled by PD low. In synthesis both are kit
// cells, instantiated so that the flow keeps them as they are at the clock's root:
// sky130_fd_sc_hd__or2_2 and sky130_fd_sc_hd__dlclkp_1. Elsewhere (Icarus, through d_cosim)
// the same function written out: an OR, a latch transparent while its clock is low, and an
// AND. SYNTHESIS: ORFS reads the sources with Yosys's read_verilog, which defines it (its
// slang front end passes -D SYNTHESIS as well); Icarus does not.
//
// The OR parks the gate's CLK pin high while PD = 1, so the gate's latch and every node
// behind it stand still in SLEEP with CLK running. PD rises only while CLK is low: the OR's
// rise then closes the latch as GATE falls, and at most makes one GCLK edge at PD's rise,
// which the flops ignore (PD resets or sets them). A release while CLK is high leaves the
// pin high until CLK falls, so the first GCLK edge after it is a real CLK rise. CLK AND NOT
// PD would instead raise the pin at a release in CLK's high phase, with the latch still
// open, and make an extra edge.
module gb_clkgate (
    input  logic clk,   // CLK port, straight from the pin
    input  logic pd,    // PD port, straight from the pin: parks the clock and stops the gate
    output logic gclk   // gated clock: every flop of gb_ctrl
);
`ifdef SYNTHESIS
    logic clk_park;
    // or2_2: the kit's smallest OR outside the flow's DONT_USE_CELLS; one gate load
    sky130_fd_sc_hd__or2_2 u_park (
        .A(clk),
        .B(pd),
        .X(clk_park)
    );
    sky130_fd_sc_hd__dlclkp_1 u_icg (
        .CLK (clk_park),
        .GATE(~pd),
        .GCLK(gclk)
    );
`else
    logic clk_park, en_l;
    assign clk_park = clk | pd;
    always_latch begin
        if (!clk_park) en_l = ~pd;
    end
    assign gclk = clk_park & en_l;
`endif
endmodule
