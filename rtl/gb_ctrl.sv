`timescale 1ns/1ps
// gb_ctrl: wake-up sequencer of gurnard-bank.
//
// SLEEP: header off, wordline clamps on and SA outputs isolated, precharge forced, READY low.
// RUN:   header on, clamps released, precharge released, READY high.
//
// PD = 1 enters SLEEP at once, whatever the clock does (asynchronous set/reset of every flop,
// and one gate behind each output flop). PD = 0 turns the header on at once and starts the
// wake: the release passes a two-flop synchroniser on the ungated CLK (s1 at edge k, s2 at
// edge k+1), and READY, CLAMP and PRE_F change together at edge k + 1 + N_WAKE, from flops.
// The reasons are in the design review of the plan, DR-6 and DR-7.
//
// The port order is the co-simulation order: d_cosim's input vector is [clk pd], its output
// vector [ready clamp pre_f hdr_en].
module gb_ctrl #(
    parameter int N_WAKE = 1  // edges after s2 before READY: 0 or 1 (wake-up budget: 2 misses 50 ns)
) (
    input  logic clk,     // bench clock, never gated here
    input  logic pd,      // 1 = power down; 1 through power-up, for at least one CLK edge
    output logic ready,   // 1 = accesses are taken (gb_inreg samples it as EN)
    output logic clamp,   // 1 = wordline clamps on, SA outputs isolated from gb_outbuf
    output logic pre_f,   // 1 = precharge forced, no access
    output logic hdr_en   // 1 = periphery header on
);

    if (N_WAKE != 0 && N_WAKE != 1) begin : g_bad_n_wake
        $error("gb_ctrl: N_WAKE must be 0 or 1");
    end

    // Header: the one output that is not from a flop. It follows PD through a single gate, so
    // VDDP ramps while the synchroniser counts and the synchroniser costs no wake time; at PD's
    // rise it turns the header off at once, like the SLEEP outputs below.
    assign hdr_en = ~pd;

    // Synchroniser on the ungated clock. A PD fall near an edge may leave s1 metastable or give
    // a recovery violation; s2 has a cycle to settle (DR-7). Reset by PD, so PD = 1 through
    // power-up leaves it known. D = 1: the release is the only event it carries.
    logic s1, s2;
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            s1 <= 1'b0;
            s2 <= 1'b0;
        end else begin
            s1 <= 1'b1;
            s2 <= s1;
        end
    end

    // The synchronised release. N_WAKE = 1 takes s2, so only the synchroniser's resolved stage
    // reaches the clock gate and the FSM; N_WAKE = 0 takes s1 so that READY rises at edge k+1,
    // the output flops then acting as the second stage (less settling time: a wake-time option).
    logic wake;
    assign wake = (N_WAKE == 0) ? s1 : s2;

    // Clock gate at the FSM's root: latch transparent while CLK is low, AND with CLK. Its enable
    // is the synchroniser, never the FSM's own state, so a clock gated in SLEEP cannot hang the
    // FSM (DR-7); the latch holds the enable through CLK's high phase, so a release or a PD rise
    // never makes a runt edge. In SLEEP the FSM's flops get no clock (the synchroniser's power
    // is all that counts). The latch needs no reset: PD clears its input and holds every flop
    // behind it.
    logic en_l, gclk;
    always_latch begin
        if (!clk) en_l = wake;
    end
    assign gclk = clk & en_l;

    // State register. RUN is two bits away from SLEEP, so one upset cannot wake the macro;
    // the two other codes are unused and return to SLEEP at the next edge.
    localparam logic [1:0] S_SLEEP = 2'b00;
    localparam logic [1:0] S_RUN   = 2'b11;

    logic [1:0] state, state_d;
    always_comb begin
        case (state)
            S_SLEEP: state_d = wake ? S_RUN : S_SLEEP;  // gclk runs only after the release
            S_RUN:   state_d = wake ? S_RUN : S_SLEEP;
            default: state_d = S_SLEEP;                 // unused codes: back to SLEEP
        endcase
    end

    // Output flops loaded with the decode of the next state, so they always equal the decode
    // of the state: no decode glitch reaches the periphery (DR-6), and every code other than
    // RUN, the unused ones included, gives SLEEP's outputs. PD sets or resets them at once.
    logic ready_q, clamp_q, pre_f_q;
    always_ff @(posedge gclk or posedge pd) begin
        if (pd) begin
            state   <= S_SLEEP;
            ready_q <= 1'b0;
            clamp_q <= 1'b1;
            pre_f_q <= 1'b1;
        end else begin
            state   <= state_d;
            ready_q <= (state_d == S_RUN);
            clamp_q <= (state_d != S_RUN);
            pre_f_q <= (state_d != S_RUN);
        end
    end

    // PD also forces SLEEP's values behind the flops, one gate each. A flop's reset acts on a
    // level, but a simulator sees only PD's edges: with PD = 1 from time zero (power-up, and
    // every bench) the flops stay unknown until the first clock edge. The gate makes the
    // outputs known whenever PD = 1, as the silicon is, and adds no glitch: its other input
    // is a flop, and PD only moves the output towards SLEEP or, at the release, finds the
    // flops already reset. READY's rise and CLAMP's and PRE_F's falls still come from the flops.
    assign ready = ready_q & ~pd;
    assign clamp = clamp_q | pd;
    assign pre_f = pre_f_q | pd;

endmodule
