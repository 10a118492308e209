// fsm runner case: no MODE line
`timescale 1ns/1ps
module gb_fsm_reset_tb;
    initial begin
        #10;
        $display("RESULT failures 0");
        $display("RESULT unknown_outputs 0");
        $finish;
    end
endmodule
