// fsm runner case: does not compile (undeclared signal)
`timescale 1ns/1ps
module gb_fsm_tb;
    initial begin
        not_declared = 1'b1;
`ifdef GB_CTRL_NETLIST
        $display("MODE netlist");
`else
        $display("MODE rtl");
`endif
        $display("RESULT failures 0");
        $display("RESULT unknown_outputs 0");
        $finish;
    end
endmodule
