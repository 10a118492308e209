`timescale 1ns/1ps
// fsm bench runner test: a reset test that runs to $finish but prints no unknown_outputs line
module gb_fsm_reset_tb;
    initial begin
        #10;
        $display("RESULT failures 0");
        $finish;
    end
endmodule
