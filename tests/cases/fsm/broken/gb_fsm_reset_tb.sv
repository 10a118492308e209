// fsm runner case: runs to $finish, one unknown output, one $error
`timescale 1ns/1ps
module gb_fsm_reset_tb;
    initial begin
        #10;
        $error("an error that the model would report");
`ifdef GB_CTRL_NETLIST
        $display("MODE netlist");
`else
        $display("MODE rtl");
`endif
        $display("RESULT failures 0");
        $display("RESULT unknown_outputs 1");
        $display("RESULT sweep_steps 3");
        $finish;
    end
endmodule
