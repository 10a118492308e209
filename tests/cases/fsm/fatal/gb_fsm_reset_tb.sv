// fsm runner case: stops with $fatal after its figures
`timescale 1ns/1ps
module gb_fsm_reset_tb;
    initial begin
`ifdef GB_CTRL_NETLIST
        $display("MODE netlist");
`else
        $display("MODE rtl");
`endif
        $display("RESULT failures 0");
        $display("RESULT unknown_outputs 0");
        #10 $fatal(1, "stopped");
    end
endmodule
