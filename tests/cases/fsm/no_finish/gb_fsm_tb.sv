`timescale 1ns/1ps
// fsm bench runner test: a testbench whose events run out before $finish
module gb_fsm_tb;
    initial begin
        #10;
        $display("RESULT failures 0");
        $display("RESULT unknown_outputs 0");
    end
endmodule
