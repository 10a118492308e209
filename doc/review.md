# Review table

The findings of the plan's design review (DR-1 to DR-13, in the document "Design review of
the plan"), the PD pin timing cases (wake settling, the FSM in power-down, PD setup) and the
findings of its review of the first cut (R-1 to R-9, "Review of the first cut and of the
remaining plan") and of the specification as built (R-10 to R-27, "Review of the
specification as built, and of the plan beyond it"), each with the test or run that covers
it and its result, or the work that will bring it. Results name their run (bench,
corner, netlist); "not built yet" rows of the specification stand in signoff/pending,
those of the work beyond it name the issue that brings them.

| finding | covered by | result |
|---|---|---|
| DR-1 checkerboard blind to address and lane faults | sleep bench: words 0, 1, 2, 4, 8, 16, 31, 15 with distinct asymmetric data; `addr` bench: 32 distinct words, each the XOR of five byte masks, one per set address bit (one-address-bit neighbours at least four lanes apart, checked by tools/gen_cases.py before it writes the case), in two parts of 16 words; the planted predecoder aliasing (tests/faults/rowdec_alias.patch) aimed at the `rowdec` block bench (R-3) | CI run of 305ec80 (gb_slice extracted, other blocks schematic): sleep 64 of 64 bits at five corners; addr 128 of 128 bits in each part at tt, 256 in all; rowdec 16 of 16 addresses at five corners; the planted aliasing caught by signoff's faults check through rowdec_decode (12 of 16 at every corner); addr part 0 at tt with the fault planted: 110 of 128 (`signoff sim` on a patched copy, schematic) |
| DR-2 timed output-latch enable | no OLE: gb_sa's two outputs set and reset gb_outbuf's latch; access bench prints so_to_dout_ns | access, five corners, CI run of 305ec80 (extracted slice): SA output to DOUT 0.18-0.32 ns (worst ss_cold), every read right; march, five corners, same run: 512 of 512 bits each |
| DR-3 unwritten cells metastable | every whole-macro deck sets every cell by `.ic` from tests/cases (tools/gen_cases.py) and starts with `uic`; each whole-macro post script prints idle_static_vdd_ua and idle_cycle_vdd_ua for the cycle before the first access | march part 0, five corners, CI run of 305ec80 (extracted slice): static 0.49 uA (tt), 1.10 (ss_cold), 0.53 (sf_cold), 6.2 (fs_hot) and 19.6 uA (ff_hot: the whole macro's leakage at 105 C), the cycle's average 64-113 uA (both CLK edges, and the access chain, which runs on every edge, EN or not); no cell sits metastable (the design review puts one metastable cell at 10-20 uA). The earlier static figure, 32-58 uA, was the CLK fall's transient (R-9) |
| DR-4 writes without a pulse of their own | gb_timing: write window d1..d5 against the read window d1..d2; `wmargin` bench: one cell with its column, gb_wdrv and both columns' write passes, the chain's WLEN write window from a gb_timing instance in the same deck, both write directions bisected in one run; project row write_pulse_ratio (max 0.5, 30 samples at fs_hot, ss_cold, sf_cold) | wmargin, 30 samples each, CI run of 305ec80 (schematic cell, driver and passes): worst ratio 0.197 at fs_hot (shortest writing pulse 0.24-0.36 ns against a chain pulse of 1.79-1.88 ns), 0.113 at ss_cold, 0.078 at sf_cold; chain write window 1.48 ns at tt (nominal, `signoff sim`) |
| DR-5 access read only the schematic column, dv read late | access bench reads both halves (h0 drawn slice column, h1 gb_column), dv when SAE crosses 10% of VDDP | access, five corners, CI run of 305ec80: half 0 reads the extracted slice's column, half 1 gb_column (schematic); h0 and h1 within 0.02 ns, ST - SB 9-63 mV apart (h0 the lower: its bitline carries the drawn wire); worst 3.353 ns and 396.2 mV at ss_cold (README) |
| DR-6 wake-up edge starting a runt access or an idle-bus write | EN = READY sampled in gb_inreg; every access control gated by EN; sleep bench offers idle-bus and complement writes while READY is low and prints wl_max_mv; the fsm bench (Icarus, gb_model) offers writes, reads and the idle bus on each of 490 edges while READY is low and reads every word they addressed back (failures 0, CI run of 4f461e5) | sleep, five corners, CI run of 305ec80 (extracted slice): highest WL while READY is low 1.9-5.2 mV (worst ff_hot), 64 of 64 bits |
| DR-7 unsynchronised PD release, hanging gated clock | gb_ctrl: asynchronous SLEEP, two-flop synchroniser; since R-5 every flop behind the kit clock gate enabled by PD low (a release near an edge gives at most one runt, which only the synchroniser's first flop can see: rtl/gb_ctrl.sv), unused codes give SLEEP; the fsm bench's reset test | fsm bench (Icarus, gb_ctrl inside gb_model with its tt parameters; CI run of 4f461e5): failures 0 and unknown_outputs 0 (rows logic_bench, logic_reset); READY on edge k + 1 + N_WAKE after each of 37 releases at random phases, SLEEP's outputs at once at each of 36 PD rises; reset test: PD's release swept over +-300 ps around an edge in 121 steps of 5 ps, each from a fresh power-up (READY on edge k + 2, never high with the header off), 96 forced codes of {s2, s1, state} asleep, waking and running (every unused code left for SLEEP, then RUN), power-up with PD = 1 from time zero and no edge, held and released; the planted fault ctrl_unused_dont_care (unused codes as don't-care): caught by signoff's faults check through logic_reset in the same run (3,120 unknown outputs on a patched copy, `signoff sim`); sleep_phase, five corners, CI run of 305ec80 (extracted slice): READY 21.1-21.2 ns after a release just before edge k, on edge k + 1 + N_WAKE, 64 of 64 bits |
| DR-8 power-down destroying the last word | gb_outbuf always on, only its inputs isolated; sleep bench reads 0x00 last, PD 5.2 ns after it, checks DOUT and the consumer's flop (dout_hold); the fsm bench (Icarus, gb_model) checks that DOUT never moves from a read's word until the next read, through 36 sleeps and wakes (failures 0, CI run of 4f461e5) | sleep, five corners, CI run of 305ec80 (extracted slice): dout_hold 1 |
| DR-9 pins back-powering VDDP | every pin meets only gates in VDDP (gb_inreg's tristate inputs, gb_timing's clock buffer); sleep holds the pins high and counts each pin's current | sleep, five corners, CI run of 305ec80 (extracted slice): pin current -0.04 to 0.00 uA |
| DR-10 sleep state never reached | gb_header's NMOS discharges VDDP in SLEEP, break-before-make; sleep prints vddp_release_mv | sleep, five corners, CI run of 305ec80 (extracted slice): VDDP 1.0-1.4 mV at release |
| DR-11 header IR drop and leakage | header L = 0.3 um, MOS decoupling on VDDP; access bench prints the worst 100 ps average of VDD - VDDP | access, five corners, CI run of 305ec80 (extracted slice): worst 100 ps VDD - VDDP 80.4 mV at ss_cold (budget 100 there), 106.1 mV at ff_hot; `header` bench, same run: on resistance at the 0.4 mA cycle-average load 65.7 ohm at ss_cold (row max 125), off current with VDDP discharged 0.150 uA at ff_hot (row max 3) |
| DR-12 read SNM budgeted at the wrong corner | rsnm bench at all five corners, 30 samples | rsnm, 30 samples at each corner, CI run of 305ec80 (gb_half schematic): worst 307.2 mV at sf_cold; in this kit sf is the fast-NMOS corner (doc/design-notes.md) |
| DR-13 march too long for one run and for CI | march in four parts; whole-macro decks use `uic` and 0.2 ns maximum steps; README records each bench's wall time and memory | README (CI run of 4f461e5, seven simulations side by side on 8 cores): a whole-macro run peaks at 2.46 GiB (2.61 GiB with gb_ctrl on transistors); the whole `.ci/run` 70.3 min on 8 cores (budget 90), the longest run 820 s (an addr part) |
| PD pin timing, wake settling: only at the latest release phase | N_WAKE = 1, the least that holds (sleep_phase: VDDP within 5% of VDD 7.3-11.8 ns after the release, worst fs_hot; N_WAKE = 0 would raise READY about 11.2 ns after it); sleep_phase bench: PD released 0.3 ns before the edge that catches it, READY checked on edge k + 1 + N_WAKE; own rows wake_phase_vddp, wake_phase_bitlines (at most 5%) and wake_phase_retention (64 bits) | fixed; sleep_phase, five corners, CI run of 305ec80 (extracted slice): READY 21.1-21.2 ns after the release, VDD - VDDP 0.83-1.32% and the worst bitline 0.96-1.54% below VDD at READY (worst fs_hot), 64 of 64 bits; the release just after an edge stays in the sleep bench for wake_ns |
| PD pin timing, the FSM in power-down: leaves out the clocked FSM | the rule: gb_ctrl's mapped netlist on transistors in SLEEP at ff_hot with CLK running, its current added to pd_current_ua before the 10 uA limit, the budget shared out again | sleep bench with gb_ctrl's routed netlist on kit cells extracted with junctions, CI run of 4f461e5 (gb_slice extracted): pd_current_ua 4.911 uA at ff_hot (limit 10), of which gb_ctrl 1.696 uA (pd_fsm_ua); 1.265 uA at ss_cold, wake 43.15 ns at ss_cold |
| PD pin timing, PD setup: PD just before a CLK edge starts an access that sleep cuts off | PD setup time of 1.5 ns before the CLK rise (README pin timing); sleep_phase bench raises PD at that limit with a write of 0x00 to word 0 (0xFF) offered at the edge, gb_ctrl with a slow flop's 0.7 ns output delay; own rows pd_setup_delay (at most 1.5 ns), pd_setup_no_access (highest WL at most 100 mV), pd_setup_dout_hold | fixed; sleep_phase, five corners, CI run of 305ec80 (extracted slice): PD to the last of READY, CLAMP and PRE_F 0.89-1.03 ns (worst ss_cold), highest WL 2.1-5.4 mV, DOUT and the consumer's flop held, word 0 read 0xFF; the routed gb_ctrl's own PD paths: fsm_flow's STA at the slow corner, PD at 8.5 ns to CLAMP with 0.7 ns output delay and 0.1 ns uncertainty, 5% derate: slack +0.132 ns |
| R-1 measurements without tests; a garbled line passed | tests/test_post.py (`make unit`, run by `make test` in CI): each measure (crossings, averages, the idle window, access time, dv at SAE 10%, the worst by half, the 100 ps droop window, bits read right, the read-SNM square) on a synthetic waveform with a known answer, worst picks fed in both orders, missing, empty, short-row and garbled files (tests/cases/post/) | 25 passed, 0 failed in CI (20 of the measurements, 5 of the generated cases' checks); each measurement test was checked to fail on a planted slip in the measurement it covers (10% read as 50%, the idle window back at 5.5 ns, a 50 ps window, max for min, first bit for last, a swapped edge, the square's diagonal for its side, a butterfly curve unswapped) |
| R-2 dv_sae_mv reads the SA's held nodes | access and slice_read print bl_dv_sae_mv (BL - BLB at the same instant) beside dv_sae_mv (ST - SB, which the bitline_dv row reads; README) | access, five corners, CI run of 305ec80: BL - BLB at SAE 1353-1836 mV (worst fs_hot) against ST - SB 396-667 mV; slice_read (signoff/slice.toml, same run) prints both as well |
| R-3 CI near its hard limit | CI budget 90 min on 8 cores, recorded in the README with each bench's time; the predecoder aliasing aimed at the rowdec bench (seconds a run), the header's narrow fingers at the header bench, the logic fault at the fsm bench, the layout fault at LVS; addr in two parts within 15 min a run, its row ahead of the PD pin timing rows so that its runs do not form the run's tail | the whole `.ci/run` 70.3 min on 8 cores (budget 90; CI run of 4f461e5), the longest run 820 s (README); the planted faults rerun five rowdec runs of 12-27 s, one header run of seconds and one fsm run of seconds (58 s in all), the layout fault one LVS |
| R-4 nets inside the slice named by hierarchy | each cell's Q and QB are ports of gb_bitcell and nets of gb_slice (Q<r>, QB<r>); ST, SB, BL, BLB, SO_S, SO_R and every Q/QB labelled in the layout's top cell; gurnard.toml gives gb_slice its layout key, so every whole-macro bench runs the flat extraction with the same generated cases | CI run of 305ec80: every whole-macro bench ran gb_slice's flat extraction (build/signoff/gurnard/netlists/gb_slice.spice) with the same generated cases and probes; march 512 of 512 bits at every corner |
| R-5 the FSM's clocked synchroniser in power-down | CLK OR PD (sky130_fd_sc_hd__or2_2) into sky130_fd_sc_hd__dlclkp_1 enabled by PD low, every flop behind it; tools/check_clock_root.py on the routed netlist in bench fsm_flow (exactly that OR ahead of the gate, with both its inputs straight from the pins; every flop and latch from its GCLK), with its tests (tests/test_clock_root.py: a flop, a latch and a buffer on the raw clock, an AND, a buffer ahead of the OR, an OR with another input, an OR shared with other loads, a buffered PD and two gates fail); the sleep bench runs the routed netlist on kit cells extracted with junctions, the bench's CLK driver on the bench supply, counted once | CI run of 27d8c11: fsm_flow's clock-root check passes on netlist/gb_ctrl_mapped.v (20 cells; rewritten unchanged by the flow, checked by .ci/run); sleep at ff_hot (gb_slice extracted): pd_current_ua 1.381 uA (limit 10, stretch 3), gb_ctrl's share 0.021 uA (1.696 uA in the CI run of 4f461e5, CLK straight into the gate) |
| R-6 a model that misses the chain | the model bench's block deck (bench/model/stages.sp) reads one bit through gb_inreg's clock path, gb_timing's chain, gb_rowdec, the slice, its column and gb_outbuf behind gb_header and the bench supply's impedance; the six stages telescope to the deck's CLK-to-DOUT and are printed at each corner | model bench, CI run of 4f461e5 (gb_slice extracted): access_error_pct 3.729 (tt), 3.591 (ss_cold), 1.767 (ff_hot), 3.479 (sf_cold), 3.687 (fs_hot), the model 1.8-3.7 % fast at every corner, so no part is held constant over the corners (README, the timed model) |
| R-7 a fault at a tenth of a width | tests/faults/header_narrow_fingers.patch: gb_header's fingers at 1 um instead of 10 (within the kit's pfet bins), aimed at the header bench's on-resistance row at ss_cold (one run of seconds); the slip also moves the model's T_VDDP_ON and I_PD_UA, which the model bench measures on gb_header | CI run of 4f461e5: signoff's faults check caught it through header_ron; on a patched copy (`signoff sim`, ss_cold, schematic) ron_ohm reads 1095 ohm against 125 |
| R-8 addr's data rule | tools/gen_cases.py builds each word's data as the XOR of five byte masks, one per set address bit, and checks that words one address bit apart differ in at least four lanes before writing tests/cases/addr.sp | check passes for the project's masks; tests/test_cases.py checks that it refuses a three-lane mask, dependent masks and four masks (`make unit`); addr 256 of 256 bits (CI run of 305ec80) |
| R-9 idle static current inside the CLK fall | gbwave.idle_current takes the static window from 8.5 to 9.8 ns after the rise (tests/test_post.py checks it against a 220 uA fall spike with a 44 uA tail to 8 ns) | the window now starts at 8.5 ns: the fall's tail lasts to about 7 ns at tt and 8 ns at ss_cold (march part 0, CI run of c8231df, where a 7 ns start still read 13-14 uA at ss_cold); static 0.49 uA (tt), 1.10 (ss_cold), 0.53 (sf_cold), 6.2 (fs_hot) and 19.6 uA (ff_hot: the whole macro's leakage at 105 C) (march part 0, CI run of 305ec80); README and DR-3 row corrected |
| R-10 read access timed at DOUT's 50 % | gbwave.access_time: the last DOUT bit's last entry into its valid band (at least 90 % of VDD for a one, at most 10 % for a zero), held to the next edge; the generated cases step each measured read window at 20 ps at most (a breakpoint source, vs_fine); wake_ns on the same definition; gb_model's DOUT timed the same way in the model bench; tests/test_post.py: slow edges of known crossing both ways, the last entry taken, a wrong or unsettled bit refused | CI run of 27d8c11, access bench (gb_slice extracted, gb_sa drawn): to valid data 2.314 (tt), 3.488 (ss_cold), 1.795 (ff_hot), 3.183 (sf_cold), 2.884 ns (fs_hot); to the half-supply point in the same runs 2.278-3.446 ns; the 3.5 ns stretch holds by 12 ps at ss_cold (the drawn SA and gb_outbuf's leakage cut, not the band, took most of the margin: doc/design-notes.md); wake_ns 41.55-43.12 ns (worst ss_cold); model_agreement 2.31-3.52 % on the same definition; unit tests 99 passed, 0 failed |
| R-11 the SA's dummies off the quad's diffusion | gb_sa drawn as its own cell (layout/gb_sa.tcl): the NMOS pair a 2 x 2 cross-quad with two dummies a side on each row's own diffusion at the gate pitch; the PMOS pair A B B A (two fingers each) with dummies on its own diffusion; row sa_offset_drawn (signoff/sa.toml: the 30-seed search on the extracted gb_sa in the drawn slice's loads, tt, ss_cold, ff_hot) with the mean printed (stretch row sa_offset_drawn_mean) | CI run of 27d8c11, signoff/sa.toml SIGNOFF PASS: sa_offset_drawn sigma 7.606 (tt), 7.544 (ss_cold), 7.673 mV (ff_hot), mean -0.946, -0.962 and -0.881 mV (no systematic offset of the review's size, -10.1 mV); gb_sa DRC and LVS clean |
| R-12 ST and SB differ around the quad | FOOT's drain at the quad's centre on the axis, ST and SB drawn as mirror images about it; bench/post/sa_foot_caps.py prints ST-FOOT and SB-FOOT from gb_sa's extraction, row sa_foot_match (at most 5 %), with its tests | CI run of 27d8c11: ST-FOOT 0.611 fF, SB-FOOT 0.628 fF, 2.855 % apart (1.042 against 0.693 fF before); in the single A B B A PMOS row ST's and SB's wiring are each symmetric about the axis, not exact mirror images of each other (README, open items) |
| R-13 the slice does not tile | the array drawn to tile: wordlines and controls edge to edge, gb_column drawn beside the slice (issue 13) | not built yet: the work of issue 13 |
| R-14 the offset bench is not the SA as used; gb_column's load low | sa_offset (schematic) with the loads from the drawn slice's extraction: 13.5 fF on each of column 0's bitlines, 15 fF on column 1's, 13 fF of wire on ST and SB, SAE 114 ps after the cut-off as gb_timing fires it; gb_column's bitline wire 13 fF (7.5 before); sa_offset_drawn at three corners | CI run of 27d8c11: sa_offset (schematic, drawn loads) sigma 6.665 mV at tt (6.268 with the earlier loads, CI run of 4f461e5); access's half 1 (gb_column at 13 fF) within 3 ps of half 0 at every corner, ST - SB 331-535 mV over both halves and corners; sa_offset_drawn as in R-11 |
| R-15 the bitcell is 13.56 um2 | shared taps and the access device abutted on the pull-down's drain, with the array redrawn (issue 13) | not built yet: the work of issue 13 |
| R-16 the power-down current cannot see the CLK pin | pd_current_ua: VDD's current plus each pin's charge on its rising edges times the rate, over ten cycles ending 2.6 ns before the release; a 0 V source in each VDD branch (array VDDA, clamps VDDC, gb_header VDDH, gb_outbuf VDDO, gb_ctrl) and each pin, the split printed; tests/test_post.py: a square wave of known charge a rise, a dropped sign and a doubled pin sum caught | CI run of 27d8c11, sleep bench: pd_current_ua 1.381 uA at ff_hot (VDD 0.503, CLK's charge 0.877, every other pin within 0.0003 uA), 0.61-1.12 uA at the other corners; the window's two halves agree within 0.004 uA; unit tests in the same run |
| R-17 two benches read the power-down current and disagree | cause found (doc/design-notes.md): the word gb_outbuf holds (the sleep bench 0x00, the wake deck 0xFF), 1.55 of the 1.49 uA at ff_hot through gb_outbuf's off p-channels at L = 0.15 um; gb_model's I_PD_UA is the sleep deck's pd_current_ua, run again in the model bench, printed beside the wake deck's figure counted the same way | CI run of 27d8c11, model bench: I_PD_UA equal to the sleep bench's pd_current_ua at every corner (0.993, 0.612, 1.381, 0.681, 1.117 uA); the wake deck's figure beside it 0.718, 0.658, 1.247, 0.674, 1.040 uA |
| R-18 power and sleep measurements without tests | bench/post/sleep.py and power.py as measure() functions with known-answer tests (tests/test_post.py: known charge, both orders, missing and garbled input); the power bench stops on a wrong read | CI run of 27d8c11: unit tests 99 passed, 0 failed; the power bench at tt 0.6136 mW with every read right |
| R-19 DOUT unknown at the edge; no input timing | pin_timing bench, DOUT held to its hold time and setup/hold checks in gb_model (issue 12) | not built yet: the work of issue 12 |
| R-20 gb_ctrl's state register does not exist | gb_ctrl's RTL written as built, the fsm bench and reset test on the routed netlist too (issue 12) | not built yet: the work of issue 12 |
| R-21 the datasheet is not a user's datasheet | the datasheet rewritten as a user guide (issue 12) | not built yet: the work of issue 12 |
| R-22 gb_ctrl draws 1.7 uA asleep through its clock gate | CLK OR PD ahead of the clock gate (R-23's fix): the gate's clock pin parked high in SLEEP; pd_fsm_ua printed by the sleep bench | CI run of 27d8c11, sleep bench at ff_hot: pd_fsm_ua 0.021 uA (1.696 uA in the CI run of 4f461e5) |
| R-23 a static AND ahead of the clock gate makes an extra edge | CLK OR PD, never CLK AND NOT PD; releases 0.1, 2.5 and 4.9 ns after an edge (CLK high) in the fsm bench (row logic_clk_high_releases) and as three short sleeps in the sleep_phase deck (rows ready_edge_rel_*: READY on edge E + 3; the highest WL before READY with writes offered; 48 bits read after the wakes); the planted fault clkgate_and_not_pd (CLK AND NOT PD in gb_clkgate's simulation model) aimed at the fsm bench | CI run of 27d8c11: READY on edge E + 3 for all three releases at all five corners, highest WL before READY 2.1-4.7 mV, 48 of 48 bits; fsm bench 0 failures with the three releases run; the planted fault caught by signoff's faults check through logic_bench (217 failures on a patched copy, `signoff sim`) |
| R-24 tap rows cannot tie the bitcell's n-wells | one n-tap per row pair or n-well strips tapped in a tap column, with gb_column and gb_array LVS (issue 13) | not built yet: the work of issue 13 |
| R-25 the circuit faults stop once their blocks are drawn | rowdec_alias and header_narrow_fingers move into their blocks' layout scripts when gb_rowdec and gb_header are drawn (issue 13); the slice's layout fault moved into layout/gb_sa.tcl with the via it removes and still fails LVS of gb_sa (signoff/sa.toml) and of gb_slice (signoff/slice.toml) | CI run of 27d8c11: the layout fault caught by LVS in signoff/sa.toml and signoff/slice.toml; rowdec_alias and header_narrow_fingers still patch schematics, as gb_rowdec and gb_header are not drawn yet (issue 13) |
| R-26 the retention level never settles in a whole-macro bench | no retention rail: the split puts the array at 0.199 uA at ff_hot, a ninth of its 1.8 uA budget, so the architecture's condition for gb_retain (the array's share above its budget) does not hold and the stretch was met without it; the power-down row is read over ten cycles whose two halves agree (pd_first_half_ua, pd_last_half_ua) | not built: no retention rail is needed for the stretch (CI run of 27d8c11, sleep bench at ff_hot: the array 0.199 uA, pd_current_ua 1.381 uA, its halves 1.3810 and 1.3804 uA) |
| R-27 pin hold is worst cold | setup and hold of each pin class at all five corners in pin_timing (issue 12) | not built yet: the work of issue 12 |
