# gurnard-bank datasheet

32 words x 8 bits SRAM register file hard macro on SKY130 (sky130A), for the
header-classification pipeline of a switch chip. One read or write per 100 MHz clock edge,
read access within 5 ns at the worst corner, contents kept in power-down with the periphery
switched off. Supply 1.62-1.98 V, -40 to 105 C.

Built of hand-written ngspice netlists on `sky130_fd_pr__nfet_01v8`, `sky130_fd_pr__pfet_01v8`
and `sky130_fd_pr__cap_mim_m3_1`: a 16 x 16 6T array with a 2:1 column mux, a static NAND row
decoder with wordline clamps, PMOS precharge, write drivers, a self-timed inverter-chain
timing block, a PMOS header that gates the periphery, and a latch sense amplifier whose
inputs are held on MIM capacitors and cut off from the bitlines before it fires. A wake-up
FSM (rtl/gb_ctrl.sv, sky130_fd_sc_hd in the flow) sequences power-down and wake. A timed
SystemVerilog model (model/gb_model.sv) stands in for the macro in chip simulations.

Every figure below names the bench, the corner and the netlist that made it. The tables come
from one run: the CI run of 27d8c11 (see "The run" at the end).

## Pins

| pin | dir | domain | function |
|---|---|---|---|
| A[4:0] | in | gate only (VDDP) | word address: A[4:1] row, A[0] column-mux half; sampled at CLK's rise |
| RW | in | gate only (VDDP) | 1 read, 0 write; sampled at CLK's rise |
| DIN[7:0] | in | gate only (VDDP) | write data; sampled at CLK's rise |
| DOUT[7:0] | out | VDD | the last word read; held through writes, power-down and wake |
| CLK | in | gate only | clock, 100 MHz; each rise with READY high is one access |
| PD | in | VDD | 1 = power down (and 1 through power-up); see the PD timing below |
| READY | out | VDD | 1 when accesses are taken |
| VDD, VSS | supply | | one supply; the periphery rail VDDP is internal, behind the header |

Every input meets only transistor gates, so no pin can back-power the switched-off
periphery. Inputs are characterised with 100 ps edges from a sky130_fd_sc_hd__buf_4; each
DOUT drives 10 fF of wire and a sky130_fd_sc_hd__dfxtp_1 D pin in the benches.

## Pin timing

| parameter | value | notes |
|---|---|---|
| CLK period | 10 ns | 100 MHz; the read is self-timed by the chain in gb_timing, independent of CLK's duty cycle |
| read access, CLK 50 % to valid DOUT (the last bit's last entry into at least 90 % of VDD for a one, at most 10 % for a zero, held to the next edge) | see the table of rows (read_access) | worst ss_cold |
| PD setup, PD's rise to the next CLK rise | at least 1.5 ns | READY, CLAMP and PRE_F reach SLEEP's values before gb_inreg samples EN: that edge is no access |
| PD's rise, after a read's edge | after DOUT is valid | PD may rise only in the second half of a cycle, after the access |
| PD's fall | any phase | the header turns on at once; READY rises at edge k + 1 + N_WAKE = k + 2, where edge k is the first to catch the release (two-flop synchroniser, N_WAKE = 1) |
| wake-up, PD's fall to the first valid DOUT (valid as for read access) | see the table of rows (wake_up) | release just after an edge (the worst phase) |

Setup and hold of A, RW and DIN to CLK are not characterised by any bench: the benches move
them 1 ns after a CLK rise (9 ns of setup, 1 ns of hold), and the timed model does not check
them.

### A read

```
           edge n (READY high before it)                     edge n+1
CLK     ___/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\__________________/~~~~
A, RW   ==X== word, RW = 1 =====================X=====================
ACT     _____/~~~~~~~~~~~~~~~~~~~~~~~~~\______________________________   one-shot + latch
WL      __________/~~~~~~~~~~\________________________________________   chain tap d1 .. d2
RSEL_B  ~~\_____________________/~~~~~~~~~~~~~~~~~~~~~~~~~\____________   cut-off at d2
SAE     ______________________________/~~~~~~\_______________________   d3 .. d4
DOUT    ======X xxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxX======= word ========   (model: unknown)
              |<-------------- read access ------------->|
```

The transistors' DOUT holds the previous word until the sense amplifier resolves; the timed
model makes it unknown from the edge until the access time has passed.

![a read at tt and ss_cold](read_access.png)

A read of word 31 (0xFF) right after a write of 0x00 to the same columns: access bench at tt
and ss_cold, extracted gb_slice with gb_sa drawn, CI run of 27d8c11.

### The wake

```
PD      ~~~~~~~~~\____________________________________________________
HDR_EN  _________/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~   at once, from PD
VDDP    __________/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~   header ramp
CLK     _/~~\__/~~\__/~~\__/~~\__/~~\__/~~\__/~~\__/~~\__
              k     k+1   k+2         edge k: release caught (s1)
READY   _________________/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~   at edge k + 1 + N_WAKE
DOUT    =========== held =================================X== word ===   first access: the edge after READY
```

![the wake at tt](wake.png)

Sleep bench at tt, extracted gb_slice, gb_ctrl's routed netlist on transistors, CI run of
27d8c11: PD released 0.1 ns after an edge, HDR_EN at once, VDDP within 5 % about 8 ns later,
READY on the third edge, the first word read (0xFF after a last read of 0x00) on DOUT.

## Power

| figure | value | bench, corner, netlist |
|---|---|---|
| power-down current (VDD's current and each pin's charge on its rising edges at the clock rate, FSM included) | see the table of rows (pd_current) | sleep, ff_hot, whole macro |
| active power, alternating reads and writes at 100 MHz | see the table of rows (active_power) | power, tt, whole macro |

![power-down current over the corners](pd_current.png)

Sleep bench at each corner, extracted gb_slice, gb_ctrl on transistors, CI run of 27d8c11,
CLK running at 100 MHz, the other pins held high, over ten cycles of sleep that end 2.6 ns
before the release. At ff_hot: 1.381 uA, of which VDD 0.503 uA (the array 0.199, gb_header
0.151, the wordline clamps and their buffer 0.075, gb_outbuf 0.063, gb_ctrl 0.021) and the
pins 0.878 uA, nearly all CLK's charge (8.8 fC a rise); tt 0.993, ss_cold 0.612, sf_cold
0.681, fs_hot 1.117 uA. The row judges ff_hot.

## Read access and bitline differential over the corners

![access and differential](access_corners.png)

Access bench at each corner (the worse of both halves and both data), extracted gb_slice,
CI run of 27d8c11.

## Sense amplifier offset

![SA offset samples](sa_offset.png)

sa_offset bench, 30 fixed-seed mismatch samples at tt, gb_sa's schematic with its read-mux
devices, the drawn slice's loads and SAE as gb_timing fires it, CI run of 27d8c11. The drawn gb_sa
(signoff/sa.toml, row sa_offset_drawn: the same search on its extraction, same run): sigma
7.606 mV (tt), 7.544 (ss_cold), 7.673 (ff_hot), mean -0.946, -0.962 and -0.881 mV; its
extracted ST-FOOT and SB-FOOT 0.611 and 0.628 fF, 2.855 % apart.

## Area and layout

The bit slice gb_slice (column 2b with 16 cells and its precharge, the read and write passes
of both columns, the shared write driver and the sense amplifier) is drawn:
12.0 x 72.76 um, 873.12 um2 (gb_slice.area_um2, signoff run of signoff/slice.toml), DRC
clean (Magic and KLayout) and LVS matched. Its sense amplifier gb_sa is a cell of its own
(12.0 x 17.33 um, 207.96 um2, signoff run of signoff/sa.toml): the NMOS pair a 2 x 2
cross-quad with dummies on its own diffusion, the PMOS pair A B B A with dummies. The rest
of the macro is not drawn yet: its area is not reported.

![gb_sa](gb_sa.png)

![gb_slice](gb_slice.png)

## The timed model

model/gb_model.sv takes the macro's pins and builds the read access from the stage delays of
the blocks that set them (CLK to ACT, ACT to the far wordline, the bitline window to the
cut-off, the cut-off to SAE, the latch's resolve, the output stage), each measured at its
corner by the `model` bench; the wake takes the FSM's own edges (rtl/gb_ctrl.sv inside the
model). One parameter set per corner is in model/gb_model_corners.svh (generated from the
run named above). The model_agreement row holds its read access within 15 % of the
transistors' at every corner. Its parameters at each corner (model bench, CI run of
27d8c11, gb_slice extracted, other blocks schematic):

| figure | limit | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| model error on read access, % (row model_agreement) | <= 15 | 2.592 | 3.177 | 2.391 | **3.515** | 2.312 |
| model read access, ns (gb_model in Icarus) | | 2.254 | 3.377 | 1.752 | 3.071 | 2.817 |
| transistors' read access, ns (access deck in the model bench) | | 2.314 | 3.488 | 1.795 | 3.183 | 2.884 |
| CLK to ACT / ACT to far WL / WL to cut-off, ns | | 0.315 / 0.768 / 0.582 | 0.478 / 1.164 / 0.851 | 0.246 / 0.603 / 0.464 | 0.401 / 1.098 / 0.797 | 0.398 / 0.930 / 0.705 |
| cut-off to SAE / SAE to SA output / SA output to valid DOUT, ns | | 0.110 / 0.220 / 0.259 | 0.144 / 0.354 / 0.386 | 0.077 / 0.162 / 0.202 | 0.150 / 0.293 / 0.333 | 0.165 / 0.282 / 0.338 |
| decoder settled / WLEN, from CLK, ns (check: decoder first) | | 0.640 / 0.885 | 0.947 / 1.335 | 0.517 / 0.691 | 0.841 / 1.217 | 0.782 / 1.093 |
| ST - SB at the cut-off, worst read, mV | | 386.0 | 291.2 | 465.4 | 333.1 | 315.9 |
| header on to VDDP within 5 % of VDD, ns (T_VDDP_ON) | | 7.906 | 10.549 | 6.863 | 9.042 | 11.312 |
| power-down current, uA (I_PD_UA: the sleep deck's pd_current_ua, run in the model bench) | | 0.993 | 0.612 | 1.381 | 0.681 | 1.117 |
| the wake deck's power-down current, counted the same way, uA (for comparison) | | 0.718 | 0.658 | 1.247 | 0.674 | 1.040 |

## Table of rows

<!-- rows: begin -->
Generated by tools/datasheet_tables.py from the CI run of 27d8c11: the worst figure at each corner (in brackets the number of parts or samples it is the worst of), and the worst margin to the limit over the corners.

| row | bench | limit | tt | ss_cold | ff_hot | sf_cold | fs_hot | worst margin | netlist |
|---|---|---|---|---|---|---|---|---|---|
| function_tt: checkerboard and its inverse written and read back, each quarter of the words (typical alone) | march | >= 128 bits | 128 (4) |  |  |  |  | 0 | extracted gb_slice, other blocks schematic |
| function: checkerboard and its inverse written and read back, each quarter of the words | march | >= 128 bits | 128 (4) | 128 (4) | 128 (4) | 128 (4) | 128 (4) | 0 | extracted gb_slice, other blocks schematic |
| retention: eight words across rows and both mux halves, read right after power-down and wake | sleep | >= 64 bits | 64 | 64 | 64 | 64 | 64 | 0 | extracted gb_slice, other blocks schematic |
| read_access: read access, clock edge to valid data out | access | <= 5 ns | 2.314 | 3.488 | 1.795 | 3.183 | 2.884 | 1.512 | extracted gb_slice, other blocks schematic |
| read_access_stretch: read access, stretch | access | <= 3.5 ns (stretch) | 2.314 | 3.488 | 1.795 | 3.183 | 2.884 | 0.0122 | extracted gb_slice, other blocks schematic |
| bitline_dv: bitline differential held at the sense amplifier when SAE fires | access | >= 120 mV | 440 | 331.2 | 533.6 | 369.9 | 360.3 | 211.2 | extracted gb_slice, other blocks schematic |
| sa_offset: sense-amplifier input offset sigma, untrimmed, schematic | sa_offset | <= 15 mV | 6.665 |  |  |  |  | 8.335 | schematic (gb_sa) |
| rsnm: read static noise margin, worst of the mismatch samples | rsnm | >= 120 mV | 380.4 (30) | 385.4 (30) | 344.9 (30) | 307.2 (30) | 377.4 (30) | 187.2 | schematic (gb_half) |
| wake_up: wake-up, power-down released to first valid data out | sleep | <= 50 ns | 42.04 | 43.12 | 41.55 | 42.84 | 42.59 | 6.878 | extracted gb_slice, other blocks schematic |
| pd_current: power-down current | sleep | <= 10 uA |  |  | 1.381 |  |  | 8.619 | extracted gb_slice, other blocks schematic |
| pd_current_stretch: power-down current, stretch | sleep | <= 3 uA (stretch) |  |  | 1.381 |  |  | 1.619 | extracted gb_slice, other blocks schematic |
| active_power: active power, alternating reads and writes at 100 MHz | power | <= 1.5 mW | 0.6136 |  |  |  |  | 0.8864 | extracted gb_slice, other blocks schematic |
| model_agreement: model read access against the transistors, error | model | <= 15 % | 2.592 | 3.177 | 2.391 | 3.515 | 2.312 | 11.48 | timed model against the transistors (extracted gb_slice) |
| logic_bench: FSM self-checking bench around the model, failures | fsm | <= 0 failures | 0 |  |  |  |  | 0 | RTL (gb_ctrl in gb_model, Icarus) |
| logic_reset: FSM reset test, outputs unknown after reset | fsm | <= 0 outputs | 0 |  |  |  |  | 0 | RTL (gb_ctrl in gb_model, Icarus) |
| logic_setup_slack: FSM worst setup slack, slow and fast corners, 5% derate | fsm_flow | >= 0 ns | 0.1162 |  |  |  |  | 0.1162 | routed gb_ctrl (OpenROAD, sky130_fd_sc_hd) |
| logic_hold_slack: FSM worst hold slack, slow and fast corners, 5% derate | fsm_flow | >= 0 ns | 0.1692 |  |  |  |  | 0.1692 | routed gb_ctrl (OpenROAD, sky130_fd_sc_hd) |
| logic_route: FSM routed, violations | fsm_flow | <= 0 violations | 0 |  |  |  |  | 0 | routed gb_ctrl (OpenROAD, sky130_fd_sc_hd) |
| addr_bits_correct: 32 distinct words (XOR data, one-address-bit neighbours four lanes apart) written and read back | addr | >= 128 bits | 128 (2) |  |  |  |  | 0 | extracted gb_slice, other blocks schematic |
| wake_phase_vddp: VDD - VDDP when READY rises, release just before a capturing edge | sleep_phase | <= 5 % | 0.953 | 1.002 | 0.829 | 1.124 | 1.308 | 3.692 | extracted gb_slice, other blocks schematic |
| wake_phase_bitlines: worst VDD - bitline when READY rises, release just before a capturing edge | sleep_phase | <= 5 % | 1.148 | 0.978 | 0.989 | 1.418 | 1.524 | 3.476 | extracted gb_slice, other blocks schematic |
| wake_phase_retention: the eight words of the sleep bench, read right after a release just before a capturing edge | sleep_phase | >= 64 | 64 | 64 | 64 | 64 | 64 | 0 | extracted gb_slice, other blocks schematic |
| pd_setup_delay: PD's rise to the last of READY, CLAMP and PRE_F at SLEEP's values, within the 1.5 ns setup | sleep_phase | <= 1.5 ns | 0.922 | 1.028 | 0.88 | 0.9591 | 0.9351 | 0.4722 | extracted gb_slice, other blocks schematic |
| pd_setup_no_access: highest wordline from PD's rise at the setup limit, with a write offered, to the first access after wake | sleep_phase | <= 100 mV | 3.9 | 2.64 | 4.94 | 2.12 | 4.53 | 95.06 | extracted gb_slice, other blocks schematic |
| pd_setup_dout_hold: DOUT and the consumer's flop hold the last word read through PD at the setup limit and the wake | sleep_phase | >= 1 | 1 | 1 | 1 | 1 | 1 | 0 | extracted gb_slice, other blocks schematic |
| wake_clk_high_ready_0p1: edges from edge E to the edge on which READY rises, PD released 0.1 ns after E (CLK high) | sleep_phase | >= 3 <= 3 edges | 3 | 3 | 3 | 3 | 3 | 0 | extracted gb_slice, other blocks schematic |
| wake_clk_high_ready_2p5: edges from edge E to the edge on which READY rises, PD released 2.5 ns after E (CLK high) | sleep_phase | >= 3 <= 3 edges | 3 | 3 | 3 | 3 | 3 | 0 | extracted gb_slice, other blocks schematic |
| wake_clk_high_ready_4p9: edges from edge E to the edge on which READY rises, PD released 4.9 ns after E (CLK high, 0.1 ns before its fall) | sleep_phase | >= 3 <= 3 edges | 3 | 3 | 3 | 3 | 3 | 0 | extracted gb_slice, other blocks schematic |
| wake_clk_high_no_access: highest wordline from each PD rise to its wake's first read, the three releases while CLK is high, with writes offered on every edge while READY is low | sleep_phase | <= 100 mV | 3.81 | 2.64 | 4.71 | 2.13 | 4.53 | 95.29 | extracted gb_slice, other blocks schematic |
| wake_clk_high_retention: words 0 (0xFF) and 31 (0x00) read after each of the three wakes, their complements offered while READY was low | sleep_phase | >= 48 bits | 48 | 48 | 48 | 48 | 48 | 0 | extracted gb_slice, other blocks schematic |
| rowdec_decode: row addresses (of 16) for which exactly the own wordline rises above 90% of VDDP and every other stays below 10% | rowdec | >= 16 addresses | 16 | 16 | 16 | 16 | 16 | 0 | schematic (gb_rowdec) |
| header_ron: header on resistance at the periphery's 0.4 mA cycle-average current | header | <= 125 ohm |  | 65.66 |  |  |  | 59.34 | schematic (gb_header) |
| header_ioff: gb_header's VDD current in SLEEP (header off, VDDP discharged to 0 V), settled transient | header | <= 3 uA |  |  | 0.1504 |  |  | 2.85 | schematic (gb_header) |
| write_pulse_ratio: shortest ideal WL pulse that writes the cell (worse of both directions) over the chain's write WL pulse, every mismatch sample | wmargin | <= 0.5 ratio |  | 0.1131 (30) |  | 0.07793 (30) | 0.1973 (30) | 0.3027 | schematic (gb_half, gb_wdrv) |
| logic_clk_high_releases: releases 0.1, 2.5 and 4.9 ns after an edge run by the FSM bench, READY's edge and the words checked after each | fsm | >= 3 releases | 3 |  |  |  |  | 0 | RTL (gb_ctrl in gb_model, Icarus) |
| sa_offset_drawn: sense-amplifier input offset sigma, untrimmed, the drawn gb_sa extracted, in the drawn slice's loads | sa_offset_drawn | <= 15 mV | 7.606 | 7.544 | 7.673 |  |  | 7.327 | extracted gb_sa, the drawn slice's loads |
| sa_offset_drawn_mean: sense-amplifier input offset, mean of the 30 samples, the drawn gb_sa extracted (printed, gates nothing) | sa_offset_drawn | >= -15 <= 15 mV (stretch) | -0.9458 | -0.9625 | -0.8813 |  |  | 14.04 | extracted gb_sa, the drawn slice's loads |
| sa_foot_match: ST-FOOT against SB-FOOT capacitance of the extracted gb_sa, mismatch over the smaller | sa_offset_drawn | <= 5 % | 2.855 | 2.855 | 2.855 |  |  | 2.145 | extracted gb_sa, the drawn slice's loads |
| slice_bitline_dv: ST - SB when SAE crosses 10% of VDDP, reads of 0 and 1 at the far row, both halves (the drawn slice, extracted) | slice_read | >= 120 mV | 398.6 | 302.8 | 478.9 | 346.7 | 326.5 | 182.8 | extracted gb_slice, its fixtures schematic |

<!-- rows: end -->

## The run

The CI run of 27d8c11: `.ci/run` on a clean clone with an empty HOME on 8 cores (59.5 min),
which builds everything from source (the FSM for co-simulation, the generated cases, the
drawn gb_sa and slice, the FSM's routed netlist on extracted kit cells), runs the unit tests,
then `signoff run -j 7` on signoff/gurnard.toml, signoff/sa.toml and signoff/slice.toml, and
prints signoff/pending. In every whole-macro bench gb_slice is its extracted layout (Magic,
wire capacitance, gb_sa drawn inside it) and every other block its schematic with estimated
wire loads; gb_ctrl is co-simulated (Icarus through d_cosim) except in the sleep bench and
the model bench's wake and sleep decks, which run its routed netlist on transistors. The
table above and every plot come from that run's folders (build/signoff/gurnard, sa and
slice): `make datasheet RUN="the CI run of 27d8c11"` and `make plots`.
Verdicts: SIGNOFF PASS on all three configurations; signoff/pending holds no row.
