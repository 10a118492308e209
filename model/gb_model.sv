`timescale 1ns/1ps
// gurnard-bank timed model
`include "gb_model_corners.svh"

module gb_model #(
    parameter string CORNER       = "tt",
    parameter int    N_WAKE       = 1,

    // read stages, ns
    parameter real   T_CLK_ACT    = `GB_MODEL_DEFAULT_T_CLK_ACT,
    parameter real   T_ACT_WL     = `GB_MODEL_DEFAULT_T_ACT_WL,
    parameter real   T_WL_CUT     = `GB_MODEL_DEFAULT_T_WL_CUT,
    parameter real   T_CUT_SAE    = `GB_MODEL_DEFAULT_T_CUT_SAE,
    parameter real   T_SAE_SO     = `GB_MODEL_DEFAULT_T_SAE_SO,
    parameter real   T_SO_DOUT    = `GB_MODEL_DEFAULT_T_SO_DOUT,

    // read checks
    parameter real   T_CLK_DEC    = `GB_MODEL_DEFAULT_T_CLK_DEC,
    parameter real   T_ACT_WLEN   = `GB_MODEL_DEFAULT_T_ACT_WLEN,
    parameter real   DV_CUT_MV    = `GB_MODEL_DEFAULT_DV_CUT_MV,
    parameter real   DV_FLOOR_MV  = 120.0,

    // wake and power-down
    parameter real   T_VDDP_ON    = `GB_MODEL_DEFAULT_T_VDDP_ON,
    parameter real   T_PD_SETUP   = 1.5,
    parameter real   I_PD_UA      = `GB_MODEL_DEFAULT_I_PD_UA,

    // pin timing, ns
    parameter real   T_DOUT_HOLD  = `GB_MODEL_DEFAULT_T_DOUT_HOLD,
    parameter real   T_CLK_READY  = `GB_MODEL_DEFAULT_T_CLK_READY,
    parameter real   T_PD_READY   = `GB_MODEL_DEFAULT_T_PD_READY,
    parameter real   T_SETUP_A    = `GB_MODEL_DEFAULT_T_SETUP_A,
    parameter real   T_HOLD_A     = `GB_MODEL_DEFAULT_T_HOLD_A,
    parameter real   T_SETUP_RW   = `GB_MODEL_DEFAULT_T_SETUP_RW,
    parameter real   T_HOLD_RW    = `GB_MODEL_DEFAULT_T_HOLD_RW,
    parameter real   T_SETUP_DIN  = `GB_MODEL_DEFAULT_T_SETUP_DIN,
    parameter real   T_HOLD_DIN   = `GB_MODEL_DEFAULT_T_HOLD_DIN,
    parameter real   T_HOLD_EN    = `GB_MODEL_DEFAULT_T_HOLD_EN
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
    localparam bit  DEC_OK   = T_CLK_DEC <= T_CLK_ACT + T_ACT_WLEN;
    localparam bit  DV_OK    = DV_CUT_MV >= DV_FLOOR_MV;
    // READY must change after gb_inreg's EN flop has closed on it
    localparam bit  EN_OK    = T_CLK_READY > T_HOLD_EN;

    // wake-up FSM, as built
    logic ready_ctrl, clamp, pre_f, hdr_en;
`ifdef GB_CTRL_NETLIST
    // routed netlist, built with N_WAKE = 1
    if (N_WAKE != 1) begin : g_netlist_n_wake
        $error("gb_model: the routed gb_ctrl is built with N_WAKE = 1");
    end
    gb_ctrl u_ctrl (
`else
    gb_ctrl #(.N_WAKE(N_WAKE)) u_ctrl (
`endif
        .clk(CLK), .pd(PD), .ready(ready_ctrl), .clamp(clamp), .pre_f(pre_f), .hdr_en(hdr_en)
    );

    // array on VDD, kept in SLEEP; unwritten words unknown
    logic [7:0] mem [0:31];

    // READY after its delay: a rise from the edge, a fall from PD
    assign #(T_CLK_READY, T_PD_READY) READY = ready_ctrl;

    // header delay, restarted by every PD fall
    realtime t_hdr_on = 0.0;
    always @(posedge hdr_en) t_hdr_on = $realtime;

    function automatic bit vddp_ok();
        return hdr_en === 1'b1 && ($realtime - t_hdr_on) >= T_VDDP_ON;
    endfunction

    // VDD current for the chip's power estimate; active current not modelled (0)
    real i_vdd_ua;
    always @(PD) i_vdd_ua = PD ? I_PD_UA : 0.0;

    // last change of each input pin
    realtime t_a [0:4];
    realtime t_rw = -1.0e9;
    realtime t_din [0:7];
    initial begin
        for (int i = 0; i < 5; i++) t_a[i] = -1.0e9;
        for (int i = 0; i < 8; i++) t_din[i] = -1.0e9;
    end

    logic [4:0] a_prev = 'x;
    logic [7:0] din_prev = 'x;
    always @(A) begin
        for (int i = 0; i < 5; i++) if (A[i] !== a_prev[i]) t_a[i] = $realtime;
        a_prev = A;
        hold_check();
    end
    always @(RW) begin
        t_rw = $realtime;
        hold_check();
    end
    always @(DIN) begin
        for (int i = 0; i < 8; i++) if (DIN[i] !== din_prev[i]) t_din[i] = $realtime;
        din_prev = DIN;
        hold_check();
    end

    // the access in flight: its edge, kind and sampled pins
    realtime    t_edge = -1.0e9;
    bit         edge_access = 1'b0;
    logic       edge_rw;
    logic [4:0] edge_a;
    logic [4:0] hold_a_bad;
    logic [7:0] hold_din_bad;
    bit         hold_rw_bad;

    // DOUT: the last word until T_DOUT_HOLD after a read's edge, unknown until the access, then the word
    int unsigned read_seq = 0;
    int unsigned read_bad = 0;
    initial DOUT = 8'bx;

    // PD timing: its last rise and the read in flight
    realtime t_pd_rise = -1.0e9;
    realtime t_read_end = -1.0e9;

    always @(posedge PD) begin
        t_pd_rise = $realtime;
        if ($realtime < t_read_end) begin
            $error("gb_model(%s): PD rose %0.3f ns before the read's DOUT was valid", CORNER,
                   t_read_end - $realtime);
            read_bad = read_seq;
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
        if (!EN_OK)
            $error("gb_model(%s): READY moves %0.3f ns after CLK, inside EN's %0.3f ns hold: accesses unknown",
                   CORNER, T_CLK_READY, T_HOLD_EN);
    end

    // Words that a write with unsure address bits may have reached: every word that agrees
    // with the sampled address on the sure bits.
    task automatic spoil_words(input logic [4:0] a, input logic [4:0] unsure, input logic [7:0] bits);
        for (int w = 0; w < 32; w++)
            if (((w[4:0] ^ a) & ~unsure) == 5'b0 || $isunknown(a))
                for (int b = 0; b < 8; b++) if (bits[b]) mem[w][b] = 1'bx;
    endtask

    function automatic string pin_names(input bit a, input bit rw, input bit din);
        string s;
        s = "";
        if (a) s = "A";
        if (rw) s = {s, (s.len() == 0) ? "RW" : ", RW"};
        if (din) s = {s, (s.len() == 0) ? "DIN" : ", DIN"};
        return s;
    endfunction

    // a pin that moves inside its hold after an access edge makes that access unknown
    task automatic hold_check();
        realtime dt;
        logic [4:0] a_bad;
        logic [7:0] din_bad;
        bit rw_bad;
        if (!edge_access) return;
        dt = $realtime - t_edge;
        a_bad = '0;
        din_bad = '0;
        for (int i = 0; i < 5; i++) a_bad[i] = (t_a[i] == $realtime) && dt < T_HOLD_A;
        for (int i = 0; i < 8; i++)
            din_bad[i] = edge_rw === 1'b0 && (t_din[i] == $realtime) && dt < T_HOLD_DIN;
        rw_bad = (t_rw == $realtime) && dt < T_HOLD_RW;
        a_bad   = a_bad & ~hold_a_bad;
        din_bad = din_bad & ~hold_din_bad;
        rw_bad  = rw_bad && !hold_rw_bad;
        if (a_bad == '0 && din_bad == '0 && !rw_bad) return;
        hold_a_bad   = hold_a_bad | a_bad;
        hold_din_bad = hold_din_bad | din_bad;
        hold_rw_bad  = hold_rw_bad | rw_bad;
        $error("gb_model(%s): %s changed %0.3f ns after CLK, inside its hold", CORNER,
               pin_names(a_bad != '0, rw_bad, din_bad != '0), dt);
        spoil(edge_rw, edge_a, a_bad, din_bad, rw_bad);
    endtask

    // the outcome of a late pin: a read's DOUT, a write's word
    task automatic spoil(input logic rw, input logic [4:0] a, input logic [4:0] a_bad,
                         input logic [7:0] din_bad, input bit rw_bad);
        if (rw === 1'b1 || rw_bad) begin
            read_bad = read_seq;
            if ($realtime >= t_read_end - T_ACCESS + T_DOUT_HOLD) DOUT = 8'bx;
        end
        if (rw === 1'b0 || rw_bad)
            spoil_words(a, a_bad, (rw_bad || a_bad != '0) ? 8'hFF : din_bad);
    endtask

    always @(posedge CLK) begin : access
        logic       en, rw;
        logic [4:0] a, a_late;
        logic [7:0] d, d_late;
        bit         pd_late, rw_late;
        realtime    now;
        now = $realtime;
        en = READY;
        rw = RW;
        a  = A;
        d  = DIN;
        pd_late = (now - t_pd_rise) < T_PD_SETUP;
        for (int i = 0; i < 5; i++) a_late[i] = (now - t_a[i]) < T_SETUP_A;
        for (int i = 0; i < 8; i++) d_late[i] = (now - t_din[i]) < T_SETUP_DIN;
        rw_late = (now - t_rw) < T_SETUP_RW;
        edge_access = 1'b0;

        if (pd_late) begin
            $error("gb_model(%s): PD rose %0.3f ns before CLK, inside its %0.3f ns setup",
                   CORNER, now - t_pd_rise, T_PD_SETUP);
            // READY fell too late to be sure: this edge may have started an access
            if (rw === 1'b0) begin
                if (!$isunknown(a)) mem[a] = 8'bx;
            end else DOUT = 8'bx;
        end else if (en === 1'bx || en === 1'bz) begin
            $error("gb_model(%s): READY unknown at CLK", CORNER);
            DOUT = 8'bx;
        end else if (en) begin
            if (!vddp_ok()) $error("gb_model(%s): access before VDDP settled", CORNER);
            t_edge       = now;
            edge_access  = 1'b1;
            edge_rw      = rw;
            edge_a       = a;
            hold_a_bad   = '0;
            hold_din_bad = '0;
            hold_rw_bad  = 1'b0;
            if (rw === 1'b0) begin
                if ($isunknown(a)) begin
                    $error("gb_model(%s): write with an unknown address", CORNER);
                    for (int w = 0; w < 32; w++) mem[w] = 8'bx;
                end else mem[a] = vddp_ok() ? d : 8'bx;
            end else if (rw === 1'b1) begin
                read(a, vddp_ok() && DEC_OK && DV_OK && EN_OK);
            end else begin
                $error("gb_model(%s): RW unknown at CLK", CORNER);
                DOUT = 8'bx;
                if (!$isunknown(a)) mem[a] = 8'bx;
            end
            if (a_late != '0 || rw_late || (rw === 1'b0 && d_late != '0)) begin
                $error("gb_model(%s): %s changed inside its setup before CLK", CORNER,
                       pin_names(a_late != '0, rw_late, rw === 1'b0 && d_late != '0));
                spoil(rw, a, a_late, (rw === 1'b0) ? d_late : 8'h00, rw_late);
            end
        end
    end

    // one read: the old word held, then unknown, then the word at the access time
    task automatic read(input logic [4:0] a, input bit ok);
        int unsigned my_seq;
        logic [7:0]  word;
        read_seq = read_seq + 1;
        my_seq = read_seq;
        word = (ok && !$isunknown(a)) ? mem[a] : 8'bx;
        t_read_end = $realtime + T_ACCESS;
        fork
            begin
                #(T_DOUT_HOLD);
                if (read_seq == my_seq) DOUT = 8'bx;
                #(T_ACCESS - T_DOUT_HOLD);
                if (read_seq == my_seq) DOUT = (read_bad == my_seq) ? 8'bx : word;
            end
        join_none
    endtask

endmodule
