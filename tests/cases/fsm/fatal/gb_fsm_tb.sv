// fsm runner case: runs to $finish, two failed checks
`timescale 1ns/1ps
module gb_fsm_tb;
    initial begin
        #10;
`ifdef GB_CTRL_NETLIST
        $display("MODE netlist");
`else
        $display("MODE rtl");
`endif
        $display("FAIL read_data: at 10.000 ns: word 3: DOUT 00, expected ff");
        $display("RESULT failures 2");
        $display("RESULT unknown_outputs 0");
        $display("RESULT accesses 7");
        $display("CHECK read_data 2");
        $finish;
    end
endmodule
