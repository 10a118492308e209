`timescale 1ns/1ps
// gb_ctrl: wake-up sequencer of gurnard-bank.
//
// SLEEP: header off, wordline clamps on and SA outputs isolated, precharge forced, READY low.
// RUN:   header on, clamps released, precharge released, READY high.
//
// PD = 1 enters SLEEP at once, whatever the clock does (asynchronous set/reset of every flop,
// and one gate behind each output flop). PD = 0 turns the header on at once and starts the
// wake: the release passes a two-flop synchroniser (s1 at edge k, s2 at edge k+1), and READY,
// CLAMP and PRE_F change together at edge k + 1 + N_WAKE, from flops. The reasons are in the
// design review of the plan, DR-6 and DR-7.
//
// Clock: CLK OR PD, then the kit's clock gate enabled by PD low (gb_clkgate:
// sky130_fd_sc_hd__or2_2 and sky130_fd_sc_hd__dlclkp_1), and every flop of gb_ctrl behind
// it, so that nothing of gb_ctrl toggles while PD = 1, the gate's own latch included (a
// clocked flop costs about 2.5 uA at ff_hot and 100 MHz, the gate's latch 1.7 uA).
//
// The port order is the co-simulation order: d_cosim's input vector is [clk pd], its output
// vector [ready clamp pre_f hdr_en].
module gb_ctrl #(
    parameter int N_WAKE = 1  // edges after s2 before READY: 0 or 1 (wake-up budget: 2 misses 50 ns)
) (
    input  logic clk,     // bench clock; its only load is the clock root's OR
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

    // Clock root: CLK OR PD into the clock gate, enabled by PD low. With PD = 1 the OR holds
    // the gate's CLK pin high, so its latch is closed and GCLK stands still whatever CLK does.
    // PD's legal rise (second half of the cycle, CLK low) raises that pin and drops GATE at
    // once: the latch closes on either value, so at most one GCLK rise, at PD's rise, which
    // only re-takes the values that PD is resetting. A release while CLK is high leaves the
    // pin high until CLK falls; the latch then opens on GATE = 1 and the next CLK rise is
    // the first GCLK edge (edge k). A release while CLK is low drops the pin and opens the
    // latch at once: the next CLK rise is edge k, and a release close to it may catch the
    // latch as it closes and give one runt or late GCLK edge. Every flop behind the gate then
    // holds its reset value at its D input except s1: s2's D is s1 (still 0), the state and
    // output flops' D is the decode of SLEEP (wake = 0). So the runt can only leave s1
    // unresolved, which is what a release near the edge already does to s1 through its
    // reset's recovery time; edge k+1 is whole and s2 has a cycle to settle (DR-7). At worst
    // the release is seen one edge later, which the wake-up budget counts as the release
    // just after an edge.
    logic gclk;
    gb_clkgate u_clkgate (
        .clk (clk),
        .pd  (pd),
        .gclk(gclk)
    );

    // The flops' asynchronous reset: PD. A flop's reset acts on a level, so PD = 1 through
    // power-up leaves every flop known with no clock edge, as the silicon is. An event-driven
    // simulator sees only edges, and a PD already 1 at time zero reaches Icarus before the
    // flops' processes wait for its rise: outside synthesis, rst is held low for the first
    // picosecond so that PD's level arrives as a rise. Synthesis takes PD itself.
    logic rst;
`ifdef SYNTHESIS
    assign rst = pd;
`else
    logic sim_started = 1'b0;
    initial #0.001 sim_started = 1'b1;
    assign rst = pd & sim_started;
`endif

    // Synchroniser on the gated clock. Reset by PD. D = 1: the release is the only event it
    // carries.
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

    // The synchronised release. N_WAKE = 1 takes s2, so only the synchroniser's resolved stage
    // reaches the FSM; N_WAKE = 0 takes s1 so that READY rises at edge k+1, the output flops
    // then acting as the second stage (less settling time: a wake-time option).
    logic wake;
    assign wake = (N_WAKE == 0) ? s1 : s2;

    // State register. RUN is two bits away from SLEEP, so one upset cannot wake the macro;
    // the two other codes are unused and return to SLEEP at the next edge.
    localparam logic [1:0] S_SLEEP = 2'b00;
    localparam logic [1:0] S_RUN   = 2'b11;

    logic [1:0] state, state_d;
    always_comb begin
        case (state)
            S_SLEEP: state_d = wake ? S_RUN : S_SLEEP;
            S_RUN:   state_d = wake ? S_RUN : S_SLEEP;
            default: state_d = S_SLEEP;                 // unused codes: back to SLEEP
        endcase
    end

    // Output flops loaded with the decode of the next state, so they always equal the decode
    // of the state: no decode glitch reaches the periphery (DR-6), and every code other than
    // RUN, the unused ones included, gives SLEEP's outputs. PD sets or resets them at once.
    logic ready_q, clamp_q, pre_f_q;
    always_ff @(posedge gclk or posedge rst) begin
        if (rst) begin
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

    // PD also forces SLEEP's values behind the flops, one gate each: the outputs reach SLEEP
    // through one gate and their output buffer, not through a flop's reset-to-Q, inside PD's
    // 1.5 ns setup. The gate adds no glitch: its other input is a flop, and PD only moves the
    // output towards SLEEP or, at the release, finds the flops already reset. READY's rise and CLAMP's and PRE_F's falls still come from the flops.
    assign ready = ready_q & ~pd;
    assign clamp = clamp_q | pd;
    assign pre_f = pre_f_q | pd;

endmodule
