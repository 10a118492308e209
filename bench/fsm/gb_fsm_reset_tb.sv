// gb_fsm_reset_tb: reset test of gb_ctrl inside gb_model
`timescale 1ns/1ps
module gb_fsm_reset_tb;
    parameter int N_WAKE   = 1;
    parameter int SWEEP_PS = 300;   // PD's release swept over +- this around edge 4
    parameter int STEP_PS  = 5;

    // CLK rise to gb_ctrl's flop outputs: zero in the RTL, the kit models' unit delay in the
    // routed netlist
`ifdef GB_CTRL_NETLIST
    localparam real T_Q = `GB_CTRL_T_Q;
`else
    localparam real T_Q = 0.0;
`endif
    localparam real T_AFTER = T_Q + 0.001;   // an edge's after-sample

    localparam int  N_HELD    = 2;     // held, no-edge
    localparam int  N_SWEEP   = 2 * SWEEP_PS / STEP_PS + 1;
    localparam int  N_FORCED  = 16 * 3 * 2;
    localparam int  N_CASES   = N_HELD + N_SWEEP + N_FORCED;
    localparam real T_PWR     = 1.0;
    localparam int  LAST_EDGE = 16;
    localparam real T_PD_RISE = 160.0;
    localparam real T_END     = 175.0;

    logic CLK = 1'b0;
    always #5.0 CLK = ~CLK;   // rises at 5 + 10 n ns

    // check bookkeeping, shared by every case
    localparam int C_SLEEP = 0, C_MODE = 1, C_UPSET = 2, C_RHDR = 3, C_RCHG = 4, C_REL = 5,
                   C_UEXIT = 6, C_UENTRY = 7, C_RUN = 8, N_CHK = 9;
    string chk_name [N_CHK];
    int    chk_fail [N_CHK];
    int    unknown_outputs = 0;
    int    n_samples = 0;
    int    n_late = 0;          // sweep cases whose READY rose at k + 2 + N_WAKE
    int    n_unused_exit = 0;   // edges that found the output flops at an unused code
    initial begin
        chk_name[C_SLEEP]  = "sleep_outputs";
        chk_name[C_MODE]   = "mode_outputs";
        chk_name[C_UPSET]  = "upset_outputs";
        chk_name[C_RHDR]   = "ready_header";
        chk_name[C_RCHG]   = "ready_change";
        chk_name[C_REL]    = "release_edge";
        chk_name[C_UEXIT]  = "unused_exit";
        chk_name[C_UENTRY] = "unused_entry";
        chk_name[C_RUN]    = "return_run";
        for (int i = 0; i < N_CHK; i++) chk_fail[i] = 0;
    end

    task automatic fail(input int c, input int cs, input string msg);
        chk_fail[c]++;
        if (chk_fail[c] <= 10)
            $display("FAIL %s: case %0d at %0.3f ns: %s", chk_name[c], cs, $realtime, msg);
    endtask

    // within T_Q after a CLK rise
    function automatic bit is_edge_time(input realtime t);
        int n;
        n = $rtoi((t - 5.0 - T_Q / 2.0) / 10.0 + 0.5);
        is_edge_time = (t >= 4.9) && (t - (5.0 + 10.0 * n) > -1.0e-6)
                       && (t - (5.0 + 10.0 * n) < T_Q + 1.0e-6);
    endfunction

    // index of the first edge at or after t
    function automatic int edge_at_or_after(input realtime t);
        int n;
        n = $rtoi((t - 5.0) / 10.0);
        if (5.0 + 10.0 * n < t - 1.0e-6) n++;
        edge_at_or_after = n;
    endfunction

    // Cases, each its own gb_model with PD as its only reset:
    //   held     PD = 1 from time zero, no edge seen, never released
    //   no-edge  PD = 1 from time zero, released at 41 ns
    //   sweep    PD undefined, 1 from T_PWR, released across edge 4 in STEP_PS steps
    //   forced   every code of {s1, s2, ready_q, clamp_q}, asleep, waking and running, 2 ns
    //            and 7 ns after an edge (CLK high and low)
    for (genvar c = 0; c < N_CASES; c++) begin : g_case
        localparam bit  HELD    = (c == 0);
        localparam bit  NOEDGE  = (c == 1);
        localparam bit  SWEEP   = (c >= N_HELD) && (c < N_HELD + N_SWEEP);
        localparam bit  REL     = SWEEP || NOEDGE;
        localparam bit  FORCED  = !HELD && !REL;
        localparam int  I       = c - N_HELD;
        localparam int  J       = FORCED ? c - N_HELD - N_SWEEP : 0;
        localparam int  CODE    = J % 16;              // {s1, s2, ready_q, clamp_q}
        localparam int  MODE    = (J / 16) % 3;        // 0 asleep, 1 waking, 2 running
        localparam real PHASE   = (J / 48 == 0) ? 2.0 : 7.0;
        localparam real T_REL   = HELD   ? 1.0e9
                                : NOEDGE ? 41.0
                                : SWEEP  ? 45.0 + (I * STEP_PS - SWEEP_PS) / 1000.0
                                         : (MODE == 0 ? 41.0 : 31.0);
        localparam int  E_FORCE = MODE == 0 ? 2 : MODE == 1 ? 3 : 5;
        localparam real T_FORCE = FORCED ? 5.0 + 10.0 * E_FORCE + PHASE : -1.0;
        // the code is in the flops until the next edge loads them from it
        localparam real T_UPSET_END = 5.0 + 10.0 * (E_FORCE + 1) + T_Q;
        localparam bit  CHECK_RISE = REL || (FORCED && MODE == 0);

        logic pd = (HELD || NOEDGE) ? 1'b1 : 1'bx;
        wire  ready_pin;
        wire  [7:0] dout;
        gb_model #(.N_WAKE(N_WAKE)) u_m (
            .A(5'd0), .RW(1'b1), .DIN(8'h00), .DOUT(dout), .CLK(CLK), .PD(pd), .READY(ready_pin)
        );
        // gb_ctrl's own outputs, ahead of the model's READY delay
        wire       ready  = u_m.u_ctrl.ready;
        wire       clamp  = u_m.u_ctrl.clamp;
        wire       pre_f  = u_m.u_ctrl.pre_f;
        wire       hdr_en = u_m.u_ctrl.hdr_en;
        wire [3:0] flops  = {u_m.u_ctrl.s1, u_m.u_ctrl.s2, u_m.u_ctrl.ready_q, u_m.u_ctrl.clamp_q};

        realtime t_force_end = -1.0;
        int      k, e0, run_from, rise_edge = -1;

        function automatic bit in_upset();
            in_upset = FORCED && $realtime >= T_FORCE && $realtime < T_UPSET_END + 0.0005;
        endfunction

        task automatic sample(input string where);
            logic [3:0] o;
            o = {ready, clamp, pre_f, hdr_en};
            n_samples += 4;
            for (int i = 0; i < 4; i++) if (o[i] === 1'bx || o[i] === 1'bz) unknown_outputs++;
            if (pd === 1'b1) begin
                if (o !== 4'b0110)
                    fail(C_SLEEP, c, $sformatf("%s: READY, clamp, pre_f, hdr_en %b, expected 0110", where, o));
            end else if (in_upset()) begin
                if (o !== {CODE[1], CODE[0], CODE[0], 1'b1})
                    fail(C_UPSET, c, $sformatf("%s: READY, clamp, pre_f, hdr_en %b, code %b forced",
                                               where, o, CODE[3:0]));
            end else begin
                if (!(o === 4'b0111 || o === 4'b1001))
                    fail(C_MODE, c, $sformatf("%s: READY, clamp, pre_f, hdr_en %b, expected 0111 or 1001", where, o));
            end
        endtask

        // PD, and the samples before the first edge
        initial begin
            k  = HELD ? 1000 : edge_at_or_after(T_REL);
            e0 = FORCED ? edge_at_or_after((T_FORCE > T_REL ? T_FORCE : T_REL) + 1.0e-6) : k;
            run_from = SWEEP ? k + 2 + N_WAKE : e0 + 1 + N_WAKE;
            if (HELD || NOEDGE) #0.001 sample("time zero");
            else #(T_PWR + 0.001) sample("power-up");
            #(4.0 - $realtime) sample("before the first edge");
        end
        if (!HELD) begin : g_pd
            initial begin
                #(T_PWR);
                if (!NOEDGE) pd = 1'b1;
                #(T_REL - T_PWR) pd = 1'b0;
                #0.001 sample("after PD's fall");
                #(T_PD_RISE - T_REL - 0.001) pd = 1'b1;
                #0.001 sample("after PD's rise");
            end
        end

`ifdef GB_CTRL_NETLIST
        // The kit's clock-gate latch powers up unknown and, parked while PD = 1, stays so until
        // the first release, where its unknown output races the flops' reset release in the
        // zero-delay cells and loads X into s1. A silicon latch holds 0 or 1: at 2 ns, PD high,
        // it is given 0 (opened once on GATE = 0) or 1 (its output held at 1 until it first
        // opens, on GATE = 1), alternately from case to case.
        localparam bit LATCH_ONE = ((SWEEP ? I : FORCED ? J / 16 : c) % 2) == 1;
        initial begin
            #2.0;
            if (LATCH_ONE) begin
                force u_m.u_ctrl.\u_clkgate.u_icg .m0 = 1'b1;
                @(posedge u_m.u_ctrl.\u_clkgate.u_icg .clkn);
                #0.001 release u_m.u_ctrl.\u_clkgate.u_icg .m0;
            end else begin
                force u_m.u_ctrl.\u_clkgate.u_icg .clkn = 1'b1;
                #0.001 release u_m.u_ctrl.\u_clkgate.u_icg .clkn;
            end
        end
`endif

        // the forced code
        if (FORCED) begin : g_force
            initial begin
                #(T_FORCE);
                force u_m.u_ctrl.s1      = CODE[3];
                force u_m.u_ctrl.s2      = CODE[2];
                force u_m.u_ctrl.ready_q = CODE[1];
                force u_m.u_ctrl.clamp_q = CODE[0];
                #0.001 sample("forced");
`ifdef GB_CTRL_NETLIST
                // Releasing a net hands it back to its cell's state, which a force never
                // changes: the force is held until the next edge's new values arrive.
                #(T_UPSET_END - $realtime);
`else
                // A released variable keeps the code until the next edge. PD holds the flops
                // at their reset values in silicon but only its rise resets them here, so a
                // code forced while PD = 1 is handed back as the reset values.
                #0.499;
                if (pd === 1'b1) begin
                    force u_m.u_ctrl.s1      = 1'b0;
                    force u_m.u_ctrl.s2      = 1'b0;
                    force u_m.u_ctrl.ready_q = 1'b0;
                    force u_m.u_ctrl.clamp_q = 1'b1;
                end
`endif
                t_force_end = $realtime;
                release u_m.u_ctrl.s1;
                release u_m.u_ctrl.s2;
                release u_m.u_ctrl.ready_q;
                release u_m.u_ctrl.clamp_q;
                #0.001 sample("released");
            end
        end

        // around every edge: the samples, the output flops' code, the return to RUN
        initial begin : edges
            logic [1:0] pre_pair;
            for (int n = 0; n <= LAST_EDGE; n++) begin
                if (n > 0) begin
                    #(5.0 + 10.0 * n - 0.001 - $realtime);
                    sample($sformatf("before edge %0d", n));
                end
                pre_pair = flops[1:0];
                #(5.0 + 10.0 * n + T_AFTER - $realtime);
                sample($sformatf("after edge %0d", n));
                if (pre_pair === 2'b01 || pre_pair === 2'b10) begin
                    if (!(flops[1:0] === 2'b01 || flops[1:0] === 2'b10))
                        fail(C_UENTRY, c, $sformatf("edge %0d: ready_q, clamp_q %b to %b", n, pre_pair, flops[1:0]));
                end else begin
                    n_unused_exit++;
                    if (!(flops[1:0] === 2'b01 || flops[1:0] === 2'b10))
                        fail(C_UEXIT, c, $sformatf("edge %0d: ready_q, clamp_q %b to %b", n, pre_pair, flops[1:0]));
                end
                if (n >= run_from && 5.0 + 10.0 * n < T_PD_RISE) begin
                    if (flops !== 4'b1110 || {ready, clamp, pre_f, hdr_en} !== 4'b1001)
                        fail(C_RUN, c, $sformatf("edge %0d (from %0d): s1, s2, ready_q, clamp_q %b, READY, clamp, pre_f, hdr_en %b%b%b%b",
                                                 n, run_from, flops, ready, clamp, pre_f, hdr_en));
                end
            end
            if (CHECK_RISE && rise_edge < 0)
                fail(C_REL, c, $sformatf("READY never rose after PD's fall at %0.3f ns", T_REL));
        end

        // READY never 1 without the header. Checked once the time step's zero-delay gates have
        // settled: at PD's rise the netlist's READY and HDR_EN gates switch in the same step.
        always @(ready or hdr_en) begin
            #0;
            if (ready === 1'b1 && hdr_en !== 1'b1)
                fail(C_RHDR, c, $sformatf("READY 1 with hdr_en %b", hdr_en));
        end

        // READY moves only after a CLK rise, at PD's rise, or as a force starts or ends
        always @(ready) begin
            if ($realtime > (NOEDGE ? 0.0 : T_PWR) && !is_edge_time($realtime) && $realtime != T_PD_RISE
                && $realtime != T_FORCE && $realtime != t_force_end)
                fail(C_RCHG, c, $sformatf("READY moved to %b between edges", ready));
        end

        // one rise, at edge k + 1 + N_WAKE (or one edge later for a release near edge k)
        if (CHECK_RISE) begin : g_rise
            always @(posedge ready) begin
                if ($realtime < T_PD_RISE) begin
                    if (rise_edge >= 0)
                        fail(C_REL, c, "READY rose twice");
                    else begin
                        rise_edge = $rtoi(($realtime - 5.0) / 10.0 + 0.5);
                        if (SWEEP && rise_edge == k + 2 + N_WAKE) n_late++;
                        if (!is_edge_time($realtime) ||
                            !(rise_edge == k + 1 + N_WAKE || (SWEEP && rise_edge == k + 2 + N_WAKE)))
                            fail(C_REL, c, $sformatf("PD fell at %0.3f ns (edge k %0d): READY rose at %0.3f ns, expected edge %0d%s",
                                                     T_REL, k, $realtime, k + 1 + N_WAKE,
                                                     SWEEP ? $sformatf(" or %0d", k + 2 + N_WAKE) : ""));
                    end
                end
            end
        end
    end

    initial begin
        #(T_END);
        begin
            int total;
            total = 0;
            for (int i = 0; i < N_CHK; i++) total += chk_fail[i];
`ifdef GB_CTRL_NETLIST
            $display("MODE netlist");
`else
            $display("MODE rtl");
`endif
            $display("RESULT failures %0d", total);
            $display("RESULT unknown_outputs %0d", unknown_outputs);
            $display("RESULT output_samples %0d", n_samples);
            $display("RESULT power_up_no_edge_cases %0d", N_HELD);
            $display("RESULT sweep_steps %0d", N_SWEEP);
            $display("RESULT sweep_step_ps %0d", STEP_PS);
            $display("RESULT sweep_ready_one_edge_later %0d", n_late);
            $display("RESULT forced_cases %0d", N_FORCED);
            $display("RESULT unused_exits_checked %0d", n_unused_exit);
            for (int i = 0; i < N_CHK; i++)
                if (chk_fail[i] > 0) $display("CHECK %s %0d", chk_name[i], chk_fail[i]);
        end
        $finish;
    end
endmodule
