* gb_ctrl_cosim: gb_ctrl in Icarus through d_cosim
.subckt gb_ctrl_cosim PD CLK READY CLAMP PRE_F HDR_EN VDD VSS tcq=0.2n
* tcq stands for the flops' clock-to-Q. 0.2 ns is a dfrtp_1's at ff, 1.95 V, 100 C, the least,
* so the hold race of READY into gb_inreg's EN flop is seen at its worst.

* Input buffers; the bridges then see a cell's edge, not the pin's.
xipd  PD  VSS VSS VDD VDD pd_b  sky130_fd_sc_hd__buf_1
xiclk CLK VSS VSS VDD VDD clk_b sky130_fd_sc_hd__buf_1

* One threshold at VDD/2 (in_low = in_high): a window between them would pass X to Icarus,
* and 0 -> X -> 1 on CLK is two rising edges in Verilog.
aadc [clk_b pd_b] [d_clk d_pd] gb_ctrl_adc
.model gb_ctrl_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)

* The FSM. Scalar ports map in declaration order: inputs [clk pd], outputs
* [ready clamp pre_f hdr_en]. $ROOT is the project's root (signoff links the file).
afsm [d_clk d_pd] [d_ready d_clamp d_pre_f d_hdr_en] gb_ctrl_vvp
.model gb_ctrl_vvp d_cosim(simulation="ivlng" sim_args=["$ROOT/build/gb_ctrl.vvp"] delay={tcq})

* Digital to analog with 100 ps edges (XSPICE's default is 1 ns); an unknown would show
* mid-rail, which the benches' checks catch.
adac [d_ready d_clamp d_pre_f d_hdr_en] [a_ready a_clamp a_pre_f a_hdr_en] gb_ctrl_dac
.model gb_ctrl_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=0
+ t_rise=100p t_fall=100p)

* Output buffers on the always-on supply: READY, CLAMP, PRE_F and HDR_EN act in power-down.
xoready a_ready  VSS VSS VDD VDD READY  sky130_fd_sc_hd__buf_2
xoclamp a_clamp  VSS VSS VDD VDD CLAMP  sky130_fd_sc_hd__buf_2
xopref  a_pre_f  VSS VSS VDD VDD PRE_F  sky130_fd_sc_hd__buf_2
xohdr   a_hdr_en VSS VSS VDD VDD HDR_EN sky130_fd_sc_hd__buf_2
.ends gb_ctrl_cosim
