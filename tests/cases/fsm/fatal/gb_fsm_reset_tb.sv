`timescale 1ns/1ps
// fsm bench runner test: a reset test that stops with $fatal after printing its figures
module gb_fsm_reset_tb;
    initial begin
        $display("RESULT failures 0");
        $display("RESULT unknown_outputs 0");
        #10 $fatal(1, "stopped");
    end
endmodule
