`timescale 1ns/1ps
// gb_fsm_reset_tb: reset test of the wake-up FSM gb_ctrl, inside the timed model gb_model,
// CLK at 100 MHz (rising at 5 + 10 n ns). gb_ctrl has no reset pin: PD = 1 through
// power-up is its reset (architecture: Pins; design review DR-7).
//
// Every case is its own gb_model and a fresh power-up with no reset but PD: PD undefined (X)
// while the supply comes up, 1 from T_PWR = 1 ns, falling at T_REL and rising again at 160 ns
// (5 ns before edge 16). A flop's reset acts on PD's level in silicon but on its edge in
// Verilog, so the power-up is PD's rise with the supply:
//   held    PD = 1 from time zero with no edge at all, never released: the outputs must still
//           be known and SLEEP's at every sample (gb_ctrl gates them with PD), whether or not
//           its flops ever see an edge.
//   no-edge PD = 1 from time zero with no edge (as d_cosim starts gb_ctrl in the transistor
//           benches), released at 41 ns: known outputs, READY on its edge, as in the sweep.
//   sweep   N_SWEEP cases: PD's release swept across edge 4 (45 ns), STEP_PS apart over
//           +- SWEEP_PS.
//   forced  every code of the FSM's flops {s2, s1, state[1:0]} (16) forced in each of three
//           modes (PD = 1 asleep; PD = 0 waking, after edge 3 caught the release at 31 ns;
//           PD = 0 running, after READY rose at edge 5) and at two phases of CLK (2 ns and
//           7 ns after an edge: CLK high and low), for 0.5 ns, then released.
// The internal names used are gb_ctrl's state register u_ctrl.state and its synchroniser's
// flops u_ctrl.s1, u_ctrl.s2; the outputs are read by gb_ctrl's port names. State codes:
// SLEEP 2'b00, RUN 2'b11; 2'b01 and 2'b10 are unused.
//
// Samples of gb_ctrl's four outputs (READY, clamp, pre_f, hdr_en): 1 ps after T_PWR (after
// time zero in the held and no-edge cases), 4 ns after time zero, 1 ps before and after
// every edge 0 to 16, 1 ps after PD's fall, after a force and after its release, and 1 ps
// after PD's rise. unknown_outputs counts every sampled value that is X or Z. Checks, each failing instance counting one failure:
//   sleep_outputs   PD = 1 at a sample: READY 0, clamp 1, pre_f 1, hdr_en 0 (power-up too)
//   mode_outputs    PD = 0 at a sample: hdr_en 1, and READY, clamp, pre_f are SLEEP's
//                   (0, 1, 1) or RUN's (1, 0, 0)
//   ready_header    READY is never 1 while hdr_en is not 1 (watched at every change)
//   ready_change    READY moves only at a CLK rise, at PD's rise or within a force
//   release_edge    (sweep, no-edge) READY rises once, at edge k + 1 + N_WAKE or k + 2 + N_WAKE,
//                   k being the first edge at or after PD's fall
//   unused_exit     an edge that moves state out of an unused code (or X) takes it to
//                   SLEEP, with SLEEP's outputs
//   unused_entry    no edge moves state from SLEEP or RUN into an unused code (or X)
//   return_run      from edge e0 + 2 + N_WAKE to PD's rise (e0: the first edge after both
//                   PD's fall and the force's release) state is RUN, with RUN's outputs
// Prints `RESULT name number` lines, `CHECK name count` for each check that failed and at
// most ten `FAIL` lines a check; bench/fsm/run.py reads them.
module gb_fsm_reset_tb;
    parameter int N_WAKE   = 1;
    parameter int SWEEP_PS = 300;   // PD's release swept over +- this around edge 4
    parameter int STEP_PS  = 5;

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

    // ---- bookkeeping of checks, shared by every case
    localparam int C_SLEEP = 0, C_MODE = 1, C_RHDR = 2, C_RCHG = 3, C_REL = 4, C_UEXIT = 5,
                   C_UENTRY = 6, C_RUN = 7, N_CHK = 8;
    string chk_name [N_CHK];
    int    chk_fail [N_CHK];
    int    unknown_outputs = 0;
    int    n_samples = 0;
    int    n_late = 0;          // sweep cases whose READY rose at k + 2 + N_WAKE
    int    n_unused_exit = 0;   // edges that took state out of an unused code, checked
    initial begin
        chk_name[C_SLEEP]  = "sleep_outputs";
        chk_name[C_MODE]   = "mode_outputs";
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

    function automatic bit is_edge_time(input realtime t);
        int n;
        n = $rtoi((t - 5.0) / 10.0 + 0.5);
        is_edge_time = (t >= 4.9) && (t - (5.0 + 10.0 * n) < 1.0e-6)
                       && (t - (5.0 + 10.0 * n) > -1.0e-6);
    endfunction

    // the index of the first edge at or after t
    function automatic int edge_at_or_after(input realtime t);
        int n;
        n = $rtoi((t - 5.0) / 10.0);
        if (5.0 + 10.0 * n < t - 1.0e-6) n++;
        edge_at_or_after = n;
    endfunction

    for (genvar c = 0; c < N_CASES; c++) begin : g_case
        // the case's scenario
        localparam bit  HELD    = (c == 0);
        localparam bit  NOEDGE  = (c == 1);
        localparam bit  SWEEP   = (c >= N_HELD) && (c < N_HELD + N_SWEEP);
        localparam bit  REL     = SWEEP || NOEDGE;     // READY's edge checked
        localparam int  I       = c - N_HELD;          // the sweep's step
        localparam int  J       = (HELD || REL) ? 0 : c - N_HELD - N_SWEEP;
        localparam int  CODE    = J % 16;              // {s2, s1, state[1:0]}
        localparam int  MODE    = (J / 16) % 3;        // 0 asleep, 1 waking, 2 running
        localparam real PHASE   = (J / 48 == 0) ? 2.0 : 7.0;
        localparam real T_REL   = HELD   ? 1.0e9
                                : NOEDGE ? 41.0
                                : SWEEP  ? 45.0 + (I * STEP_PS - SWEEP_PS) / 1000.0
                                         : (MODE == 0 ? 41.0 : 31.0);
        localparam real T_FORCE = (HELD || REL) ? -1.0
                                        : (MODE == 0 ? 25.0 : MODE == 1 ? 35.0 : 55.0) + PHASE;
        localparam real T_FREL  = T_FORCE + 0.5;

        logic pd = (HELD || NOEDGE) ? 1'b1 : 1'bx;
        wire  ready;
        wire  [7:0] dout;
        gb_model #(.N_WAKE(N_WAKE)) u_m (
            .A(5'd0), .RW(1'b1), .DIN(8'h00), .DOUT(dout), .CLK(CLK), .PD(pd), .READY(ready)
        );
        wire       clamp  = u_m.u_ctrl.clamp;
        wire       pre_f  = u_m.u_ctrl.pre_f;
        wire       hdr_en = u_m.u_ctrl.hdr_en;
        wire [1:0] state  = u_m.u_ctrl.state;

        bit      forcing = 1'b0;
        int      k, e0, rise_edge = -1;

        task automatic sample(input string where);
            logic [3:0] o;
            o = {ready, clamp, pre_f, hdr_en};
            n_samples += 4;
            for (int i = 0; i < 4; i++) if (o[i] === 1'bx || o[i] === 1'bz) unknown_outputs++;
            if (pd === 1'b1) begin
                if (o !== 4'b0110)
                    fail(C_SLEEP, c, $sformatf("%s: READY, clamp, pre_f, hdr_en %b, expected 0110", where, o));
            end else begin
                if (!(o === 4'b0111 || o === 4'b1001))
                    fail(C_MODE, c, $sformatf("%s: READY, clamp, pre_f, hdr_en %b, expected 0111 or 1001", where, o));
            end
        endtask

        // PD and the force
        initial begin
            k  = HELD ? 1000 : edge_at_or_after(T_REL);
            e0 = (HELD || REL) ? k : edge_at_or_after((T_FREL > T_REL ? T_FREL : T_REL) + 1.0e-6);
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
        if (!HELD && !REL) begin : g_force
            initial begin
                #(T_FORCE);
                forcing = 1'b1;
                force u_m.u_ctrl.state = CODE[1:0];
                force u_m.u_ctrl.s1    = CODE[2];
                force u_m.u_ctrl.s2    = CODE[3];
                #0.001 sample("forced");
                #0.499;
                release u_m.u_ctrl.state;
                release u_m.u_ctrl.s1;
                release u_m.u_ctrl.s2;
                forcing = 1'b0;
                #0.001 sample("released");
            end
        end

        // around every edge: the samples, the unused codes, the return to RUN
        initial begin : edges
            logic [1:0] pre_state;
            for (int n = 0; n <= LAST_EDGE; n++) begin
                if (n > 0) begin
                    #(5.0 + 10.0 * n - 0.001 - $realtime);
                    sample($sformatf("before edge %0d", n));
                end
                pre_state = state;
                #(5.0 + 10.0 * n + 0.001 - $realtime);
                sample($sformatf("after edge %0d", n));
                if (!(pre_state === 2'b00 || pre_state === 2'b11)) begin
                    if (state !== pre_state) n_unused_exit++;
                    if (state !== pre_state && !(state === 2'b00 && {ready, clamp, pre_f} === 3'b011))
                        fail(C_UEXIT, c, $sformatf("edge %0d: state %b to %b, READY, clamp, pre_f %b%b%b",
                                                   n, pre_state, state, ready, clamp, pre_f));
                end else if (!(state === 2'b00 || state === 2'b11))
                    fail(C_UENTRY, c, $sformatf("edge %0d: state %b to %b", n, pre_state, state));
                if (n >= e0 + 2 + N_WAKE && 5.0 + 10.0 * n < T_PD_RISE) begin
                    if (state !== 2'b11 || {ready, clamp, pre_f, hdr_en} !== 4'b1001)
                        fail(C_RUN, c, $sformatf("edge %0d (e0 %0d): state %b, READY, clamp, pre_f, hdr_en %b%b%b%b",
                                                 n, e0, state, ready, clamp, pre_f, hdr_en));
                end
            end
            if (REL && rise_edge < 0)
                fail(C_REL, c, $sformatf("READY never rose after PD's fall at %0.3f ns", T_REL));
        end

        always @(ready or hdr_en) begin
            if (ready === 1'b1 && hdr_en !== 1'b1)
                fail(C_RHDR, c, $sformatf("READY 1 with hdr_en %b", hdr_en));
        end

        always @(ready) begin
            if ($realtime > (NOEDGE ? 0.0 : T_PWR) && !is_edge_time($realtime) && $realtime != T_PD_RISE && !forcing)
                fail(C_RCHG, c, $sformatf("READY moved to %b between edges", ready));
        end

        if (REL) begin : g_rise
            always @(posedge ready) begin
                if ($realtime < T_PD_RISE) begin
                    if (rise_edge >= 0)
                        fail(C_REL, c, "READY rose twice");
                    else begin
                        rise_edge = $rtoi(($realtime - 5.0) / 10.0 + 0.5);
                        if (rise_edge == k + 2 + N_WAKE) n_late++;
                        if (!is_edge_time($realtime) ||
                            !(rise_edge == k + 1 + N_WAKE || rise_edge == k + 2 + N_WAKE))
                            fail(C_REL, c, $sformatf("PD fell at %0.3f ns (edge k %0d): READY rose at %0.3f ns, expected edge %0d or %0d",
                                                     T_REL, k, $realtime, k + 1 + N_WAKE, k + 2 + N_WAKE));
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
