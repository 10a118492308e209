# gurnard-bank

A 32-word by 8-bit SRAM register file hard macro on SKY130 (sky130A) for the
header-classification pipeline of a switch chip. It reads in one 100 MHz cycle, keeps its
contents in power-down while its periphery is switched off, and runs from 1.62 to 1.98 V
over -40 to 105 C. It is hand-written ngspice netlists on `sky130_fd_pr__nfet_01v8`,
`sky130_fd_pr__pfet_01v8` and `sky130_fd_pr__cap_mim_m3_1`, with a SystemVerilog wake-up
FSM, co-simulated in the whole-macro benches and run as its routed sky130hd netlist on
transistors in the sleep bench. Its bit slice (a column, the column mux, write
driver, precharge and sense amplifier) is drawn in Magic on the kit's device generators,
DRC and LVS clean, and every whole-macro bench runs its extracted netlist.

Its sense amplifier is a cross-coupled latch whose two nodes hold the bitline levels on
MIM capacitors: the column mux's PMOS cuts them off from the bitlines before SAE fires, so
the latch regenerates with no bitline load.

A timed SystemVerilog model, `model/gb_model.sv`, stands in for the macro in chip
simulations, its read access built from stage delays measured at each corner and held within
15 % of the transistors'. The datasheet is doc/datasheet.md; the tools the project needs
are listed under "Commands for a fresh machine", its sign-off among them: `signoff`, whose
last line alone decides, and only SIGNOFF PASS is signed off.

## Block diagram

```
 A[4:0] RW DIN[7:0] CLK                                  PD
   |     |     |     |                                   |
 +-v-----v-----v-----v----+ VDDP              +----------v----------+ VDD (always on)
 | gb_inreg: 15 flops     |                   | gb_ctrl (SV FSM)     |
 | A, RW, DIN, EN = READY |                   | sync, SLEEP / READY  |
 +--+--------+------+-----+                   +--+-----+-----+----+--+
  A[4:1]   A0,RW   DIN        HDR_EN  CLAMP  PRE_F   | READY --> pin
 +--v-------+ +--v-----------------+  |       |      |
 | gb_rowdec|<| gb_timing: one-shot|<-+-------+------+
 | predec,  | | ACT latch, delay   |  |       |
 | NAND3,   | | chain: PRE_B SAP_B |  v       | (clamps on VDD)
 | WL drv,  | | WLEN RSEL_B WSEL   | +----------+
 | clamps   | | SAE                | |gb_header | VDD -> VDDP, discharge,
 +----+-----+ +---------+----------+ +----------+ decoupling
      | WL[15:0]        | column controls
 +----v-----------------v-----------------------------------+
 | bit b = 0..7:                                             |
 |   gb_slice: column 2b (16 gb_bitcell + gb_precharge),     |
 |             gb_colmux of both columns, gb_wdrv, gb_sa     |
 |   gb_column: column 2b+1 (16 gb_bitcell + gb_precharge)   |
 +-----------------------------+-----------------------------+
                               | SO_S / SO_R [7:0]
                      +--------v---------+ VDD
                      | gb_outbuf: S/R   |--> DOUT[7:0]
                      | latch, isolation |
                      +------------------+
```

Blocks are one file each in `netlist/` (gates in `netlist/gb_gates.sp`), the FSM in
`rtl/gb_ctrl.sv`; the top, `netlist/gb_core.sp`, holds instances only.

## Layout

![gb_slice](doc/gb_slice.png)

gb_slice, one bit of the macro (column 2b with its 16 cells and precharge, the read and
write passes of both columns, the shared write driver and the sense amplifier), is drawn in
Magic Tcl on the kit's device generators (no router): `layout/gb_bitcell.tcl` (the 6T cell,
4.87 x 2.785 um, ordinary logic rules), `layout/gb_array.tcl` (16 cells, rows mirrored in
pairs; BL and BLB on met2 between VSS shields at both edges; wordlines on poly strapped in
met1 out to the left edge, where gb_rowdec sits), `layout/gb_sa.tcl` (the sense
amplifier, its own cell: the cross-coupled NMOS pair as a 2 x 2 cross-quad, A B over B A,
with FOOT's drain on the axis and two dummies a side on each row's own diffusion; the PMOS
pair as A B B A, two fingers each, with dummies on its own diffusion; the two MIM hold caps
side by side as mirror images, top plates on ST and SB), `layout/gb_foot.tcl` (above it the
read and write passes, the write driver and the precharge), joined by
`layout/gb_slice.tcl`. `make layout` builds it into build/layout (never committed);
doc/gb_slice.png is rendered from that build by `make plots` (foot at the bottom, column
above). Every port and every probed net (ST, SB, BL, BLB, SO_S, SO_R, each cell's Q<r> and
QB<r>) is labelled in the top cell with the schematic's name, so the same `.ic` and probes
reach the schematic and the flat extraction. gb_column (column 2b+1) and the periphery are
not drawn; their netlists keep estimated wire loads.

`signoff run signoff/slice.toml` (kind analog, the lock's five corners repeated) judges the
drawn slice alone: zero DRC errors in the kit's KLayout deck and in Magic's full rules, LVS
"Circuits match uniquely", capacitance extraction, and its one row, the slice_read bench's
differential at SAE (Results). **gb_slice.area_um2 = 873.12** (12.0 x 72.76 um).
`signoff run signoff/sa.toml` (kind analog; tt, ss_cold and ff_hot) judges gb_sa alone: DRC,
LVS, and its row sa_offset_drawn, the offset search of the specification's sa_offset row on
the extracted gb_sa inside the drawn slice's loads, with the mean printed beside the sigma
and ST-FOOT against SB-FOOT from the extraction (row sa_foot_match, at most 5 %).
**gb_sa.area_um2 = 207.96** (12.0 x 17.33 um).

## Pin timing

CLK runs at 100 MHz; A, RW and DIN are sampled at its rise, and each rise with READY high
is one access. PD may rise only in the second half of a cycle, after the access, and at
least 1.5 ns before the next CLK rise (PD's setup time: READY, CLAMP and PRE_F reach
SLEEP's values before gb_inreg samples EN, so that edge is no access). PD may fall at any
phase; READY then rises on the third CLK edge after the release (N_WAKE = 1), 20 to
30 ns after it with the phase, and the first access is the edge after READY rises. DOUT
holds the last word read through writes and power-down.

## gb_ctrl: clock gate, flow and power-down

![gb_ctrl](doc/gb_ctrl_layout.png)

gb_ctrl (`rtl/gb_ctrl.sv`) takes CLK OR PD (`sky130_fd_sc_hd__or2_2`) into the kit's clock
gate, `sky130_fd_sc_hd__dlclkp_1` (`rtl/gb_clkgate.sv`; a behavioural OR, latch and AND for
Icarus), enabled by PD low; every flop (the two-flop synchroniser and the output flops) is
behind it. The OR parks the gate's clock pin high while PD = 1, so no node of gb_ctrl toggles
in power-down with CLK running, and a release while CLK is high leaves the pin high until CLK
falls, so the first gated edge is a real CLK rise (the fsm and sleep_phase benches release PD
0.1, 2.5 and 4.9 ns after an edge and check the edge on which READY rises). The stock ORFS flow
takes it through sky130hd (`flow/gb_ctrl/`: config.mk, constraint.sdc; 60 x 60 um, 20
cells, the picture above from the routed GDS); the bench `fsm_flow` (`make fsm_flow`,
`flow/gb_ctrl/run.sh`, about 55 s) runs the flow, the bench's own OpenSTA script on the
routed netlist and SPEF at the kit's slow (ss, 1.60 V, -40 C) and fast (ff, 1.95 V, 100 C)
Liberty, one corner a session with a 5% derate, counts the detailed route's DRC
violations, checks that only that OR stands between the CLK port and the clock gate
(`tools/check_clock_root.py`), and rewrites the committed generated netlist
`netlist/gb_ctrl_mapped.v`. The sleep bench runs that netlist on the kit's cells extracted
from their Magic layouts with junctions (`make fsm_spice`: `flow/gb_ctrl/extract_cells.tcl`,
`tools/v2spice.py`, into build/fsm/).

The constraints: CLK 10 ns; PD arrives 5.0 to 8.5 ns after the CLK rise (it may rise only
in the second half of a cycle, 1.5 ns before the next edge), READY, CLAMP, PRE_F and HDR_EN
have 0.7 ns of output delay (the periphery, as in the sleep_phase bench), so PD's rise
reaches them within 0.8 ns less 0.1 ns of clock uncertainty; PD's fall moves none of them
through their output gates (false path, proved in the SDC); recovery and removal of PD at
the flops and its setup at the clock gate are timed in the same window. The timer's inferred
clock-gating check on the OR is disabled, since PD rises while CLK is low by design; PD is
still timed as data through it.

| figure | run | value | limit |
|---|---|---|---|
| worst setup slack, ns (slow: PD to CLAMP) | fsm_flow, slow and fast Liberty, 5% derate, routed netlist + SPEF; CI run of 27d8c11 | 0.1162 | >= 0 |
| worst hold slack, ns (fast) | same | 0.1692 | >= 0 |
| detailed-route DRC violations | same | 0 | 0 |
| power-down current, uA (VDD and each pin's charge, gb_ctrl included) | sleep, ff_hot, gb_slice extracted, gb_ctrl routed netlist on extracted cells; same CI run | 1.3807 | <= 10 (stretch 3) |
| of which gb_ctrl's VDD, uA (pd_fsm_ua) | same | 0.0208 | (budget 0.1) |
| wake-up, ns | sleep, ss_cold, same netlists and run | 43.1224 | <= 50 |
| power-down current / gb_ctrl's share, uA | sleep, ss_cold, same netlists and run | 0.6124 / 0.0002 | |

PD's path to CLAMP at the slow corner is the worst setup path; its OR gate is kept at or2_2
and up in the flow (doc/design-notes.md). With CLK OR PD ahead of the clock gate, gb_ctrl
draws 0.021 uA asleep at ff_hot; with CLK straight into the gate it drew 1.696 uA, nearly all
the gate's own CLK pin (CI run of 4f461e5; doc/design-notes.md).

## Results

Run: the CI run of 27d8c11 (`.ci/run` on a clean clone with ../shared beside it and an empty
HOME, 8 cores, `signoff run -j 7` on each configuration): **gb_slice is its extracted
layout** in every whole-macro bench (Magic's flat extraction with wire capacitance,
build/layout/gb_slice.mag, with gb_sa drawn inside it), every other block is its schematic (gb_column and the periphery
with estimated wire loads), gb_ctrl co-simulated (Icarus through d_cosim) except in the
sleep bench and the model bench's wake and sleep decks, which run its routed netlist on
transistors. The table is every row of the
specification at every corner it is judged at, the worst figure of its parts or samples in
brackets' count, generated by `make datasheet` (tools/datasheet_tables.py) from that run's
values; signoff's own table (build/signoff/gurnard/spec/table.md) marks every row "on the
schematic", as gurnard.toml's rows name no drawn cell, while the benches' netlist column
below says what ran. doc/datasheet.md has the project's own rows as well.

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

<!-- rows: end -->

Verdicts of that run: `signoff run signoff/gurnard.toml` ends **SIGNOFF PASS** (lock, spec
with 33 of 33 items, and the four planted faults caught); `signoff run signoff/sa.toml`
ends **SIGNOFF PASS** (lock, extraction, LVS, DRC, its three rows, the planted layout fault
caught); `signoff run signoff/slice.toml` ends **SIGNOFF PASS**. No row is missed:
signoff/pending holds no row.

The bitline_dv row reads ST - SB when SAE crosses 10% of VDDP: the differential held on
the sense amplifier's inputs after the read mux has cut them off, which is what the latch
resolves. BL - BLB at the same instant (bl_dv_sae_mv, printed beside it) is larger, as the
bitlines go on discharging through the whole window: 1714 (tt), 1589 (ss_cold), 1812
(ff_hot), 1621 (sf_cold) and 1302 mV (fs_hot), the worse half each.

The power-down current is VDD's current plus each pin's charge on its rising edges times
the clock rate (CLK running at 100 MHz), over ten cycles of sleep that end 2.6 ns before the
release, with gb_ctrl's routed netlist on transistors; a 0 V source in each VDD branch and
in each pin prints its split. At ff_hot, the row's corner: 1.381 uA, of which VDD 0.503 uA
(the array 0.199, gb_header 0.151, the wordline clamps and their buffer 0.075, gb_outbuf
0.063, gb_ctrl 0.021) and the pins 0.878 uA, nearly all CLK's charge (0.877 uA, 8.8 fC a
rise); at tt 0.993 uA (CLK 0.980), ss_cold 0.612, sf_cold 0.681, fs_hot 1.117 uA. Counted
this way, the design of the CI run of 4f461e5 read 6.225 uA at ff_hot (`signoff sim`,
doc/design-notes.md): gb_outbuf's held-off p-channels at L = 0.18 um and CLK OR PD ahead of
gb_ctrl's clock gate brought it under the 3 uA stretch and the 1.5 uA goal.

Before and after the slice was drawn: the same benches and corners, the CI run of d9cddc8
(every block the schematic, gb_slice with estimated wire loads) against the CI run of
305ec80 (gb_slice extracted, the one-row amplifier, access to DOUT's 50 %) and this run
(gb_sa drawn in the slice with the drawn loads, access to valid data on 20 ps steps):

| figure | netlist | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| read access, ns | schematic (d9cddc8) | 2.163 | 3.253 | 1.705 | 2.923 | 2.733 |
| read access, ns | extracted slice (305ec80) | 2.267 | 3.353 | 1.756 | 3.047 | 2.827 |
| ST - SB at SAE 10%, mV | schematic (d9cddc8) | 660.6 | 469.2 | 821.8 | 496.4 | 608.1 |
| ST - SB at SAE 10%, mV | extracted slice (305ec80) | 543.5 | 396.2 | 667.3 | 442.8 | 486.6 |
| read access to valid data, ns | extracted slice, gb_sa drawn (27d8c11) | 2.314 | 3.488 | 1.795 | 3.183 | 2.884 |
| ST - SB at SAE 10%, mV | extracted slice, gb_sa drawn (27d8c11) | 440.0 | 331.2 | 533.6 | 369.9 | 360.3 |
| active power, mW | schematic / extracted (305ec80) / gb_sa drawn (27d8c11) | 0.502 / 0.569 / 0.614 | | | | |

The drawn slice's wire (about 11 fF on each bitline, 10 fF on each SA node, which carries
both halves' read passes) slows ST and SB in following the bitline through the read pass
within the chain's fixed window: the held differential drops by 11-20% and the access grows
by 0.05-0.12 ns; the drawn gb_sa's dummies and second row load ST and SB further, and
gb_outbuf's longer p-channels slow DOUT (doc/design-notes.md has the detail).

### The timed model against the transistors

model/gb_model.sv is the macro for chip simulations: its pins, gb_ctrl inside it for READY
and the wake, and a read access built from six stage delays. The model bench (`make model`,
bench/model/run.py) measures them at each corner on one bit read through gb_inreg's clock
path, gb_timing, gb_rowdec, the slice, its column and gb_outbuf behind gb_header and the
supply's impedance (bench/model/stages.sp), takes the header's wake-up from
gb_core's blocks with gb_ctrl on transistors (bench/model/wake.sp), the power-down current
from the sleep bench's deck and measurement run again in its folder, runs gb_model in Icarus
on the access bench's sequence, and runs the transistors' whole-macro read (the access
deck) again in the same folder. Same CI run; gb_slice extracted, the other blocks schematic.
Each corner's set is in model/gb_model_corners.svh (tools/model_corners.py, from this run).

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

The model reads 2.3-3.5 % fast at every corner: its deck reads one bit, where the access
bench takes the last of eight DOUT bits (doc/design-notes.md); both time DOUT to valid data.
Its I_PD_UA is the sleep bench's figure, run again in the model bench; the wake deck's, which
holds 0xFF in gb_outbuf where the sleep bench holds 0x00, is printed beside it for comparison
(doc/design-notes.md has why the two decks differed).

### The FSM's bench, reset test and flow

`make fsm` (bench/fsm/run.py, Icarus; gb_ctrl inside gb_model with its tt parameters), same
CI run: rows logic_bench, logic_reset and logic_clk_high_releases met, 0 failures and 0
unknown outputs, over 4,388 accesses (2,364 reads checked against a reference array) with 39
sleeps (13 with PD at its 1.5 ns setup limit and a write offered), 40 wakes each raising READY
on the edge it must, 18 of them released while CLK is high (among them the three at 0.1, 2.5
and 4.9 ns after an edge), 548 edges offered while READY was low, and the reset test:
power-up with PD = 1 (two cases with no edge), PD's release swept across an edge in 121
steps of 5 ps, 96 forced codes of the FSM's flops. `make fsm_flow` (section gb_ctrl above):
setup slack 0.1162 ns, hold slack 0.1692 ns, 0 route violations.

### Planted faults

signoff's faults check caught each in the same run (101 s in all for gurnard.toml):
- tests/faults/rowdec_alias.patch: a predecoder NAND's input on the wrong address flop;
  rowdec_decode reads 12 of 16 addresses at every corner (rowdec bench).
- tests/faults/header_narrow_fingers.patch: gb_header's twelve fingers at 1 um instead of
  10 um (within the kit's bins, R-7); header_ron fails at ss_cold (1095 ohm against 125 on a
  patched copy, header bench, schematic). The same slip slows VDDP's ramp and cuts the
  header's off current, the model's T_VDDP_ON and I_PD_UA.
- tests/faults/ctrl_unused_dont_care.patch: gb_ctrl's unused state codes left as don't-care;
  logic_reset fails (3,120 unknown outputs and 1,984 failures on a patched copy, fsm bench).
- tests/faults/clkgate_and_not_pd.patch: CLK AND NOT PD in place of CLK OR PD ahead of
  gb_ctrl's clock gate (its simulation model); a release while CLK is high makes an extra
  edge, and logic_bench fails (217 failures on a patched copy, fsm bench).
- tests/faults/slice_st_via_open.patch (signoff/sa.toml and signoff/slice.toml): the via from
  the SA quad's lower ST drains left out of layout/gb_sa.tcl; caught by LVS of gb_sa and of
  gb_slice.

The drawn slice alone (`signoff run signoff/slice.toml`, same CI run, extracted slice,
slice_read bench with the schematic gb_column, gb_outbuf, gb_inreg, gb_timing and gb_rowdec
around it), reads of 0 and 1 at the far row from both halves:

| figure | limit | tt | ss_cold | ff_hot | sf_cold | fs_hot | status |
|---|---|---|---|---|---|---|---|
| ST - SB at SAE 10%, worse half, mV (row slice_bitline_dv) | >= 120 | 398.6 | **302.8** | 478.9 | 346.7 | 326.5 | met |
| ST - SB at SAE 10%, half 0 / half 1, mV | | 410.5 / 398.6 | 312.2 / 302.8 | 490.0 / 478.9 | 355.7 / 346.7 | 336.6 / 326.5 | |
| BL - BLB at SAE 10%, worse half, mV | | 1740 | 1601 | 1855 | 1663 | 1334 | |
| SA resolve, SAE 50% to the rising output's 50%, ns | | 0.214 | **0.340** | 0.159 | 0.280 | 0.275 | printed |

The project's own rows (same run): the PD pin timing cases (`sleep_phase` bench, extracted
slice), the block benches (their blocks' schematics) and the addr bench (extracted slice).

| row (project) | limit | tt | ss_cold | ff_hot | sf_cold | fs_hot | status |
|---|---|---|---|---|---|---|---|
| VDD - VDDP at READY, release just before a capturing edge, % | <= 5 | 0.953 | 1.002 | 0.829 | 1.124 | **1.308** | met |
| worst bitline below VDD at READY, same release, % | <= 5 | 1.148 | 0.978 | 0.989 | 1.418 | **1.524** | met |
| retention at that release, bits | >= 64 | 64 | 64 | 64 | 64 | 64 | met |
| PD to the last of READY, CLAMP, PRE_F, ns (gb_ctrl at 0.7 ns output delay) | <= 1.5 (PD setup) | 0.922 | **1.028** | 0.880 | 0.959 | 0.935 | met |
| highest WL from PD at its setup limit (a write offered) to the first access after wake, mV | <= 100 | 3.90 | 2.64 | **4.94** | 2.12 | 4.53 | met |
| DOUT and the consumer's flop hold through PD at its setup limit | 1 | 1 | 1 | 1 | 1 | 1 | met |
| edges from E to READY's rise, PD released 0.1 / 2.5 / 4.9 ns after edge E (CLK high) | 3 | 3 / 3 / 3 | 3 / 3 / 3 | 3 / 3 / 3 | 3 / 3 / 3 | 3 / 3 / 3 | met |
| highest WL from each PD rise to its wake's first read, those three releases, mV | <= 100 | 3.81 | 2.64 | **4.71** | 2.13 | 4.53 | met |
| bits read right after those three wakes | >= 48 | 48 | 48 | 48 | 48 | 48 | met |
| the fsm bench's releases 0.1, 2.5 and 4.9 ns after an edge, run (RTL, Icarus) | >= 3 | 3 | | | | | met |
| row addresses decoded, gb_rowdec alone (rowdec bench; schematic) | >= 16 | 16 | 16 | 16 | 16 | 16 | met |
| addr: 32 distinct words, bits right a part (addr bench, 2 parts of 16 words; extracted slice) | >= 128 | 128 (x2) | | | | | met, all 256 bits |
| shortest writing WL pulse / chain's write pulse, worst of 30 samples (wmargin bench; cell, driver and passes schematic) | <= 0.5 | | 0.113 | | 0.078 | **0.197** | met |
| header on resistance at 0.4 mA, ohm (header bench; schematic) | <= 125 | | 65.7 | | | | met |
| header off current in SLEEP, VDDP at 0 V, uA (header bench; schematic) | <= 3 | | | 0.150 | | | met |
| gb_sa's offset sigma, 30 samples, extracted gb_sa in the drawn slice's loads (sa_offset_drawn, signoff/sa.toml) | <= 15 mV | 7.606 | 7.544 | **7.673** | | | met |
| the same samples' mean, mV (sa_offset_drawn_mean, printed) | | -0.946 | -0.962 | -0.881 | | | printed |
| ST-FOOT against SB-FOOT of the extracted gb_sa, % (sa_foot_match; 0.611 and 0.628 fF) | <= 5 | 2.855 | 2.855 | 2.855 | | | met |

Design-review figures from the same run (access, sleep and march benches, extracted slice;
the sleep bench's with gb_ctrl on transistors):

| figure | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| access to valid data h0 / h1, ns (DR-5, R-10) | 2.314 / 2.312 | 3.488 / 3.485 | 1.795 / 1.793 | 3.183 / 3.180 | 2.884 / 2.881 |
| access to DOUT's half-supply point, ns (printed beside it) | 2.278 | 3.446 | 1.762 | 3.146 | 2.835 |
| ST - SB at SAE h0 / h1, mV (DR-5) | 442.0 / 440.0 | 333.9 / 331.2 | 533.6 / 534.7 | 372.3 / 369.9 | 362.3 / 360.3 |
| BL - BLB at SAE h0 / h1, mV (R-2) | 1724 / 1714 | 1591 / 1589 | 1831 / 1812 | 1621 / 1625 | 1338 / 1302 |
| SA output to DOUT, ns (DR-2) | 0.226 | 0.349 | 0.171 | 0.301 | 0.293 |
| worst 100 ps VDD - VDDP, mV (DR-11; budget 100 at ss_cold) | 104.9 | 88.3 | 118.7 | 90.0 | 91.3 |
| highest WL while READY is low, mV (DR-6) | 4.07 | 2.24 | 4.77 | 1.72 | 3.84 |
| VDDP at PD release, mV (DR-10) | 1.36 | 1.19 | 1.11 | 1.10 | 0.94 |
| VDD - VDDP at READY, mV (PD pin timing, the wake at a release just after an edge) | 12.31 | 5.70 | 20.29 | 9.26 | 9.73 |
| wake to valid data / to DOUT's half-supply point, ns | 42.04 / 41.99 | 43.12 / 43.05 | 41.55 / 41.51 | 42.84 / 42.76 | 42.59 / 42.53 |
| DOUT holds through PD and wake (DR-8) | yes | yes | yes | yes | yes |
| PD pin's charge in power-down, uA (DR-9; every other pin but CLK 0.0000) | 0.0002 | -0.0001 | 0.0003 | -0.0003 | 0.0000 |
| idle VDD current, static (8.5-9.8 ns after the rise) / cycle average, uA (DR-3, R-9; march part 0) | 0.49 / 76.5 | 1.22 / 63.7 | 16.8 / 108.3 | 0.59 / 64.0 | 5.57 / 75.8 |

The idle static current is the macro's leakage with every cell set and CLK low, taken once
the CLK fall (5 ns after the rise, about 220 uA at tt for its first half nanosecond, with a
tail to about 8 ns at ss_cold) has settled; at ff_hot it is the whole macro's leakage at
105 C with the periphery powered. The cycle average holds both CLK edges and the access
chain, which runs on every edge, EN or not. No cell sits metastable: the design review puts
one such cell at 10-20 uA.

![read at tt and ss_cold](doc/read_access.png)

A read of word 31 (0xFF, half 1) right after a write of 0x00 to the same columns, at tt
and ss_cold (access bench, extracted slice; plotted by `make plots` from the CI run's
bench output): SB falls with the bitline, the read mux cuts it off and it holds on its MIM
capacitor, then SAE regenerates the latch, SO_S rises and DOUT follows.

Run time and memory (DR-13, R-3), from the same CI run, seven simulations side by side on 8
cores (wall time of each ngspice run from its deck's and its log's file times; peak resident
memory sampled every 3 s): a whole-macro run peaks at
2.55 GiB, 2.70 GiB with gb_ctrl on transistors. Every whole-macro transient deck runs on
KLU (`.option klu`), which gave the same figures to the last digit in less time.

| bench | runs in CI | wall time a run at tt | over all its runs | peak memory |
|---|---|---|---|---|
| march, one part | 20 | 392-402 s (parts 0-3) | 324-402 s | 2.54 GiB |
| addr, one part | 2 (tt) | 391 s, 375 s | | 2.54 GiB |
| access | 5 | 353 s | 320-353 s | 2.55 GiB |
| sleep | 5 | 433 s | 403-501 s | 2.70 GiB |
| sleep_phase | 5 | 468 s | 406-495 s | 2.55 GiB |
| power | 1 (tt) | 266 s | | 2.54 GiB |
| model: stages, wake and sleep decks, then the access deck | 5 (4 ngspice runs each) | 140 s, 178 s, 415 s, 326 s | 1,003-1,156 s a corner, 5,321 s in all | 2.70 GiB |
| fsm (Icarus) | 1 | a few seconds | | |
| fsm_flow (ORFS and OpenSTA) | 1 | about a minute | | |
| rsnm, one sample | 150 | under 1 s | | 0.03 GiB |
| sa_offset, one sample | 30 (tt) | 7 s | | 0.15 GiB |
| wmargin, one sample | 90 (fs_hot, ss_cold, sf_cold) | | 12-46 s, 2,005 s in all | 0.29 GiB |
| rowdec | 5, and 5 more with the planted aliasing | 19 s | 19-23 s | 0.61 GiB |
| header | 2 (ss_cold, ff_hot), and 1 more with the narrow fingers | | under 1 s | |
| sa_offset_drawn (signoff/sa.toml), one sample | 93 (tt, ss_cold, ff_hot) | 7-10 s | 711 s in all | 0.16 GiB |
| slice_read (signoff/slice.toml) | 5 | 111 s | 100-111 s | 1.04 GiB |

The whole `.ci/run` took **59.5 min** (3,569 s) on 8 cores, under the 90-minute budget
(CI's hard limit is 120): `signoff run signoff/gurnard.toml` about 56 min (its spec check
3,216 s, the planted faults 108 s), `signoff run signoff/sa.toml` and
`signoff run signoff/slice.toml` about 2 min each, build and unit tests about a minute. The
model bench, now with the sleep deck, is the longest at 17-19 min a corner (four ngspice
runs in one command); the longest single ngspice run was sleep at sf_cold, 501 s, under the
15-minute aim. The CI run of 4f461e5, before KLU and the finer read windows, took 70.3 min;
an earlier clean-clone run of this work (32f2d7f, 64.9 min) read every figure alike but the
sleep bench's, whose wake at sf_cold moved by 0.3 ps and idle cycle current at tt by 0.14 uA
(a run-to-run difference, not traced further).

## Commands for a fresh machine

The project needs the machine's `signoff` command (the project's sign-off; only a last line
of `SIGNOFF PASS` is signed off), ngspice, Magic, Icarus Verilog, python3, make, the
sky130A kit under `$PDK_ROOT`, and for gb_ctrl's flow OpenROAD-flow-scripts under
`$FLOW_HOME` with yosys, openroad, sta and klayout on the PATH.

- The main job, the whole-macro march at typical (part 0 of 4; `PART=1..3` for the rest,
  `make march-all` for all four), on the extracted slice:

      make march

- The tests, as CI runs them (build: the FSM, the generated cases and the drawn slice; the
  measurements' unit tests, ending in `N passed, M failed`; then `signoff run` on each
  configuration in signoff/, then the pending list):

      make test

Each bench has a make target (`make access CORNER=ss_cold`, `make addr PART=1` or `make addr-all`, `make sleep`,
`make sleep_phase`, `make power`, `make rsnm`, `make sa_offset`, `make sa_offset_drawn` (gb_sa drawn),
`make rowdec`,
`make wmargin CORNER=fs_hot`, `make header CORNER=ss_cold`, `make fsm` (gb_ctrl's self-checking bench and reset test,
in Icarus), `make model CORNER=ss_cold` for the model against the transistors, `make fsm_flow`, and `make slice_read`
for the slice alone). `make fsm_spice` builds gb_ctrl's netlist on transistors (part of `make build`), and
`make plot-fsm` renders doc/gb_ctrl_layout.png from the last fsm_flow run.
`make layout` draws gb_sa and the slice into build/layout (gb_sa.mag, gb_slice.mag and their
GDS; never committed), `make unit` runs the measurements' unit tests alone. After `make test`,
`make plots` renders every PNG of the README and the datasheet (doc/gb_slice.png from the
built layout, doc/gb_ctrl_layout.png from the flow's GDS, the read, the wake, the corners,
the power-down current and the SA offset samples from that run's bench folders) once
`make plot-deps` has installed what the plotting scripts import (tools/requirements-plot.txt,
into build/plotenv); `make datasheet RUN="..."` writes the table of rows into
doc/datasheet.md and the README from the same run. Generated test cases
(`tests/cases/*.sp`, pin stimulus and the initial array) come from `tools/gen_cases.py`
(`make cases`).

## Open items

`signoff/pending` lists every row not met and every part not built yet; CI prints it. It
holds no row: the power-down stretch, missed before, is met (1.381 uA at ff_hot against 3 uA, under the 1.5 uA goal as well), after two
attempts recorded in doc/design-notes.md (gb_outbuf's held-off p-channels at L = 0.18 um;
CLK OR PD ahead of gb_ctrl's clock gate). Not drawn: gb_column and the periphery (their
netlists keep estimated wire loads), so the macro's area is not reported (issue 13). Known
and not closed: the read-access stretch holds by 12 ps (3.488 ns) at ss_cold (the drawn SA's
dummies and gb_outbuf's longer p-channels took most of its margin; doc/design-notes.md);
in gb_sa's single A B B A PMOS row ST's and SB's wiring are each symmetric about the axis
but not exact mirror images of each other; the specification's sa_offset row runs gb_sa's
schematic (with the drawn slice's loads), sa_offset_drawn its extraction.
`doc/design_review.rst` maps each design-review finding to its test; `doc/design-notes.md`
records each design failure met.
