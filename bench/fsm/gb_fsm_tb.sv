// gb_fsm_tb: self-checking testbench of gb_model with gb_ctrl
`timescale 1ns/1ps
module gb_fsm_tb;
    parameter int N_WAKE      = 1;     // gb_ctrl's wake edges after the synchroniser
    parameter int SEED        = 20231; // fixed seed of the random traffic
    parameter int N_ACCESS    = 4000;  // random accesses after the fill
    parameter int SLEEP_EVERY = 100;   // a sleep starts before an access with a chance of 1 in this

    // CLK rise to gb_ctrl's flop outputs: zero in the RTL, the kit models' unit delay in the
    // routed netlist
`ifdef GB_CTRL_NETLIST
    localparam real T_Q = `GB_CTRL_T_Q;
`else
    localparam real T_Q = 0.0;
`endif

    localparam real T_CLK      = 10.0;  // ns, 100 MHz
    localparam real T_PD_SETUP = 1.5;   // PD's setup before the CLK rise, ns (architecture: Pins)
    localparam real T_LATE     = T_CLK / 2.0 - T_PD_SETUP;  // PD's latest rise after the fall
    localparam int  MAX_EDGES  = 4 * (N_ACCESS + 1000);

    logic       CLK = 1'b0;
    logic       PD  = 1'bx;   // undefined until the supply is up, then 1 through power-up
    logic [4:0] A   = '0;
    logic       RW  = 1'b0;
    logic [7:0] DIN = '0;
    wire  [7:0] DOUT;
    wire        READY;

    gb_model #(.N_WAKE(N_WAKE)) dut (
        .A(A), .RW(RW), .DIN(DIN), .DOUT(DOUT), .CLK(CLK), .PD(PD), .READY(READY)
    );

    // gb_ctrl's other outputs, by its port names
    wire clamp  = dut.u_ctrl.clamp;
    wire pre_f  = dut.u_ctrl.pre_f;
    wire hdr_en = dut.u_ctrl.hdr_en;

    // the model's read access and READY's delays at its corner
    real T_ACC, T_RDY, T_PDR;
    initial begin
        T_ACC = dut.T_ACCESS;
        T_RDY = dut.T_CLK_READY;
        T_PDR = dut.T_PD_READY;
    end

    // consumer flop clocked late: it must take the word DOUT held before the edge
    localparam real T_CONSUMER = 0.05;

    always #(T_CLK / 2.0) CLK = ~CLK;

`ifdef GB_CTRL_NETLIST
    // The kit's clock-gate latch powers up unknown and, parked while PD = 1, stays so until
    // the first release, where its unknown output races the flops' reset release in the
    // zero-delay cells and loads X into s1. A silicon latch holds 0 or 1: it is opened once
    // at 2 ns, PD high, so it holds 0.
    initial begin
        #2.0 force dut.u_ctrl.\u_clkgate.u_icg .clkn = 1'b1;
        #0.001 release dut.u_ctrl.\u_clkgate.u_icg .clkn;
    end
`endif

    // check bookkeeping
    localparam int C_READ = 0, C_CYCLE = 1, C_HOLD = 2, C_READY = 3, C_RCHG = 4, C_SLEEP = 5,
                   C_OUTS = 6, C_HDR = 7, C_WDOG = 8, C_CONS = 9, N_CHK = 10;
    string chk_name [N_CHK];
    int    chk_fail [N_CHK];
    int    unknown_outputs = 0;
    int    n_samples = 0;
    initial begin
        chk_name[C_READ]  = "read_data";
        chk_name[C_CYCLE] = "read_in_cycle";
        chk_name[C_HOLD]  = "dout_hold";
        chk_name[C_READY] = "ready_edge";
        chk_name[C_RCHG]  = "ready_change";
        chk_name[C_SLEEP] = "sleep_entry";
        chk_name[C_OUTS]  = "outputs";
        chk_name[C_HDR]   = "header_on";
        chk_name[C_WDOG]  = "watchdog";
        chk_name[C_CONS]  = "consumer_flop";
        for (int i = 0; i < N_CHK; i++) chk_fail[i] = 0;
    end

    task automatic fail(input int c, input string msg);
        chk_fail[c]++;
        if (chk_fail[c] <= 10) $display("FAIL %s: at %0.3f ns: %s", chk_name[c], $realtime, msg);
    endtask

    // X and Z in a sample of gb_ctrl's four outputs
    task automatic count_unknowns();
        logic [3:0] o;
        o = {READY, clamp, pre_f, hdr_en};
        n_samples += 4;
        for (int i = 0; i < 4; i++) if (o[i] === 1'bx || o[i] === 1'bz) unknown_outputs++;
    endtask

    // the bench's own expectation of the macro
    logic [7:0] ref_mem [0:31];
    bit         ref_ok  [0:31];
    bit         exp_ready  = 1'b0;   // READY expected high (accesses taken)
    int         ready_at   = -1;     // edge at which READY must rise, -1: none pending
    int         edge_n     = -1;     // index of the last CLK rise (0 at 5 ns)
    realtime    t_edge     = -1.0;
    realtime    t_pd_rise  = -1.0;
    // DOUT: the word that it must hold, and the read whose word is pending
    bit         dout_hold  = 1'b0;
    logic [7:0] dout_exp;
    int         rd_seq     = 0;
    bit         cyc_pend   = 1'b0;   // a read at the last edge, checked before the next
    logic [7:0] cyc_word;
    // counts
    int n_access = 0, n_read = 0, n_write = 0, n_read_checked = 0, n_sleep = 0,
        n_sleep_limit = 0, n_offered = 0, n_wake_checked = 0, n_rel_clk_high = 0,
        n_rel_fixed = 0;

    initial for (int w = 0; w < 32; w++) begin ref_ok[w] = 1'b0; ref_mem[w] = 8'bx; end

    // read's word T_ACCESS + 1 ps after its edge, then held
    task automatic check_read(input logic [7:0] word, input logic [4:0] a, input int seq);
        #(T_ACC + 0.001);
        if (seq != rd_seq) return;  // a later read took over: read_in_cycle has failed
        n_read_checked++;
        if (DOUT !== word)
            fail(C_READ, $sformatf("word %0d: DOUT %h, expected %h", a, DOUT, word));
        dout_exp  = word;
        dout_hold = (DOUT === word);
    endtask

    // each CLK rise: the expected access and READY's expected rise
    always @(posedge CLK) begin : at_edge
        edge_n++;
        t_edge = $realtime;
        if (exp_ready) begin
            n_access++;
            if (RW === 1'b0) begin
                ref_mem[A] = DIN;
                ref_ok[A]  = 1'b1;
                n_write++;
            end else begin
                if (!ref_ok[A]) fail(C_READ, $sformatf("bench read unwritten word %0d", A));
                n_read++;
                rd_seq++;
                cyc_pend = 1'b1;
                cyc_word = ref_mem[A];
                fork
                    check_read(ref_mem[A], A, rd_seq);
                join_none
            end
        end
        if (ready_at == edge_n) begin
            exp_ready = 1'b1;
            ready_at  = -1;
            n_wake_checked++;
        end
        if (edge_n > MAX_EDGES) begin
            fail(C_WDOG, $sformatf("%0d edges, more than the run's %0d", edge_n, MAX_EDGES));
            report();
        end
    end

    // gb_ctrl's clamp, pre_f and hdr_en against the mode
    task automatic check_outputs(input string where);
        logic [2:0] want;
        if (PD === 1'b1)    want = 3'b110;
        else if (exp_ready) want = 3'b001;
        else                want = 3'b111;
        if ({clamp, pre_f, hdr_en} !== want)
            fail(C_OUTS, $sformatf("%s: clamp, pre_f, hdr_en %b%b%b, expected %b (PD %b)",
                                   where, clamp, pre_f, hdr_en, want, PD));
    endtask

    // 1 ps before each edge: READY, the outputs, DOUT held or read in cycle
    always @(negedge CLK) begin : pre_edge
        #(T_CLK / 2.0 - 0.001);
        count_unknowns();
        if (READY !== exp_ready)
            fail(C_READY, $sformatf("before edge %0d: READY %b, expected %b", edge_n + 1, READY, exp_ready));
        check_outputs("before an edge");
        if (cyc_pend) begin
            cyc_pend = 1'b0;
            if (DOUT !== cyc_word)
                fail(C_CYCLE, $sformatf("DOUT %h, expected %h", DOUT, cyc_word));
        end
        if (dout_hold && DOUT !== dout_exp)
            fail(C_HOLD, $sformatf("before edge %0d: DOUT %h, holding %h", edge_n + 1, DOUT, dout_exp));
        if (exp_ready && RW === 1'b1) dout_hold = 1'b0;  // the coming edge is a read
    end

    // just after each edge's flop outputs, and READY after its delay
    always @(posedge CLK) begin : post_edge
        #(T_Q + 0.001);
        check_outputs("after an edge");
        #(T_RDY);
        count_unknowns();
        if (READY !== exp_ready)
            fail(C_READY, $sformatf("after edge %0d: READY %b, expected %b", edge_n, READY, exp_ready));
    end

    // sample DOUT just before each edge; the consumer flop takes it T_CONSUMER after
    logic [7:0] dout_at_edge;
    int         n_consumer = 0;
    always @(negedge CLK) begin : consumer_sample
        #(T_CLK / 2.0 - 0.001);
        dout_at_edge = DOUT;
    end
    always @(posedge CLK) begin : consumer_flop
        logic [7:0] q;
        #(T_CONSUMER);
        q = DOUT;
        if (!$isunknown(dout_at_edge)) begin
            n_consumer++;
            if (q !== dout_at_edge)
                fail(C_CONS, $sformatf("consumer flop %0.3f ns after edge %0d took %h, DOUT held %h",
                                       T_CONSUMER, edge_n, q, dout_at_edge));
        end
    end

    // DOUT moves only from a read's edge to its word
    always @(DOUT) begin
        if (dout_hold) fail(C_HOLD, $sformatf("DOUT moved to %h, holding %h", DOUT, dout_exp));
    end

    // READY moves only after a CLK rise or at PD's rise. Its power-up settling from unknown to
    // a level is no move (unknown samples count in unknown_outputs).
    logic ready_prev = 1'bx;

    // The simulator rounds READY's delays to its 1 ps precision.
    function automatic bit near_after(input realtime t);
        return $realtime >= t - 0.001 && $realtime <= t + T_Q + 0.001;
    endfunction

    always @(READY) begin
        if ($realtime > 0.0 && !$isunknown(ready_prev)
            && !near_after(t_pd_rise + T_PDR) && !near_after(t_edge + T_RDY))
            fail(C_RCHG, $sformatf("READY moved from %b to %b between edges", ready_prev, READY));
        ready_prev = READY;
    end

    // PD's rise: SLEEP's outputs at once, READY after its delay
    always @(posedge PD) begin
        #0.001;
        if ({clamp, pre_f, hdr_en} !== 3'b110)
            fail(C_SLEEP, $sformatf("clamp, pre_f, hdr_en %b%b%b, expected 110", clamp, pre_f, hdr_en));
        #(T_PDR + T_Q);
        count_unknowns();
        if (READY !== 1'b0) fail(C_SLEEP, $sformatf("READY %b %0.3f ns after PD's rise", READY, T_PDR));
    end

    // PD's fall: the release is caught at the next edge k (never within 0.1 ns of an edge
    // here), READY must rise at edge k + 1 + N_WAKE; the header turns on at once
    always @(negedge PD) begin
        ready_at = edge_n + 1 + 1 + N_WAKE;
        #0.001;
        count_unknowns();
        if (hdr_en !== 1'b1) fail(C_HDR, $sformatf("hdr_en %b 1 ps after PD's fall", hdr_en));
    end

    // the driver: sits at a CLK fall, drives the pins for the coming edge
    int seed = SEED;
    bit offered [0:31];   // words addressed by writes offered while READY was low

    function automatic int urand(input int n);  // 0 .. n-1
        urand = $unsigned($random(seed)) % n;
    endfunction

    task automatic drive(input logic [4:0] a, input logic rw, input logic [7:0] d);
        A = a; RW = rw; DIN = d;
    endtask

    // one access (READY expected high at the coming edge), then on to the next fall
    task automatic access(input logic [4:0] a, input logic rw, input logic [7:0] d);
        if (!exp_ready) fail(C_WDOG, "driver: access offered while READY is expected low");
        drive(a, rw, d);
        @(negedge CLK);
    endtask

    // traffic offered while READY is low: none of it may change anything
    task automatic offer_not_ready();
        logic [4:0] a;
        a = urand(32);
        case (urand(4))
            0: begin drive(a, 1'b0, ~ref_mem[a]); offered[a] = 1'b1; end  // write of the complement
            1: drive(a, 1'b1, 8'h00);                                       // read
            2: begin drive(5'd0, 1'b0, 8'h00); offered[0] = 1'b1; end      // the idle bus
            3: begin drive(5'd0, 1'b0, ~ref_mem[0]); offered[0] = 1'b1; end
        endcase
        n_offered++;
    endtask

    // PD falls at phase p, 0.1 to 9.9 ns after an edge (random where fixed_ps < 0), with
    // traffic on every edge until READY is expected; then word 0 and every word offered a
    // write are read back.
    task automatic release_and_wake(input int fixed_ps = -1);
        int p_ps;
        offer_not_ready();
        p_ps = fixed_ps >= 0 ? fixed_ps : 100 + urand(9801);   // 0.100 .. 9.900 ns after an edge
        if (p_ps < 5000) n_rel_clk_high++;
        if (p_ps >= 5000) begin             // before the coming edge
            #((p_ps - 5000) / 1000.0);
            PD = 1'b0;
        end else begin                      // after the coming edge, before the next fall
            @(posedge CLK);
            #(p_ps / 1000.0);
            PD = 1'b0;
        end
        @(negedge CLK);
        while (!exp_ready) begin
            offer_not_ready();
            @(negedge CLK);
        end
        offered[0] = 1'b1;
        for (int w = 0; w < 32; w++) if (offered[w] && ref_ok[w]) access(w, 1'b1, 8'h00);
        for (int w = 0; w < 32; w++) offered[w] = 1'b0;
    endtask

    // A sleep: a write of a word's complement offered at the coming edge; PD rises 0 to 3.5 ns
    // after the fall (3.5 ns: the setup limit); 1 to 20 cycles asleep; the wake.
    task automatic sleep(input bit at_limit, input int rel_ps = -1);
        logic [4:0] a;
        real d;
        a = urand(32);
        drive(a, 1'b0, ~ref_mem[a]);
        offered[a] = 1'b1;
        d = at_limit ? T_LATE : urand(int'(T_LATE * 1000.0) + 1) / 1000.0;
        #(d);
        t_pd_rise = $realtime;
        exp_ready = 1'b0;
        ready_at  = -1;
        PD = 1'b1;
        n_sleep++;
        if (at_limit) n_sleep_limit++;
        @(negedge CLK);
        repeat (1 + urand(20)) begin
            offer_not_ready();
            @(negedge CLK);
        end
        release_and_wake(rel_ps);
    endtask

    task automatic report();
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
        $display("RESULT accesses %0d", n_access);
        $display("RESULT reads_checked %0d", n_read_checked);
        $display("RESULT writes %0d", n_write);
        $display("RESULT sleeps %0d", n_sleep);
        $display("RESULT sleeps_at_pd_setup_limit %0d", n_sleep_limit);
        $display("RESULT wakes_checked %0d", n_wake_checked);
        $display("RESULT edges_offered_while_not_ready %0d", n_offered);
        $display("RESULT releases_clk_high %0d", n_rel_clk_high);
        $display("RESULT releases_0p1_2p5_4p9_ns %0d", n_rel_fixed);
        $display("RESULT consumer_words %0d", n_consumer);
        for (int i = 0; i < N_CHK; i++)
            if (chk_fail[i] > 0) $display("CHECK %s %0d", chk_name[i], chk_fail[i]);
        $finish;
    endtask

    initial begin : driver
        int nth;
        for (int w = 0; w < 32; w++) offered[w] = 1'b0;
        #1.0;
        t_pd_rise = $realtime;
        PD = 1'b1;
        // power-up: PD = 1 through edges 0 to 2, traffic offered on each
        @(negedge CLK);
        repeat (2) begin
            offer_not_ready();
            @(negedge CLK);
        end
        release_and_wake();
        // fill: all 32 words
        for (int w = 0; w < 32; w++) access(w, 1'b0, urand(256));
        // random traffic with sleeps at random points
        nth = 0;
        for (int i = 0; i < N_ACCESS; i++) begin
            if (urand(SLEEP_EVERY) == 0 || i == N_ACCESS / 2) begin
                sleep(nth % 3 == 0);
                nth++;
            end
            if (urand(2) == 0) access(urand(32), 1'b1, 8'h00);
            else               access(urand(32), 1'b0, urand(256));
        end
        // releases 0.1, 2.5 and 4.9 ns after an edge (CLK high), each followed by a read-back
        for (int i = 0; i < 3; i++) begin
            sleep(1'b0, i == 0 ? 100 : i == 1 ? 2500 : 4900);
            n_rel_fixed++;
            for (int w = 0; w < 32; w++) access(w, 1'b1, 8'h00);
        end
        // every word read back, a sleep at the setup limit, every word again
        for (int w = 0; w < 32; w++) access(w, 1'b1, 8'h00);
        sleep(1'b1);
        for (int w = 0; w < 32; w++) access(w, 1'b1, 8'h00);
        access(5'd0, 1'b1, 8'h00);  // a last read, checked before the run ends
        @(negedge CLK);
        report();
    end
endmodule
