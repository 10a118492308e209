`timescale 1ns/1ps
// fsm bench runner test: a testbench that does not compile (undeclared signal)
module gb_fsm_tb;
    initial begin
        not_declared = 1'b1;
        $display("RESULT failures 0");
        $display("RESULT unknown_outputs 0");
        $finish;
    end
endmodule
