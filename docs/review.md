# Review table

The findings of the plan's design review (DR-1 to DR-13, in the document "Design review of
the plan") and the cases of its second review (issue 4), each with the test or run that
covers it and its result, or the issue that will bring it. Results name their run (bench,
corner, netlist); "not built yet" rows stand in signoff/pending.

| finding | covered by | result |
|---|---|---|
| DR-1 checkerboard blind to address and lane faults | sleep bench: words 0, 1, 2, 4, 8, 16, 31, 15 with distinct asymmetric data; `addr` bench (32 distinct words) | sleep: see README results; addr bench and the planted predecoder aliasing: not built yet (pending) |
| DR-2 timed output-latch enable | no OLE: gb_sa's two outputs set and reset gb_outbuf's latch; access bench prints so_to_dout_ns | access bench, every corner: so_to_dout_ns in the README; march at sf_cold: see README |
| DR-3 unwritten cells metastable | every whole-macro deck sets every cell by `.ic` from tests/cases (tools/gen_cases.py), starts with `uic`; march prints idle_static_vdd_ua and idle_cycle_vdd_ua | march tt part 0 (schematic): idle static 4 uA, idle cycle 71 uA (the access chain runs on every edge) |
| DR-4 writes without a pulse of their own | gb_timing: write window d1..d5 (1.0 ns at tt) against the read window d1..d2 (0.43 ns) | wmargin bench (30 samples at sf_cold, ss_cold and fs_hot): not built yet (pending) |
| DR-5 access read only the schematic column, dv read late | access bench reads both halves (h0 drawn slice column, h1 gb_column), dv when SAE crosses 10% of VDDP | access_h0/h1_ns and dv_sae_h0/h1_mv printed at every corner; the slice is not drawn yet (issue 3 of the plan's layout work) |
| DR-6 wake-up edge starting a runt access or an idle-bus write | EN = READY sampled in gb_inreg; every access control gated by EN; sleep bench offers idle-bus and complement writes while READY is low and prints wl_max_mv | sleep tt (schematic): wl_max_mv 3.8, all 64 bits right |
| DR-7 unsynchronised PD release, hanging gated clock | gb_ctrl: asynchronous SLEEP, two-flop synchroniser on the ungated CLK, clock-gate enable from the synchroniser, unused codes give SLEEP | ctrl_wake bench (co-simulation, five corners): READY on the third edge after the release, SLEEP back at PD's rise; Icarus reset test from every code and the PD sweep across the edge: not built yet (pending, FSM bench) |
| DR-8 power-down destroying the last word | gb_outbuf always on, only its inputs isolated; sleep bench reads 0x00 last, PD 5.2 ns after it, checks DOUT and the consumer's flop (dout_hold) | sleep tt (schematic): dout_hold 1 |
| DR-9 pins back-powering VDDP | every pin meets only gates in VDDP (gb_inreg's tristate inputs, gb_timing's clock buffer); sleep holds the pins high and counts each pin's current | sleep tt (schematic): pd_pins_ua -0.04 |
| DR-10 sleep state never reached | gb_header's NMOS discharges VDDP in SLEEP, break-before-make; sleep prints vddp_release_mv | sleep tt (schematic): 1.6 mV at release |
| DR-11 header IR drop and leakage | header L = 0.3 um, MOS decoupling on VDDP; access bench prints the worst 100 ps average of VDD - VDDP | see README (vddp_droop_mv); header bench: not built yet (pending) |
| DR-12 read SNM budgeted at the wrong corner | rsnm bench at all five corners, 30 samples | rsnm: see README; in this kit the worst corner is sf_cold (docs/design-notes.md) |
| DR-13 march too long for one run and for CI | march in four parts; whole-macro decks use `uic` and 0.2 ns maximum steps; README records each bench's wall time and memory | see README results table |
| issue 4 case 1: wake settling only at the latest release phase | sleep prints vddp_gap_ready_mv (VDD - VDDP at READY) for the release just after an edge | the release just before a capturing edge: not built yet (pending) |
| issue 4 case 2: pd_current leaves out the clocked FSM | gb_ctrl is co-simulated, so its current is not in pd_current_ua | not built yet: needs the FSM's mapped netlist on transistors in SLEEP (pending) |
| issue 4 case 3: PD just before a CLK edge starts an access that sleep cuts off | PD setup time before the CLK rise, longer than PD to READY/PRE_F/CLAMP | rule and its test: not built yet (pending) |
