`timescale 1ns/1ps
// gb_model pin timing testbench

module gb_model_pins_tb;
    localparam real T_HOLD_D = 1.0;   // DOUT hold
    localparam real T_READY  = 0.4;   // CLK to READY
    localparam real T_PDR    = 0.3;   // PD to READY's fall
    localparam real T_SH     = 0.3;   // every pin's setup and hold
    localparam real T_ACC    = 2.0;   // the stages below add up to this

    logic       clk = 1'b0;
    logic [4:0] a = '0, a2 = '0;
    logic       rw = 1'b0, rw2 = 1'b0;
    logic [7:0] din = '0, din2 = '0;
    logic       pd = 1'b1, pd2 = 1'b1;
    wire  [7:0] dout, dout2;
    wire        ready, ready2;

    gb_model #(
        .T_CLK_ACT(0.3), .T_ACT_WL(0.5), .T_WL_CUT(0.4), .T_CUT_SAE(0.1), .T_SAE_SO(0.2),
        .T_SO_DOUT(0.5), .T_CLK_DEC(0.5), .T_ACT_WLEN(0.3), .DV_CUT_MV(300.0),
        .T_VDDP_ON(8.0), .I_PD_UA(1.0),
        .T_DOUT_HOLD(T_HOLD_D), .T_CLK_READY(T_READY), .T_PD_READY(T_PDR),
        .T_SETUP_A(T_SH), .T_HOLD_A(T_SH), .T_SETUP_RW(T_SH), .T_HOLD_RW(T_SH),
        .T_SETUP_DIN(T_SH), .T_HOLD_DIN(T_SH), .T_HOLD_EN(0.2)
    ) dut (.A(a), .RW(rw), .DIN(din), .DOUT(dout), .CLK(clk), .PD(pd), .READY(ready));

    // a slow header, to see its delay restart at a second PD fall
    gb_model #(
        .T_CLK_ACT(0.3), .T_ACT_WL(0.5), .T_WL_CUT(0.4), .T_CUT_SAE(0.1), .T_SAE_SO(0.2),
        .T_SO_DOUT(0.5), .T_CLK_DEC(0.5), .T_ACT_WLEN(0.3), .DV_CUT_MV(300.0),
        .T_VDDP_ON(40.0), .I_PD_UA(1.0),
        .T_DOUT_HOLD(T_HOLD_D), .T_CLK_READY(T_READY), .T_PD_READY(T_PDR),
        .T_SETUP_A(T_SH), .T_HOLD_A(T_SH), .T_SETUP_RW(T_SH), .T_HOLD_RW(T_SH),
        .T_SETUP_DIN(T_SH), .T_HOLD_DIN(T_SH), .T_HOLD_EN(0.2)
    ) slow (.A(a2), .RW(rw2), .DIN(din2), .DOUT(dout2), .CLK(clk), .PD(pd2), .READY(ready2));

    // CLK rises at 5 + 10 k ns
    initial begin
        #5;
        forever begin
            clk = 1'b1;
            #5;
            clk = 1'b0;
            #5;
        end
    end

    int n_checks = 0, n_failed = 0;

    task automatic check8(input string what, input logic [7:0] got, input logic [7:0] expected);
        n_checks++;
        if (got !== expected) begin
            n_failed++;
            $display("FAIL %s at %0.3f ns: %h, expected %h", what, $realtime, got, expected);
        end
    endtask

    task automatic check1(input string what, input logic got, input logic expected);
        check8(what, {7'b0, got}, {7'b0, expected});
    endtask

    // set the pins of an access at edge_ns, offset ns from it (negative: before)
    task automatic pins_at(input real t, input logic [4:0] addr, input logic r, input logic [7:0] d);
        #(t - $realtime);
        a = addr;
        rw = r;
        din = d;
    endtask

    // main instance
    initial begin
        // wake: released at 12, caught at 15, READY from the edge at 35
        #12 pd = 1'b0;
        #(35.0 + T_READY - 0.01 - $realtime) check1("READY before its delay", ready, 1'b0);
        #0.02 check1("READY after its delay", ready, 1'b1);

        // write word 3, read it
        pins_at(40.0, 5'd3, 1'b0, 8'hA5);
        pins_at(50.0, 5'd3, 1'b1, 8'h00);
        #(55.0 + T_ACC + 0.01 - $realtime) check8("read of word 3", dout, 8'hA5);

        // write word 4; DOUT keeps word 3 through it and until its hold after the next read
        pins_at(60.0, 5'd4, 1'b0, 8'h3C);
        #(65.0 + T_ACC + 0.01 - $realtime) check8("DOUT through a write", dout, 8'hA5);
        pins_at(70.0, 5'd4, 1'b1, 8'h00);
        #(75.0 + T_HOLD_D - 0.01 - $realtime) check8("DOUT before its hold", dout, 8'hA5);
        #0.02 check8("DOUT after its hold", dout, 8'hxx);
        #(75.0 + T_ACC - 0.01 - $realtime) check8("DOUT before the access", dout, 8'hxx);
        #0.02 check8("read of word 4", dout, 8'h3C);

        // A moves inside its setup before a read: DOUT unknown, the array untouched
        pins_at(80.0, 5'd4, 1'b1, 8'h00);
        pins_at(85.0 - T_SH + 0.05, 5'd3, 1'b1, 8'h00);
        #(85.0 + T_ACC + 0.01 - $realtime) check8("read, A inside its setup", dout, 8'hxx);
        pins_at(90.0, 5'd3, 1'b1, 8'h00);
        #(95.0 + T_ACC + 0.01 - $realtime) check8("word 3 after that read", dout, 8'hA5);

        // A moves just outside its setup: the read is good
        pins_at(100.0, 5'd4, 1'b1, 8'h00);
        pins_at(105.0 - T_SH - 0.05, 5'd3, 1'b1, 8'h00);
        #(105.0 + T_ACC + 0.01 - $realtime) check8("read, A outside its setup", dout, 8'hA5);

        // DIN bits move inside their hold after a write: those bits unknown
        pins_at(110.0, 5'd5, 1'b0, 8'hFF);
        pins_at(115.0 + T_SH - 0.05, 5'd5, 1'b0, 8'hF0);
        pins_at(120.0, 5'd5, 1'b1, 8'h00);
        #(125.0 + T_ACC + 0.01 - $realtime) check8("word 5, DIN inside its hold", dout, 8'b1111xxxx);

        // A0 moves inside its hold after a write to word 6: words 6 and 7 unknown, 3 kept
        pins_at(130.0, 5'd7, 1'b0, 8'h77);
        pins_at(140.0, 5'd6, 1'b0, 8'h66);
        pins_at(145.0 + T_SH - 0.05, 5'd7, 1'b0, 8'h66);
        pins_at(150.0, 5'd7, 1'b1, 8'h00);
        #(155.0 + T_ACC + 0.01 - $realtime) check8("word 7, A0 inside its hold", dout, 8'hxx);
        pins_at(160.0, 5'd6, 1'b1, 8'h00);
        #(165.0 + T_ACC + 0.01 - $realtime) check8("word 6, A0 inside its hold", dout, 8'hxx);
        pins_at(170.0, 5'd3, 1'b1, 8'h00);
        #(175.0 + T_ACC + 0.01 - $realtime) check8("word 3 kept", dout, 8'hA5);

        // DIN moves inside its hold after a read: no effect
        pins_at(180.0, 5'd4, 1'b1, 8'h00);
        pins_at(185.0 + 0.1, 5'd4, 1'b1, 8'hFF);
        #(185.0 + T_ACC + 0.01 - $realtime) check8("read, DIN inside its hold", dout, 8'h3C);

        // RW moves inside its hold after a read: DOUT and the word unknown
        pins_at(190.0, 5'd4, 1'b1, 8'h00);
        pins_at(195.0 + T_SH - 0.05, 5'd4, 1'b0, 8'h00);
        #(195.0 + T_ACC + 0.01 - $realtime) check8("read, RW inside its hold", dout, 8'hxx);
        pins_at(200.0, 5'd4, 1'b1, 8'h00);
        #(205.0 + T_ACC + 0.01 - $realtime) check8("word 4 after RW's hold", dout, 8'hxx);

        // READY falls after its delay from PD's rise
        #(213.0 - $realtime) pd = 1'b1;
        #(T_PDR - 0.01) check1("READY before PD's delay", ready, 1'b1);
        #0.02 check1("READY after PD's delay", ready, 1'b0);
    end

    // slow-header instance: a second PD fall restarts the header's delay
    initial begin
        #12 pd2 = 1'b0;
        #(60.0 - $realtime);
        a2 = 5'd1;
        rw2 = 1'b0;
        din2 = 8'h5A;
        #(70.0 - $realtime);
        rw2 = 1'b1;
        #(75.0 + T_ACC + 0.01 - $realtime) check8("slow header: read of word 1", dout2, 8'h5A);
        #(83.0 - $realtime) pd2 = 1'b1;
        #(92.0 - $realtime) pd2 = 1'b0;
        #(93.5 - $realtime) pd2 = 1'b1;
        #(98.0 - $realtime) pd2 = 1'b0;
        // READY from the edge at 125; the read at 135 is 43 ns after the first fall, 37 after the second
        #(125.0 + T_READY + 0.01 - $realtime) check1("slow header: READY", ready2, 1'b1);
        #(135.0 + T_ACC + 0.01 - $realtime) check8("slow header: read before VDDP", dout2, 8'hxx);
        #(145.0 + T_ACC + 0.01 - $realtime) check8("slow header: read after VDDP", dout2, 8'h5A);
    end

    initial begin
        #230;
        $display("done: %0d checks, %0d failed", n_checks, n_failed);
        $finish(0);
    end
endmodule
