`timescale 1ns/1ps
// gb_model access testbench

// Icarus 13 cannot pass a string parameter on to an instance: the corner comes by -DGB_CORNER.
`ifndef GB_CORNER
`define GB_CORNER "tt"
`endif
module gb_model_access_tb #(
    parameter int    N_WAKE      = 1,
    parameter real   T_CLK_ACT   = 0.45,
    parameter real   T_ACT_WL    = 0.50,
    parameter real   T_WL_CUT    = 0.55,
    parameter real   T_CUT_SAE   = 0.25,
    parameter real   T_SAE_SO    = 0.15,
    parameter real   T_SO_DOUT   = 0.35,
    parameter real   T_CLK_DEC   = 0.70,
    parameter real   T_ACT_WLEN  = 0.40,
    parameter real   DV_CUT_MV   = 400.0,
    parameter real   T_VDDP_ON   = 8.0,
    parameter real   I_PD_UA     = 4.0,
    parameter real   T_DOUT_HOLD = 1.5,
    parameter real   T_CLK_READY = 0.5,
    parameter real   T_PD_READY  = 0.5,
    parameter real   T_SETUP_A   = 0.2,
    parameter real   T_HOLD_A    = 0.2,
    parameter real   T_SETUP_RW  = 0.2,
    parameter real   T_HOLD_RW   = 0.2,
    parameter real   T_SETUP_DIN = 0.2,
    parameter real   T_HOLD_DIN  = 0.2,
    parameter real   T_HOLD_EN   = 0.2
);

    // the case's arrays, filled by the generated load_case
    localparam int MAX_OPS = 64;
    logic [7:0] preload [0:31];
    byte        op_kind [0:MAX_OPS-1];  // "R" or "W"
    logic [4:0] op_addr [0:MAX_OPS-1];
    logic [7:0] op_data [0:MAX_OPS-1];  // the data written, or the word a read must return

    `include "gb_model_access_case.svh"

    if (N_OPS > MAX_OPS) begin : g_too_long
        $error("gb_model_access_tb: the case has more than MAX_OPS operations");
    end

    logic [4:0] a = '0;
    logic       rw = 1'b0;
    logic [7:0] din = '0;
    logic [7:0] dout;
    logic       clk = 1'b0;
    logic       pd = 1'b1;
    logic       ready;

    gb_model #(
        .CORNER(`GB_CORNER), .N_WAKE(N_WAKE),
        .T_CLK_ACT(T_CLK_ACT), .T_ACT_WL(T_ACT_WL), .T_WL_CUT(T_WL_CUT),
        .T_CUT_SAE(T_CUT_SAE), .T_SAE_SO(T_SAE_SO), .T_SO_DOUT(T_SO_DOUT),
        .T_CLK_DEC(T_CLK_DEC), .T_ACT_WLEN(T_ACT_WLEN), .DV_CUT_MV(DV_CUT_MV),
        .T_VDDP_ON(T_VDDP_ON), .I_PD_UA(I_PD_UA),
        .T_DOUT_HOLD(T_DOUT_HOLD), .T_CLK_READY(T_CLK_READY), .T_PD_READY(T_PD_READY),
        .T_SETUP_A(T_SETUP_A), .T_HOLD_A(T_HOLD_A), .T_SETUP_RW(T_SETUP_RW),
        .T_HOLD_RW(T_HOLD_RW), .T_SETUP_DIN(T_SETUP_DIN), .T_HOLD_DIN(T_HOLD_DIN),
        .T_HOLD_EN(T_HOLD_EN)
    ) dut (
        .A(a), .RW(rw), .DIN(din), .DOUT(dout), .CLK(clk), .PD(pd), .READY(ready)
    );


    // the last change of DOUT
    realtime t_dout = 0.0;
    always @(dout) t_dout = $realtime;

    function automatic realtime edge_ns(input int k);
        return T0_NS + PERIOD_NS * k;
    endfunction

    // CLK: rises at edge k, falls half a period later
    initial begin
        #(T0_NS);
        forever begin
            clk = 1'b1;
            #(PERIOD_NS / 2.0);
            clk = 1'b0;
            #(PERIOD_NS / 2.0);
        end
    end

    initial begin
        #(PD_FALL_NS);
        pd = 1'b0;
    end

    // the array's background, as the transistor decks' .ic sets it
    initial begin
        load_case();
        for (int w = 0; w < 32; w++) dut.mem[w] = preload[w];
    end

    int n_reads = 0, n_wrong = 0;

    initial begin : drive
        #0;
        for (int i = 0; i < N_OPS; i++) begin
            // pins for the access at edge FIRST_EDGE + i, set after the edge before it
            #(edge_ns(FIRST_EDGE + i - 1) + PIN_AFTER_NS - $realtime);
            a   = op_addr[i];
            rw  = (op_kind[i] == "R");
            din = (op_kind[i] == "W") ? op_data[i] : 8'h00;
        end
    end

    initial begin : measure
        realtime t_clk;
        logic [7:0] got;
        #0;
        for (int i = 0; i < N_OPS; i++) begin
            if (op_kind[i] != "R") continue;
            t_clk = edge_ns(FIRST_EDGE + i);
            // just before the next edge: the word read, and its access
            #(t_clk + PERIOD_NS - 0.05 - $realtime);
            got = dout;
            n_reads++;
            // a wrong word, or a DOUT that did not move after the edge, is wrong
            if (got !== op_data[i] || t_dout <= t_clk) n_wrong++;
            $display("read edge %0d word %0d: expected 0x%02X, DOUT 0x%02X at %0.4f ns, access %0.4f ns",
                     FIRST_EDGE + i, op_addr[i], op_data[i], got, t_dout, t_dout - t_clk);
        end
        $display("done: %0d reads, %0d wrong", n_reads, n_wrong);
        if (n_wrong != 0) $fatal(1, "gb_model_access_tb: %0d wrong words", n_wrong);
        $finish(0);
    end
endmodule
