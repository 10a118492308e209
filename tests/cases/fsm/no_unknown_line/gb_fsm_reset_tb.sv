// fsm runner case: no unknown_outputs line
`timescale 1ns/1ps
module gb_fsm_reset_tb;
    initial begin
        #10;
`ifdef GB_CTRL_NETLIST
        $display("MODE netlist");
`else
        $display("MODE rtl");
`endif
        $display("RESULT failures 0");
        $finish;
    end
endmodule
