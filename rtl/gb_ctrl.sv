// gb_ctrl: wake-up sequencer
`timescale 1ns/1ps

// Keep the port order: d_cosim maps its input vector [clk pd] and its output vector
// [ready clamp pre_f hdr_en] onto the ports in this order.
module gb_ctrl #(
    parameter int N_WAKE = 1  // edges after s2 before READY, 0 or 1
) (
    input  logic clk,
    input  logic pd,
    output logic ready,
    output logic clamp,
    output logic pre_f,
    output logic hdr_en
);

    if (N_WAKE != 0 && N_WAKE != 1) begin : g_bad_n_wake
        $error("gb_ctrl: N_WAKE must be 0 or 1");
    end

    // header, straight from PD
    assign hdr_en = ~pd;

    // clock root, parked while PD = 1
    logic gclk;
    gb_clkgate u_clkgate (
        .clk (clk),
        .pd  (pd),
        .gclk(gclk)
    );

    // A flop's reset is a level in silicon but an edge in simulation, and a PD already high at
    // time zero reaches Icarus before the flops wait for its rise. Outside synthesis, rst is
    // held low for the first picosecond so that PD's level arrives as a rise.
    logic rst;
`ifdef SYNTHESIS
    assign rst = pd;
`else
    logic sim_started = 1'b0;
    initial #0.001 sim_started = 1'b1;
    assign rst = pd & sim_started;
`endif

    // synchroniser
    logic s1, s2;
    always_ff @(posedge gclk or posedge rst) begin
        if (rst) begin
            s1 <= 1'b0;
            s2 <= 1'b0;
        end else begin
            s1 <= 1'b1;
            s2 <= s1;
        end
    end

    // synchronised release
    logic wake;
    assign wake = (N_WAKE == 0) ? s1 : s2;

    // output flops: ready_q reset, clamp_q set (it gives CLAMP and PRE_F)
    //
    // A release close to an edge can give one runt or late gated edge. Every flop's D then
    // equals its reset value except s1's, so the runt can only leave s1 unresolved, and s2
    // has a whole cycle to settle it.
    logic ready_q, clamp_q;
    always_ff @(posedge gclk or posedge rst) begin
        if (rst) begin
            ready_q <= 1'b0;
            clamp_q <= 1'b1;
        end else begin
            ready_q <= wake;
            clamp_q <= ~wake;
        end
    end

    // SLEEP's values forced behind the flops. PD reaches the outputs through one gate each,
    // not through a flop's reset, to stay inside its 1.5 ns setup.
    assign ready = ready_q & ~pd;
    assign clamp = clamp_q | pd;
    assign pre_f = clamp_q | pd;

endmodule
