`timescale 1ns/1ps
// gb_model: timed model of the gurnard-bank macro (32 words x 8 bits), for chip simulations.
// Not for synthesis.
//
// Pins as on the macro: A[4:0], RW (1 read, 0 write), DIN[7:0] sampled at CLK's rise;
// DOUT[7:0] the last word read; PD (1 = power down) and READY. The wake-up FSM is the RTL
// itself (rtl/gb_ctrl.sv), so READY takes the FSM's edges: PD's rise enters SLEEP at once,
// PD's fall turns the header on and READY rises at edge k + 1 + N_WAKE after the release is
// caught at edge k.
//
// An edge is an access when READY was high before it (READY is sampled as EN with the
// address, as gb_inreg does). A write stores DIN at the edge; DOUT holds. A read makes DOUT
// unknown from the edge until the read access has passed, then DOUT takes the word:
//
//   t_access = T_CLK_ACT    CLK pin to ACT: clock buffer, one-shot, ACT latch (gb_timing)
//            + T_ACT_WL     chain tap d1, WLEN, NAND3, wordline driver to the far column
//            + T_WL_CUT     wordline to the selected read-mux gate at 90 %: the bitline window,
//                           set by the chain (tap d2)
//            + T_CUT_SAE    cut-off to SAE at 50 % (tap d3)
//            + T_SAE_SO     SAE to the SA output at 50 %: the latch resolves
//            + T_SO_DOUT    SA output through gb_outbuf's set/reset latch to DOUT valid (its
//                           last entry into 90 % of VDD for a one, 10 % for a zero)
//
// Each delay is measured at its corner on the blocks that set it, fed through gb_header, by
// the `model` bench (bench/model/), which writes one parameter set per corner. Two figures of
// the same runs are checks, not delays: the row decoder must settle (T_CLK_DEC) before the
// wordline tap opens (T_CLK_ACT + T_ACT_WLEN), and the differential held on the SA's inputs
// at the cut-off (DV_CUT_MV) must reach DV_FLOOR_MV; where either fails, reads return
// unknown data.
//
// Wake-up and power-down: VDDP is within 5 % of VDD T_VDDP_ON after the header turns on (PD's
// fall); an access taken before that returns unknown data (a read) or leaves the word
// unknown (a write). I_PD_UA is the macro's VDD current plus its pins' in SLEEP at the corner
// (pins held high, CLK held; gb_ctrl not included: its transistors are not in the bench),
// for the chip's power estimate (real variable i_vdd_ua).
//
// Pin timing checked here: PD may rise only after the read in flight has put out its word and
// at least T_PD_SETUP before the next CLK rise (the architecture's PD setup). A PD rise that
// breaks it makes that edge's outcome unknown: the word addressed by an offered write, and
// DOUT for a read. Not modelled: setup and hold of A, RW and DIN to CLK (no bench
// characterises them), and READY's delay behind the FSM's flops (READY changes with the
// RTL's edges).
module gb_model #(
    parameter string CORNER       = "tt",   // the corner of the parameter set, for messages
    parameter int    N_WAKE       = 1,      // gb_ctrl's wake edges after the synchroniser
    // Defaults: the tt set (1.8 V, 27 C) of model/gb_model_corners.svh, which holds every
    // corner's set as the `model` bench measured it (GB_MODEL_<CORNER> macros).
    // read access, ns
    parameter real   T_CLK_ACT    = 0.3264,
    parameter real   T_ACT_WL     = 0.7749,
    parameter real   T_WL_CUT     = 0.5966,
    parameter real   T_CUT_SAE    = 0.1068,
    parameter real   T_SAE_SO     = 0.1661,
    parameter real   T_SO_DOUT    = 0.2109,
    // checks of the read, from the same runs
    parameter real   T_CLK_DEC    = 0.6501, // CLK to the row decoder's last input settled, ns
    parameter real   T_ACT_WLEN   = 0.5765, // ACT to WLEN at 50 %, ns
    parameter real   DV_CUT_MV    = 494.5355, // ST - SB at the cut-off, mV
    parameter real   DV_FLOOR_MV  = 120.0,  // the specification's least differential at SAE
    // wake-up and power-down
    parameter real   T_VDDP_ON    = 7.7560, // HDR_EN's rise (PD's fall) to VDDP within 5 % of VDD, ns
    parameter real   T_PD_SETUP   = 1.5,    // PD's rise to the next CLK rise, least, ns
    parameter real   I_PD_UA      = 1.5062  // VDD and pin current in SLEEP, uA
) (
    input  logic [4:0] A,
    input  logic       RW,
    input  logic [7:0] DIN,
    output logic [7:0] DOUT,
    input  logic       CLK,
    input  logic       PD,
    output logic       READY
);

    localparam real T_ACCESS = T_CLK_ACT + T_ACT_WL + T_WL_CUT + T_CUT_SAE + T_SAE_SO + T_SO_DOUT;
    // the decoder must settle before the wordline tap lets a row rise
    localparam bit  DEC_OK   = T_CLK_DEC <= T_CLK_ACT + T_ACT_WLEN;
    localparam bit  DV_OK    = DV_CUT_MV >= DV_FLOOR_MV;

    // The wake-up FSM, as synthesised into the macro.
    logic clamp, pre_f, hdr_en;
`ifdef GB_CTRL_NETLIST
    // routed netlist, built with N_WAKE = 1
    if (N_WAKE != 1) begin : g_netlist_n_wake
        $error("gb_model: the routed gb_ctrl is built with N_WAKE = 1");
    end
    gb_ctrl u_ctrl (
`else
    gb_ctrl #(.N_WAKE(N_WAKE)) u_ctrl (
`endif
        .clk(CLK), .pd(PD), .ready(READY), .clamp(clamp), .pre_f(pre_f), .hdr_en(hdr_en)
    );

    // The array: on VDD, kept through SLEEP. Unwritten words are unknown, as a 6T cell is.
    logic [7:0] mem [0:31];

    // VDDP settled: T_VDDP_ON after the header turns on; off at once with it.
    logic vddp_ok = 1'b0;
    always @(hdr_en) begin
        if (!hdr_en) vddp_ok = 1'b0;
        else begin
            #(T_VDDP_ON);
            if (hdr_en) vddp_ok = 1'b1;
        end
    end

    // VDD current, for the chip's power estimate: SLEEP's figure while PD is high.
    real i_vdd_ua;
    always @(PD) i_vdd_ua = PD ? I_PD_UA : 0.0;  // active current is not modelled (0 = unknown)

    // DOUT: held through writes and power-down; unknown from a read's edge until its access.
    int unsigned read_seq = 0;
    initial DOUT = 8'bx;

    // PD pin timing: time of PD's last rise, and the read in flight.
    realtime t_pd_rise = -1.0e9;
    realtime t_read_end = -1.0e9;
    always @(posedge PD) begin
        t_pd_rise = $realtime;
        if ($realtime < t_read_end) begin
            $error("gb_model(%s): PD rose %0.3f ns before the read's DOUT was valid", CORNER,
                   t_read_end - $realtime);
            read_seq = read_seq + 1;  // cancel the pending word
            DOUT = 8'bx;
        end
    end

    initial begin
        if (!DEC_OK)
            $error("gb_model(%s): decoder settles at %0.3f ns, after the wordline tap at %0.3f ns: reads unknown",
                   CORNER, T_CLK_DEC, T_CLK_ACT + T_ACT_WLEN);
        if (!DV_OK)
            $error("gb_model(%s): %0.1f mV at the cut-off, under the %0.1f mV floor: reads unknown",
                   CORNER, DV_CUT_MV, DV_FLOOR_MV);
    end

    always @(posedge CLK) begin : access
        logic       en, rw;
        logic [4:0] a;
        logic [7:0] d;
        bit         pd_late;
        en = READY;  // sampled before the FSM's flops move at this edge
        rw = RW;
        a  = A;
        d  = DIN;
        pd_late = ($realtime - t_pd_rise) < T_PD_SETUP;
        if (pd_late) begin
            $error("gb_model(%s): PD rose %0.3f ns before CLK, inside its %0.3f ns setup",
                   CORNER, $realtime - t_pd_rise, T_PD_SETUP);
            // READY fell too late to be sure: this edge may have started an access
            if (rw === 1'b0) begin
                if (!$isunknown(a)) mem[a] = 8'bx;
            end else DOUT = 8'bx;
        end else if (en === 1'bx || en === 1'bz) begin
            $error("gb_model(%s): READY unknown at CLK", CORNER);
            DOUT = 8'bx;
        end else if (en) begin
            if (!vddp_ok) $error("gb_model(%s): access before VDDP settled", CORNER);
            if (rw === 1'b0) begin
                if ($isunknown(a)) begin
                    $error("gb_model(%s): write with an unknown address", CORNER);
                    for (int w = 0; w < 32; w++) mem[w] = 8'bx;
                end else mem[a] = vddp_ok ? d : 8'bx;
            end else if (rw === 1'b1) begin
                read(a, vddp_ok && DEC_OK && DV_OK);
            end else begin
                $error("gb_model(%s): RW unknown at CLK", CORNER);
                DOUT = 8'bx;
                if (!$isunknown(a)) mem[a] = 8'bx;
            end
        end
    end

    // One read: DOUT unknown now, the word at the edge plus the access time.
    task automatic read(input logic [4:0] a, input bit ok);
        int unsigned my_seq;
        logic [7:0]  word;
        read_seq = read_seq + 1;
        my_seq = read_seq;
        word = (ok && !$isunknown(a)) ? mem[a] : 8'bx;
        DOUT = 8'bx;
        t_read_end = $realtime + T_ACCESS;
        fork
            begin
                #(T_ACCESS);
                if (read_seq == my_seq) DOUT = word;
            end
        join_none
    endtask

endmodule
