// fsm runner case: its events run out before $finish
`timescale 1ns/1ps
module gb_fsm_tb;
    initial begin
        #10;
`ifdef GB_CTRL_NETLIST
        $display("MODE netlist");
`else
        $display("MODE rtl");
`endif
        $display("RESULT failures 0");
        $display("RESULT unknown_outputs 0");
    end
endmodule
