* addr: gurnard-bank whole macro, 32 distinct words written and read back (DR-1, R-8).
* Word w's data is the XOR of five fixed byte masks, one for each set address bit
* (tools/gen_cases.py ADDR_MASKS, checked by the generator): words one address bit apart
* differ in at least four lanes, so an aliased address line or swapped data lanes read wrong.
* Part p (0-1), one run each: words 16p..16p+15 start as the complement of their data, the
* other 16 words hold their own data (.ic from tests/cases/addr.sp, which follows prt), so
* all 32 words are distinct throughout; after the wake, the 16 words are written (every cell
* flips) and then read back in the same order. bench/post/addr.py compares each read with
* its word's data: addr_bits_correct (128 a part).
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
.include $ROOT/tests/cases/addr.sp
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
* generated case
tran 0.1n $&t_stop 0 0.2n uic
wrdata addr.dat v(clk) v(vdd) i(vsup) v(ready) v(dout0) v(dout1) v(dout2) v(dout3)
+ v(dout4) v(dout5) v(dout6) v(dout7)
.endc
.end
