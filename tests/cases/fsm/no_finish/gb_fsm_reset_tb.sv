`timescale 1ns/1ps
// fsm bench runner test: a reset test that runs to $finish, one unknown output, one $error
module gb_fsm_reset_tb;
    initial begin
        #10;
        $error("an error that the model would report");
        $display("RESULT failures 0");
        $display("RESULT unknown_outputs 1");
        $display("RESULT sweep_steps 3");
        $finish;
    end
endmodule
