* power: active power, whole macro
.include $ROOT/netlist/gb_core.sp
.include $ROOT/bench/inc/gb_ctrl_cosim.sp
* gb_ctrl's output delay: a fast flop's clock-to-Q, the hold race of READY at its worst
.param ctrl_tcq=0.2n
.include $ROOT/bench/inc/macro.sp
* gb_ctrl co-simulated in Icarus, through its own output buffers on VDD
xctrl pd clk ready clamp pre_f hdr_en vdd 0 gb_ctrl_cosim tcq={ctrl_tcq}
.include $ROOT/tests/cases/power.sp
.save v(clk) v(vdd) v(vsup) i(vsup) v(ready) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4)
+ v(dout5) v(dout6) v(dout7) v(clk) v(pd) v(a0) v(a1) v(a2) v(a3) v(a4) v(rw) v(din0)
+ v(din1) v(din2) v(din3) v(din4) v(din5) v(din6) v(din7) i(vi_clk) i(vi_pd) i(vi_a0)
+ i(vi_a1) i(vi_a2) i(vi_a3) i(vi_a4) i(vi_rw) i(vi_din0) i(vi_din1) i(vi_din2)
+ i(vi_din3) i(vi_din4) i(vi_din5) i(vi_din6) i(vi_din7)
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
wrdata power.dat v(clk) v(vdd) v(vsup) i(vsup) v(ready) v(dout0) v(dout1) v(dout2)
+ v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(clk) v(pd) v(a0) v(a1) v(a2) v(a3) v(a4)
+ v(rw) v(din0) v(din1) v(din2) v(din3) v(din4) v(din5) v(din6) v(din7) i(vi_clk)
+ i(vi_pd) i(vi_a0) i(vi_a1) i(vi_a2) i(vi_a3) i(vi_a4) i(vi_rw) i(vi_din0) i(vi_din1)
+ i(vi_din2) i(vi_din3) i(vi_din4) i(vi_din5) i(vi_din6) i(vi_din7)
.endc
.end
