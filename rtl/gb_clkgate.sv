`timescale 1ns/1ps
// gb_ctrl clock root

// The OR parks the gate's CLK pin high while PD = 1, so nothing behind it toggles in SLEEP. A
// release while CLK is high leaves the pin high until CLK falls, so the first gated edge is a
// real CLK rise; CLK AND NOT PD would make an extra edge there. SYNTHESIS selects the kit cells
// (Yosys defines it), Icarus the same function written out.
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
