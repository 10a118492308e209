* march: gurnard-bank whole macro, checkerboard and its inverse, one quarter of the words.
* Part p (0-3): words 8p..8p+7 start as the inverse checkerboard, the rest of the array as
* the checkerboard (.ic from tests/cases/march.sp, which follows prt); after the wake, the checkerboard is
* written to the eight words and read back, then its inverse. bench/post/march.py
* compares each read with the pattern: bits_correct (128 a part).
* gb_core on transistors (gb_slice as signoff hands it over: its extraction), gb_ctrl
* co-simulated.
.param part=0
* prt: the part, as the generated case's expressions use it
.param prt={part}
.include $ROOT/netlist/gb_core.sp
.include $ROOT/bench/inc/gb_ctrl_cosim.sp
* gb_ctrl's output delay: a fast flop's clock-to-Q, the hold race of READY at its worst
.param ctrl_tcq=0.2n
.include $ROOT/bench/inc/macro.sp
* gb_ctrl, co-simulated (Icarus through d_cosim); its outputs reach gb_core through its own
* output drivers (sky130_fd_sc_hd__buf_2 on VDD) inside the wrapper.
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
* uic: no operating point; every cell, the supply and the header start from the .ic of the
* generated case (an operating point of the whole array is slow and may leave cells metastable)
tran 0.1n $&t_stop 0 0.2n uic
wrdata march.dat v(clk) v(vdd) i(vsup) v(ready) v(dout0) v(dout1) v(dout2) v(dout3)
+ v(dout4) v(dout5) v(dout6) v(dout7)
.endc
.end
