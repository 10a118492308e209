* march: checkerboard march, whole macro
.param part=0
* prt: the part, as the generated case's expressions use it
.param prt={part}
.include $ROOT/netlist/gb_core.sp
.include $ROOT/bench/inc/gb_ctrl_cosim.sp
* gb_ctrl's output delay: a fast flop's clock-to-Q, the hold race of READY at its worst
.param ctrl_tcq=0.2n
.include $ROOT/bench/inc/macro.sp
* gb_ctrl co-simulated in Icarus, through its own output buffers on VDD
xctrl pd clk ready clamp pre_f hdr_en vdd 0 gb_ctrl_cosim tcq={ctrl_tcq}
.include $ROOT/tests/cases/march.sp
.save v(clk) v(vdd) i(vsup) v(ready) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4)
+ v(dout5) v(dout6) v(dout7)
* KLU: the sparse solver for this large transient (not for .noise, which it breaks)
.option klu
.control
set wr_singlescale
set wr_vecnames
* XSPICE devices make ngspice tighten trtol to 1 for the whole circuit; restore its default
set xtrtol=7
* uic: start from the case's .ic, because an operating point of the whole array is slow and
* may leave cells metastable
tran 0.1n $&t_stop 0 0.2n uic
wrdata march.dat v(clk) v(vdd) i(vsup) v(ready) v(dout0) v(dout1) v(dout2) v(dout3)
+ v(dout4) v(dout5) v(dout6) v(dout7)
.endc
.end
