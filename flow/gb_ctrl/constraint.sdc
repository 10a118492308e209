# gb_ctrl timing constraints, 100 MHz
current_design gb_ctrl

set period 10.0
create_clock -name clk -period $period [get_ports clk]
# Jitter and margin on every clock check; the bench's STA adds its 5% derate on top
set_clock_uncertainty -setup 0.10 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# 5% on-chip variation on every cell and net, early and late: the flow repairs against the
# same derate that the bench's timing run (flow/gb_ctrl/sta.tcl) applies
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Every pin is driven by the bench's sky130_fd_sc_hd__buf_4 (bench/inc/macro.sp)
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]

# PD (specification, Pins): it may rise only in the second half of a cycle and at least
# 1.5 ns before the next CLK rise, so its arrival is 5.0 to 8.5 ns after the CLK rise.
# READY, CLAMP and PRE_F must be at SLEEP's values before the next CLK rise with 0.7 ns of
# output delay for the periphery (bench sleep_phase): with PD at 8.5 ns this holds PD's
# paths to them to 1.5 - 0.7 = 0.8 ns, less the setup uncertainty. PD's fall (the release)
# is asynchronous: its recovery and removal at the flops' resets and its setup at the
# clock gate are timed in the same window; a release outside it can only leave the
# synchroniser's first flop unresolved (every other flop's D is its reset value then:
# rtl/gb_ctrl.sv), which the second flop absorbs.
set_input_delay -clock clk -max 8.5 [get_ports pd]
set_input_delay -clock clk -min 5.0 [get_ports pd]
# PD's fall moves none of READY, CLAMP and PRE_F through their output gates: PD = 1 has reset
# ready_q and set clamp_q and pre_f_q (asynchronously), so ready = ready_q & ~pd stays 0 and
# clamp = clamp_q | pd, pre_f = pre_f_q | pd stay 1 as PD falls; they move later, from the
# flops. Only PD's rise has the 1.5 ns setup to meet.
set_false_path -fall_from [get_ports pd] -to [get_ports {ready clamp pre_f}]

# PD in the clock network: CLK OR PD (u_clkgate.u_park, rtl/gb_clkgate.sv) ahead of the clock
# gate parks the gate's CLK pin high while PD = 1. STA infers a clock-gating check on that OR
# which asks PD to move only while CLK is high; PD rises in CLK's low phase by design, and
# the OR's rise it makes there closes the gate's latch while GATE falls with PD, so at most
# one GCLK edge reaches flops that PD is resetting (rtl/gb_ctrl.sv). That one inferred check
# is disabled; the clock itself is propagated through the OR from CLK, and PD's paths stay
# timed as data: its setup at the clock gate's GATE, its recovery and removal at the flops,
# and its rise to READY, CLAMP, PRE_F and HDR_EN.
set_disable_inferred_clock_gating [get_cells u_clkgate.u_park]

# Outputs: 0.7 ns of periphery ahead of the next edge's capture (gb_inreg samples READY as
# EN); no hold requirement beyond the capture flop's own, which the periphery's delay covers.
# HDR_EN gets the same budget (the header turns off with the rest of SLEEP).
set outs [get_ports {ready clamp pre_f hdr_en}]
set_output_delay -clock clk -max 0.7 $outs
set_output_delay -clock clk -min 0.0 $outs

# Loads (gates and wire, estimated from netlist/gb_core.sp): CLAMP reaches the eight output
# stages and the wordline clamps; the others a few gates each.
set_load 0.050 [get_ports clamp]
set_load 0.020 [get_ports {ready pre_f hdr_en}]
