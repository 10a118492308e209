# Design notes

gurnard-bank is a 32-word by 8-bit SRAM register file on SKY130, built of hand-written
ngspice netlists. A 16 x 16 array of 6T cells with a 2:1 column mux is read through a
latch sense amplifier whose inputs hold the bitline levels on MIM capacitors and are cut
off before SAE fires. A self-timed inverter chain in gb_timing sequences every access from
the CLK edge. A PMOS header gates the periphery in power-down while the array and the output
latches stay on VDD, and the wake-up controller gb_ctrl sequences the header, the wordline
clamps and READY. The bit slice gb_slice, with the sense amplifier gb_sa inside it, is drawn
in Magic, and every other block is a schematic with estimated wire loads.

Each failure note gives what failed, its cause and the fix. Every figure names the run that
made it (bench, corner, netlist).

## The design as built

### Layout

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
differential at SAE (the table of rows). **gb_slice.area_um2 = 873.12** (12.0 x 72.76 um).
`signoff run signoff/sa.toml` (kind analog; tt, ss_cold and ff_hot) judges gb_sa alone: DRC,
LVS, and its row sa_offset_drawn, the offset search of the specification's sa_offset row on
the extracted gb_sa inside the drawn slice's loads, with the mean printed beside the sigma
and ST-FOOT against SB-FOOT from the extraction (row sa_foot_match, at most 5 %).
**gb_sa.area_um2 = 207.96** (12.0 x 17.33 um).

#### The drawn cell, column, foot and sense amplifier

The bitcell (layout/gb_bitcell.tcl), unflipped, x to the right and y up, in um from its
lower-left corner:

```
 y 2.785 +-------------------------------------------------------+  pull-up edge
         | sh  BL          PU-L    n-tap    PU-R         BLB  sh |  y 2.13..2.55, n-well
         |                Q|      VDD bar     |QB                |  x 1.06..3.81
         |                 |=== QB row (li) ==|                  |  y 1.725..1.895 (li)
         | === WL strap (met1) ===========================       |  y 1.335..1.565 (met1)
         |                 |=== Q row (li) ===|                  |  y 1.385..1.555 (li)
         |     AX-L       PD-L    p-tap    PD-R       AX-R       |  y 0.235..1.195
         |     BL|Q       VSS bar across the sources  QB|BLB     |
  y 0    +-------------------------------------------------------+  pull-down edge
         x 0                        2.435                        4.87
```

- Two inverters stand side by side, each a pull-down (bottom) and a pull-up (top) on one
  vertical gate poly, with the drains outward and the sources toward the centre, where a
  p-tap and an n-tap sit between them.
- The access devices stand at the outer sides, next to the pull-down drains. Their gate
  contacts face up into the gap between the nfets and the pfets, where the wordline strap
  (met1) runs.
- The cross-coupling runs in that gap on two li rows. The left drain column (Q) runs on the
  lower row to a contact on the right gate, and the right drain column (QB) on the upper row
  to the left gate.
- Vertical met2 crosses the cell: VSS shields at both edges (0.14 um wide, flush with the
  edges), BL and BLB over the access devices' outer terminals, and VSS and VDD in the centre
  (0.26 um wide, the least met2 that encloses a via1, one via1 each per cell).
- The bottom edge keeps poly 0.105 um, diffusion 0.235 um, li 0.215 um and met1 0.235 um
  from whatever abuts it.

The column (layout/gb_array.tcl) has row 0 at the bottom, next to the foot. Odd rows are
mirrored in y, so rows 2k and 2k+1 share one n-well across their pull-up edge and rows 2k+1
and 2k+2 share substrate across their pull-down edge. All five met2 lines (BL, BLB, VDD,
VSS and both shields) run the whole column and meet the foot at its bottom edge. The array
supply is VDD, not the gated VDDP, because the cells keep their data in sleep. Every cell
has its own p-tap and n-tap between its inverters, within 2.2 um of every device. A met1
strip across the top of the column ties the shields and the VSS line together.

The foot (layout/gb_foot.tcl) takes its control inputs on met3 (QD on met1) from the left
edge, where the timing block and the row decoder sit, and carries VSS and VDDP on met1 rails
across the whole width. Met1 carries the device wiring, short bars and the rails, met2 the
vertical tracks (bitlines, ST and SB, outputs, supply drops), met3 the control lines and the
MIM caps' bottom plates, and met4 the caps' top plates.

gb_sa (layout/gb_sa.tcl) is drawn about an axis. Bottom up it holds the VSS rail, the quad's
lower row with the gate crossing under it, the foot device, the upper row, the PMOS cross
pair's row, and above the VDDP rail the PMOS row, SAP_B and the cross-coupling bars. The NMOS
pair is a 2 x 2 cross-quad, A B over B A (A = xnst, drain ST and gate SB), with 1.5 um
fingers at L = 0.3 um. Each row is one diffusion of six fingers at the 0.59 um gate pitch:
two dummies, the pair, two dummies, so every active finger has at least two fingers of the
same diffusion on each side. The centre strip of each row is FOOT, and the foot device
stands between the rows with its drain strip on the axis, so FOOT is one met2 line down the
axis. ST and SB are mirror images about the axis except where they cross it. Under the lower
row its gates cross (ST in met2 at the pads, SB a met1 stub lower, then met2), clear of FOOT.
Over the upper row its drain groups cross in met2 (SB at y 7.55, ST at y 8.0), both passing
over that row's FOOT strip alike.

The slice (layout/gb_slice.tcl) joins gb_sa, the foot and the column. In the channel
between the foot and the column, BL and BLB step on met2 from the foot's stubs to the
column's lines, by the same amount left and right, and a met1 strap ties the column's VSS
line to the foot's VSS drop. The wordlines (met1) run out to the slice's left edge, where
gb_rowdec sits. Every port and probed net is labelled in the top cell by the part that draws
it.

### gb_ctrl's clock root, flow and constraints

![gb_ctrl](gb_ctrl_layout.png)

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
and up in the flow (see the notes on gb_ctrl below). With CLK OR PD ahead of the clock gate, gb_ctrl
draws 0.021 uA asleep at ff_hot; with CLK straight into the gate it drew 1.696 uA, nearly all
the gate's own CLK pin (CI run of 4f461e5, and the notes on gb_ctrl below).

### Figures of the CI run of 27d8c11

These are the figures of that run that the datasheet's generated tables do not hold.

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
this way, the design of the CI run of 4f461e5 read 6.225 uA at ff_hot (`signoff sim`, see
below): gb_outbuf's held-off p-channels at L = 0.18 um and CLK OR PD ahead of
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
gb_outbuf's longer p-channels slow DOUT (the notes on the sense amplifier below have the detail).

#### The timed model against the transistors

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
bench takes the last of eight DOUT bits (the notes on the model bench below); both time DOUT to valid data.
Its I_PD_UA is the sleep bench's figure, run again in the model bench; the wake deck's, which
holds 0xFF in gb_outbuf where the sleep bench holds 0x00, is printed beside it for comparison
(the notes on the power-down current below have why the two decks differed).

#### The FSM's bench, reset test and flow

`make fsm` (bench/fsm/run.py, Icarus; gb_ctrl inside gb_model with its tt parameters), same
CI run: rows logic_bench, logic_reset and logic_clk_high_releases met, 0 failures and 0
unknown outputs, over 4,388 accesses (2,364 reads checked against a reference array) with 39
sleeps (13 with PD at its 1.5 ns setup limit and a write offered), 40 wakes each raising READY
on the edge it must, 18 of them released while CLK is high (among them the three at 0.1, 2.5
and 4.9 ns after an edge), 548 edges offered while READY was low, and the reset test:
power-up with PD = 1 (two cases with no edge), PD's release swept across an edge in 121
steps of 5 ps, 96 forced codes of the FSM's flops. `make fsm_flow` (the section on gb_ctrl above):
setup slack 0.1162 ns, hold slack 0.1692 ns, 0 route violations.

#### Planted faults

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

The CI run of 4f461e5, before KLU and the finer read windows, took 70.3 min. An earlier
clean-clone run of this work (32f2d7f, 64.9 min) read every figure alike but the sleep
bench's, whose wake at sf_cold moved by 0.3 ps and idle cycle current at tt by 0.14 uA (a
run-to-run difference, not traced further). The longest single ngspice run of the CI run of
27d8c11 was sleep at sf_cold, 501 s, under the 15-minute aim.

The read plotted in the datasheet (doc/read_access.png): a read of word 31 (0xFF, half 1) right after a write of 0x00 to the same columns, at tt
and ss_cold (access bench, extracted slice; plotted by `make plots` from the CI run's
bench output): SB falls with the bitline, the read mux cuts it off and it holds on its MIM
capacitor, then SAE regenerates the latch, SO_S rises and DOUT follows.

## First cut of the whole macro

### Whole-macro runs spent minutes before the first time step
- What failed: a whole-macro deck (about 3,000 sky130 devices) spent 208 s in ngspice's
  "subckt and param expansion" before any analysis (rusage, 0.3 ns run at tt), and its
  operating point then went into dynamic gmin stepping for more than ten minutes.
- Cause: the kit's continuous models put every bin's `.model` inside the device
  subcircuit with instance parameters, so each transistor gets its own copies; the
  expansion grows faster than the device count (1,536 bitcell devices: 50 s; 774: 11 s).
  The operating point of 256 cross-coupled cells, held by `.ic`, with a periphery whose
  rail is discharged, is a hard Newton problem.
- Fix: the expansion is the kit's and stays; it is about 3.5 min of each whole-macro run
  and sets the run time with the transient (12 ns of transient took 8 s). The decks skip
  the operating point (`uic`) and start from the generated case's `.ic`: every cell, the
  output latches, VDD and the header's gate and discharge (SLEEP, PD = 1).

### No access at ss_cold: the ACT latch did not set
- What failed: at ss_cold no read or write took place (march part 1 read 64 of 128 bits,
  only because DOUT held 0x00; access bench: no SAE at all).
- Cause: the one-shot's S_B pulse (three L = 0.3 um inverters, about 0.3 ns) was too short
  for the ACT set/reset latch, whose output drove nine gates directly: ACT reached 0.78 V
  and fell back once S_B returned (debug run of the access deck at ss_cold, schematic).
- Fix: five-inverter one-shot (about 0.5 ns at ss_cold, well inside the 2.2 ns chain) and a
  latch node that drives only its feedback and one inverter, with ACT buffered to its loads.
  March part 1 at ss_cold then read 128 of 128.

### A write select pulse at the start of the access after a write
- What failed: a read right after a write to the same columns gave a bitline differential of
  only 125-138 mV at tt (access bench, schematic): the read-1 reads were marginal.
- Cause: WSEL[h] was gated by ACT, which rises before the sampled RW and A0 settle, so the
  previous cycle's write select pulsed for about 0.3 ns and the write driver pulled a bitline
  of the column to be read down to 0.16 V before the wordline rose.
- Fix: WSEL opens with the wordline window (tap d1), once RW and A0 have settled. dv_sae then
  rose to 661 mV at tt and 469 mV at ss_cold (access bench, schematic).

### VDDP sagged 100 mV through a read
- What failed: VDD - VDDP reached 140 mV (worst 100 ps average, access bench, tt).
- Cause: the 6 x 10 um header at L = 0.3 um is about 64 ohm, not the 25 ohm planned, so the
  periphery's current through an access (about 1 mA for a nanosecond) drops 60-100 mV across
  it; the first decoupling (4 x 5 x 5 um) was too small and long-channel.
- Fix: 12 x 10 um header and 16 x (16 x 2 um) NMOS decoupling (4.4 pF, L = 2 um for a short
  channel RC): 90 mV at tt, 79 mV at ss_cold (access bench, schematic).

### READY into the EN flop was a close hold race at ss_cold
- What failed: READY (gb_ctrl's flop, modelled with 0.2 ns clock-to-Q) reached gb_inreg's EN
  flop as its master closed at ss_cold (0.79 V on READY while CK was at 0.57 V).
- Cause: the macro's own clock path is slowest at ss_cold while the co-simulated FSM's delay
  is its fast-corner figure.
- Fix: four L = 0.3 um inverters (about 0.3 ns) in front of the EN flop; its setup has the
  rest of the cycle.

### XSPICE devices tightened the time step of the whole circuit
- What failed: with gb_ctrl co-simulated, ngspice reduced trtol to 1 for the whole circuit.
- Cause: ngspice's rule for circuits with XSPICE 'A' devices.
- Fix: `set xtrtol=7` before `tran` in every whole-macro deck (ngspice's default trtol).

### Bitcell pull-up leakage
- What failed: the first cell (pull-up 0.42/0.15) leaked 8.0 nA a cell at ff_hot, 7.2 nA
  of it through the pull-up (scratch leakage deck, schematic): about 2 uA for the array.
- Cause: minimum-length PMOS off current at 105 C.
- Fix: pull-up L = 0.2 um, about ten times less off current, write trip at fs_hot 0.43 V,
  read SNM about 10 mV lower.

### Corner names: sf is fast NMOS, slow PMOS in this kit
- What failed: architecture.md expects sf_cold to be the slow-NMOS corner (weakest cell
  current, hardest write). The kit's `sf` has the fast nfet and slow pfet (measured at
  27 C, 1.8 V on W = 0.42 and 2 um devices).
- Cause: the kit names the NMOS first; the plan read it the other way.
- Fix: the weakest cell current (85.8 uA) and the hardest write (static trip 0.37 V at
  L = 0.15) are at fs_hot; the worst read SNM is at sf_cold. The wmargin bench (not built
  yet) must include fs_hot.

### SA outputs both rose while the latch hovered
- What failed: in the first SA sizing a latch near balance raised both SO_S and SO_R to
  about 1.65 V at tt, ff_hot and fs_hot (sa_offset bench, schematic).
- Cause: the latch's metastable point (0.70 V at tt) sat below the output inverters'
  switching point (0.78 V).
- Fix: PMOS pair 2/0.15 (same area), output NMOS 3 um: the metastable point is above the
  switching point at every corner (8 mV at ss_cold to 160 mV at ff_hot).

### Slow SA precharge
- What failed: 1 um precharge PMOS took ST/SB 0.6 ns back to VDDP at ss_cold.
- Fix: 2 um, 0.38 ns; the equaliser stays 1 um.

### gb_ctrl outputs unknown at power-up in co-simulation
- What failed: READY, CLAMP and PRE_F stayed unknown until the first CLK edge, and
  d_cosim held them at 0: CLAMP read 0 V with PD = 1 (ctrl_wake bench).
- Cause: with PD = 1 from time zero, Icarus never sees a rising PD, and the flops'
  reset is edge-triggered in simulation.
- Fix: one PD gate behind each output flop; the outputs are known whenever PD = 1.

### ngspice control-language traps met in the benches
- Braces are not evaluated inside `.control`: `.csparam` carries values into it.
- `>` and `<` in `let`/`if` are output redirection: use `gt`, `le`.

## The PD pin timing cases (wake settling, the FSM in power-down, PD setup)

### Wake settling was tested only at the release phase that gives VDDP the most time
- What failed: the sleep bench releases PD just after an edge, so READY rises 30 ns later
  (N_WAKE = 1); a release just before an edge that the synchroniser catches leaves 20 ns,
  and no run checked VDDP, the bitlines or the stored words at that phase.
- Cause: the bench was written for wake_ns, whose worst phase is the opposite one.
- Fix: N_WAKE stays 1, the least that holds. The `sleep_phase` bench releases PD 0.3 ns
  before a capturing edge, checks that READY rises on edge k + 1 + N_WAKE, and gates
  VDD - VDDP and the worst bitline at READY (at most 5%) and the eight words (64 bits) as
  rows of the project's configuration. In the CI run (five corners, schematic) READY rose
  21.1-21.2 ns after the release, with VDDP 0.72-1.28% and the worst bitline 0.82-1.30%
  below VDD, 64 of 64 bits. VDDP came within 5% of VDD 7.3-11.8 ns after the release
  (worst fs_hot); N_WAKE = 0 would raise READY about 11.2 ns after it, which fs_hot misses.

### PD could rise just before an edge and start an access that sleep cut off
- What failed: the pin rule let PD rise anywhere in the second half of a cycle; raised
  0.1 ns before an edge, READY is still high when gb_inreg samples EN, so that edge is an
  access while the header turns off and CLAMP and PRE_F arrive during it.
- Cause: no setup time of PD before the CLK rise against PD's delay to READY, CLAMP and
  PRE_F.
- Fix: PD rises at least 1.5 ns before the next CLK rise (tools/gen_cases.py PD_SETUP; the
  datasheet's pin rule). The `sleep_phase` bench raises PD at that limit with a write of 0x00
  to word 0 offered at the edge, runs gb_ctrl with a slow flop's 0.7 ns output delay, and
  gates PD to the last of READY, CLAMP and PRE_F (at most 1.5 ns), the highest wordline
  until the first access after wake (at most 100 mV), DOUT's hold and word 0's 0xFF. In
  the CI run (five corners, schematic): 0.89-1.03 ns (worst ss_cold), 2.3-5.7 mV, held,
  64 of 64 bits. The mapped gb_ctrl's own PD paths come with its flow (pending).

## Block benches (rowdec, header, wmargin) and the addr bench

### The planted decoder fault voided the rowdec run instead of failing its row
- What failed: with the predecoder aliasing planted (tests/faults/rowdec_alias.patch),
  every corner's rowdec run gave no figure: the delay measure of row 1's wordline, which
  the fault leaves low, found no edge, and ngspice voids a run whose failed measure other
  lines use (rowdec, five corners, schematic). A void run is no catch.
- Cause: the deck measured WLEN-to-WL delay for every address, decoded or not.
- Fix: the delay is measured only for an address whose own wordline rose above 90 % of
  VDDP (the others already count as failed), and tw, tl are the bench's may_fail. The
  fault then reads rowdec_decode = 12 at all five corners, the clean netlist 16.

### The write-margin search parsed the circuit again at every step
- What failed: the first wmargin deck set each trial pulse with alterparam and reset:
  30 samples at fs_hot took 10.3 min on two cores (about 41 s a sample), 90 samples a CI
  run about an hour of core time.
- Cause: each reset parses the deck again and expands every kit device anew, about 1 s
  for this circuit's 300 devices, 19 times a run.
- Fix: the pulse sources (WL, WSEL0, PRE_B) are set with alter on their PWL vectors; only
  the change of write direction (the cell's .ic) takes one alterparam and reset. The search
  starts at half the chain's pulse and halves 6 times (ratio within 1/128 where it matters):
  26 s a sample at ss_cold, the same figures as before (ss_cold nominal: 0.194 ns of
  2.15 ns, ratio 0.090, wmargin, schematic).

## Layout: the bitcell and the 16-cell column

Checked on a cell holding `gb_array_draw 0 0` alone (sixteen gb_bitcell, schematic of the
same sixteen instances): `signoff run --only drc,lvs` gives Magic and KLayout DRC 0 and LVS
"Circuits match uniquely"; cell 4.87 x 2.785 um, column 4.87 x 45.03 um. In its flat
extraction (`signoff extract`) BL carries 10.8 fF and BLB 10.2 fF of wire capacitance
(7.6 fF of it to VSS: shields and centre line), a wordline 1.24 fF, a storage node 1.42 fF.
Two such columns abutted side by side also give DRC 0 in both decks.
`doc/gb_array_rows01.png` shows rows 0 and 1 (tools/plot_layout.py on that cell's GDS).

### Poly notch at the pull-up gate
- What failed: Magic poly.2 (spacing 0.21 um) between the upper cross-coupling contact's
  poly pad and the pull-up's gate endcap, a 0.01 um slot.
- Cause: the gate line between pull-down and pull-up was painted at the pull-down's length
  (0.15 um); the pull-up's gate is 0.2 um long, so its endcap stood out beside the pad.
- Fix: the gate line is 0.2 um wide over its upper part, flush with the pull-up's endcap.

### Poly contact too close to the pull-up diffusion
- What failed: licon.9 + psdm.5a (Magic): a poly contact must stay 0.235 um from
  p-diffusion; the upper cross-coupling contact sat 0.19 um below the pull-up.
- Cause: the gap was sized with licon.14 (0.19 um to diffusion), which holds toward
  n-diffusion only; toward p-diffusion the p-implant's margin adds 0.045 um.
- Fix: the pull-ups moved up 0.045 um; the cell is 2.785 um high (was 2.74).

### N-well slot above the pull-ups
- What failed: nwell.2a (spacing 1.27 um) in a single cell.
- Cause: the generators' n-wells reach 0.075 um above the cell; the well painted across
  both pull-ups and the n-tap stopped at the cell edge and left a slot between them there.
- Fix: the painted well spans the generators' wells in height.

### Shield ties of abutted columns touched
- What failed: two columns abutted side by side (neighbouring slices): KLayout via.2
  (via1 spacing 0.17 um) and Magic's abutting-contact rule at the top VSS strip.
- Cause: each column's shield via sat flush with its own edge, so the two met at the seam.
- Fix: the shield vias stand 0.085 um in from the edges; two abutted columns (the second
  drawn at an odd origin) give 0 in both decks.

### A second batch run drew over the first
- What failed: 35 Magic DRC errors after a change that should have moved one rectangle.
- Cause: the test script `load`s its cell from a build directory that held the saved
  cell of the run before, so the new devices and wiring were painted over the old ones.
- Fix: every layout script starts from a build directory without the cell's .mag.

## Layout: the slice foot (layout/gb_foot.tcl)

Checked on the foot test cell (gb_slice without its bitcells: xpre, xm0, xm1, xwd, xsa),
`signoff run ... --only drc,lvs`: Magic (full rules) and KLayout DRC 0, LVS matches;
the whole slice in `doc/gb_slice.png`.

### Shared via and tap procedures broke the metal rules
- What failed: Magic DRC on a first drawing: met1 overlap of mcon (met1.4) and local
  interconnect overlap of the tap contacts (li.5).
- Cause: gb_mcon (since removed, as nothing draws with it) grew metal1 only in its one direction, with no overlap across it;
  gb_tap drew local interconnect exactly over the contact strip.
- Fix: metal1 overlaps the mcon by 0.03 all round and 0.06 in its direction; local
  interconnect runs 0.08 past the tap contact at both ends.

### MIM caps too close to other metal3
- What failed: capm.11 (a MIM cap at least 1.34 um from any metal3 not its own plate) and
  capm.2a (0.84 um between caps) on the first placement of the hold caps.
- Cause: the caps' plates were drawn apart 0.34 um, with the SAE line and the top plates'
  landing pads within 1.34 um.
- Fix: both bottom plates (VSS) painted into one plate, caps 0.94 um apart, the SAE line
  and the landing pads (met3 islands, 0.5 um square for met3.6) 1.34 um or more away.

### A rebuilt cell kept the last run's shapes
- What failed: DRC errors at shapes the script no longer drew.
- Cause: `load CELL` reads the .mag left in build/ by the last run and paints over it.
- Fix: the .mag files are removed before each build, so the cell starts empty.

### The two VDDP rails were open
- What failed: LVS of the foot: port VDDP open, its two labels not connected.
- Cause: the amplifier's VDDP rail and the precharge row's were joined only by the level above.
- Fix: a met2 strap at the right end joins them; the VSS rails are joined the same way
  along the caps' VSS columns.

### ST and SB were not mirror images where they cross
- What failed: the architecture asks that the amplifier's ST and SB be routed as mirror
  images about its axis. The extracted slice (`signoff extract signoff/slice.toml gb_slice`,
  Magic, wiring coupling only) gave ST 10.41 fF and SB 10.16 fF in all; ST-SAP_B 0.73
  against SB-SAP_B 0.82 fF, ST-BL1 0.38 against SB-BLB 0.42 fF, ST-FOOT 1.04 against
  SB-FOOT 0.69 fF.
- Cause: where the PMOS gates cross-couple, ST was one met1 bar and SB a higher met1 bar
  with a met2 jump over ST's; at the read row ST's strips were joined by a met1 bar under the
  row and SB's by a met2 bar inside it. Only one node could take each crossing, and it was
  not drawn the same way for both.
- Fix: gbf_nodes draws ST and SB from the PMOS gates up to the read strips as one picture,
  mirror images about the axis. Each node has an outer met1 bar (its output PMOS gate, its
  track, its outer read strip) and an inner met1 piece on the far side (the pair's gate up to
  the inner read strip) with a met1 bar across the axis to a via and a met2 link back to its
  track. Each node crosses the other once, in met2 over met1, at mirror-image points. Where
  the two cross the axis they cannot lie at the same height: ST's bar runs at y 9.3, SB's at
  9.9. That is the only difference between the two drawings there.
- After (same extraction): ST 10.12 fF, SB 9.61 fF in all. ST-BL and SB-BLB1 are both
  0.354 fF, ST-BL1 0.360 against SB-BLB 0.373 fF, ST-SO_R 0.337 against SB-SO_S 0.343 fF
  (1.8%), ST-SAP_B 0.736 against SB-SAP_B 0.700 fF. These are still outside 2%:
  ST-VSS 2.68 against SB-VSS 2.42 fF, SB-VDDP 2.64 against ST-VDDP 2.53 fF, ST-FOOT 1.04
  against SB-FOOT 0.69 fF, ST-SAE 0.011 against SB-SAE 0.002 fF. The change left each of
  these within 0.03 fF of its figure before. They come from the NMOS quad, which is
  common-centroid (A B B A on one diffusion) and cannot also be a mirror image. A row where
  each A device's mirror image is a B device puts A's centroid on one side and B's on the
  other. So ST's gate bar lies below the quad, 0.225 um from the foot device's drain strip
  (FOOT), next to the dummies' gate bars (VSS) and near the SAE gate contact. SB's bar lies
  above, facing the VDDP rail. A FOOT met2 stub across SB's bar, drawn as the mirror image of
  the riser, was tried. It raised SB-FOOT by 0.10 fF but ST-FOOT by 0.05 fF as well, so it was
  left out. Matching these figures needs a quad that is both common-centroid and a mirror
  image: a 2 x 2 cross-quad (A B over B A).

## Layout: the slice assembled and extracted (layout/gb_slice.tcl)

### The foot's bitline pitch is not the column's
- What failed: nothing in a check; the foot's BL/BLB stubs stand 2.0 um apart (x 3.0 and 5.0),
  the column's BL/BLB lines 4.05 um apart (its access devices sit at the cell's outer sides).
- Cause: the two parts were drawn to their own interfaces.
- Fix: a 1.4 um channel between foot and column; the column is centred on the foot's pair, so
  BL steps 1.025 um left and BLB 1.025 um right on met2 and the steps never cross; a met1
  strap in the channel ties the column's VSS line to the foot's right-hand VSS drop. The
  slice is 12.0 x 66.03 um (792.72 um2): `signoff run signoff/slice.toml` gives Magic and
  KLayout DRC 0 and LVS "Circuits match uniquely" (156 devices).

### The slice's row failed for blocks that are not drawn
- What failed: `signoff run signoff/slice.toml`, row slice_bitline_dv: "gb_inreg, gb_timing,
  gb_rowdec, gb_column, gb_outbuf has no layout yet; met on the schematic".
- Cause: the blocks around the slice in its bench were listed as cells of the analog
  configuration, and an analog row holds only on extracted netlists of every listed cell.
- Fix: they are the bench's fixtures, included by bench/slice_read.sp as schematics; the
  configuration lists the drawn slice alone, whose extraction the row judges.

### What the extracted slice moved
Same bench, same corner, schematic with no wire loads on the slice against extracted
(`signoff sim ... access --corner tt`): read access 2.158 -> 2.268 ns, ST - SB at SAE
674 -> 542 mV (half 0 722 -> 542 mV), BL - BLB at SAE 1827 -> 1745 mV. Against the first
cut's schematic with estimated wire loads (CI run of d9cddc8) the whole CI run on the
extracted slice moved read access by +0.05 to +0.12 ns and ST - SB by -11 to -20% at the
five corners (the table under the design as built). The extraction adds
about 11 fF of wire to each bitline and 10 fF to each SA node (ST and SB carry both halves'
read passes), which slows the SA nodes' follow of the bitline through the 2 um read pass
within the chain's fixed window: the differential held drops by a quarter and the access
grows by 0.11 ns. The whole CI run's figures are under the design as built.

## The sense amplifier as drawn (layout/gb_sa.tcl)

### The offset bench was not the amplifier as used
- What failed: sa_offset loaded each bitline with 5 fF of wire, ST and SB with none, and
  fired SAE 355-373 ps after the cut-off (cut_to_sae_ps, 30 samples at tt); in the macro the
  drawn slice carries 11-14 fF on each bitline and about 10 fF on each SA node, and SAE
  comes 80-160 ps after the cut-off. gb_column's bitlines carried 7.5 fF against the
  drawn column's 13.1-13.8 fF.
- Cause: the bench's and gb_column's loads were estimates from before the slice was drawn.
- Fix: the bench takes its loads from the extracted gb_slice (`signoff extract
  signoff/slice.toml gb_slice`, each net's wiring capacitance in all): column 0's bitlines
  13.5 fF, column 1's 15 fF (gb_column's 13 fF and the foot's stubs), ST and SB 10 fF
  (10.12 and 9.61 fF before gb_sa was redrawn, 13 fF after: see below); SAE's source 0.25 ns
  earlier, 114 ps after the cut-off at tt (cut_to_sae_ps, nominal run). gb_column's wire
  13 fF.
- Figures (sa_offset, gb_sa's schematic, 30 samples; sigma and mean of offset_mv):
  before, tt: 6.27 / -1.50 mV. With the slice's loads (ST/SB 10 fF), one-row gb_sa: tt
  6.39 / -1.53, ss_cold 6.32 / -1.51, ff_hot 6.38 / -1.53 mV.
- gb_column at 13 fF, access bench at tt (extracted gb_slice with the one-row gb_sa, other
  blocks schematic): access_ns 2.206 ns, dv_sae_mv 527.9 (half 0) / 531.1 mV (half 1),
  bl_dv_sae_mv 1737 mV; read_access and bitline_dv hold. Not run at the other corners.

### The SA's dummies stood apart and ST and SB differed around FOOT
- What failed: the one-row A B B A pair had its dummies on their own diffusions, so its
  outer and inner fingers saw different lengths of diffusion (the kit's length-of-diffusion
  terms, which Magic does not extract); ST's gate bar ran beside FOOT: ST-FOOT 1.042 fF
  against SB-FOOT 0.693 fF (extracted slice).
- Cause: a one-row common-centroid pair cannot also be a mirror image of itself with ST and
  SB exchanged.
- Fix: gb_sa is its own cell (layout/gb_sa.tcl), a subcell of gb_slice. The NMOS pair is a
  2 x 2 cross-quad, A B over B A, 1.5 um fingers; each row is one diffusion of six fingers
  at the gate pitch, two dummies a side abutted on the quad's own diffusion. The foot device
  (two 2 um fingers) stands between the rows with its drain strip on the axis, so FOOT is
  one met2 line down the axis through both rows' centre strips. ST and SB each cross the
  axis twice: the lower row's gates under that row, clear of FOOT, and the upper row's
  drain groups over that row in met2, where both pass over its FOOT strip alike. The VDDP
  rail and all above it stand 4.2 um higher.
- Figures (`signoff extract signoff/sa.toml gb_sa`, bench/post/sa_foot_caps.py): ST-FOOT
  0.610 fF, SB-FOOT 0.615 fF, mismatch 0.84 %. ST 11.48 and SB 11.75 fF of wiring in gb_sa.

![gb_sa as drawn](gb_sa.png)

gb_sa (build/layout/gb_sa.gds from `make layout`, tools/plot_layout.py, with the PMOS pair
drawn A B B A): the quad's lower row at the bottom, the foot device above it, the upper row,
the PMOS pair's row, the VDDP rail and the PMOS row (precharge, equaliser, output PMOS); the
hold caps' plates lie over the upper row and the pair's row.

### The quad's dummies failed LVS
- What failed: LVS of gb_sa: "nfet_01v8: 7 in the layout, 5 in the schematic".
- Cause: a dummy has both strips on the node beside it (ST or SB) and its gate on VSS; only
  a device with every terminal on one net is dropped as a shorted dummy.
- Fix: the eight dummies are in gb_sa's schematic (netlist/gb_sa.sp), as they load ST and
  SB with their junctions and gate overlap; gb_sa then matches (22 devices, 8 ports).

### SAE's via stacks too close to the foot's source strips
- What failed: Magic and KLayout DRC of gb_sa, met1.2 (4 places): the met1 pads of the via
  stacks that bring SAE to the foot's gate contacts, 0.8 um off the axis.
- Cause: the via's met1 pad, drawn tall, came within 0.14 um of the corner of the foot's
  source strips.
- Fix: the stacks 1.0 um off the axis, their met1 pads drawn wide. The two 0.15 um gates of
  the foot cannot both be contacted on one side (their poly heads would stand 0.11 um
  apart): the kit's two-finger device contacts one below and one above, so SAE comes to
  each through its own met3 line, the two joined at the left edge.

### The slice with gb_sa drawn
- gb_slice 12.0 x 70.23 um (843.12 um2, was 792.72), Magic and KLayout DRC clean, LVS
  matched (133 devices, 31 ports), `signoff run signoff/slice.toml --only drc,lvs`; gb_sa
  12.0 x 14.83 um (177.96 um2), DRC clean, LVS matched (signoff/sa.toml). The planted fault
  (tests/faults/slice_st_via_open.patch) now leaves out the via from the quad's lower ST
  drains in gb_sa.tcl and is still caught by the slice's LVS (`--only faults`).
- ST and SB carry 13.10 and 13.31 fF of wiring in the extracted slice (10.12 and 9.61 fF
  with the one-row amplifier): the second row, the longer tracks and the dummies. The
  schematic sa_offset bench now takes 13 fF on each.
- slice_read at tt (extracted slice, its fixtures schematic, gb_column at 13 fF):
  dv_sae_mv 436.6 (half 0) / 422.8 mV (half 1), against 532.2 mV in the CI run of 4f461e5
  (one-row amplifier, gb_column at 7.5 fF); slice_bitline_dv holds. The SA nodes' extra
  load slows their follow of the bitline within the chain's fixed window. At ss_cold:
  329.6 / 319.5 mV (396.1 mV in that CI run).
- access bench on this slice (other blocks schematic, gb_column at 13 fF): tt access_ns
  2.281 ns (2.206 with the one-row amplifier, same bench), dv_sae_mv 467.9 / 464.9 mV;
  ss_cold access_ns 3.436 ns (half-supply figure 3.396 against 3.353 ns in the CI run of
  4f461e5), dv_sae_mv 351.0 / 347.6 mV. read_access, bitline_dv and the 3.5 ns stretch hold
  at both, the stretch by 64 ps at ss_cold. The other corners and the other whole-macro
  benches were not rerun on this slice.
- `signoff run signoff/slice.toml -j 2` on this slice: SIGNOFF PASS, slice_bitline_dv from
  319.5 mV (ss_cold) to 508.6 mV over the five corners, the planted fault caught by LVS.
  `signoff run signoff/sa.toml -j 2`: SIGNOFF PASS (the figures in the table below).
- The PMOS pair was at this step still two 2 um devices on their own diffusions beside the
  equaliser; it is redrawn as A B B A below.

### Offset of the drawn amplifier
sa_offset (gb_sa's schematic with its dummies, ST/SB 13 fF) and sa_offset_drawn (gb_sa
extracted, signoff/sa.toml, ST/SB 1.62/1.56 fF outside gb_sa from the slice's extraction),
the same 30 seeds; sigma and mean of offset_mv:

| corner | sa_offset (schematic) | sa_offset_drawn (extracted) |
|---|---|---|
| tt | 6.62 / -1.72 mV | 6.78 / +1.48 mV |
| ss_cold | 6.50 / -1.69 mV | 6.76 / +1.00 mV |
| ff_hot | 6.71 / -1.71 mV | 6.79 / +1.94 mV |

Both rows hold at every corner run (at most 15 mV). The drawn amplifier's mean sits 2.7-3.7
mV above the schematic's: a systematic offset of its wiring (nominal run at tt, no
mismatch: 2.16 mV extracted against -0.03 mV schematic), smaller than the +4.3 mV that the
search gave with the one-row drawing's ST and SB wiring. SAE came 80-124 ps after
the cut-off (cut_to_sae_ps over the samples and corners). resolve_ns (worst sample) 0.237,
0.319, 0.199 ns on the schematic and 0.286, 0.403, 0.232 ns extracted at tt, ss_cold,
ff_hot (0.210, 0.283, 0.176 ns with the one-row amplifier's 10 fF): the quad's dummies and
longer nodes.

### The PMOS pair as A B B A
- What failed: the PMOS cross pair was two 2 um devices on their own diffusions beside the
  equaliser, mirror images, neither common-centroid nor with dummies. At the generator's
  0.44 um pitch (L = 0.15) two neighbouring gates cannot both be contacted on one side
  (their 0.33 um poly heads would stand 0.11 um apart), so the contacts alternate sides,
  every inner strip has a gate contact above it and one below, and the VDDP strips cannot
  leave the row in met1.
- Fix: the pair has its own row under the VDDP rail, each device in two 1 um fingers, D D A
  B D D B A D D on one diffusion, every dummy's gate on VDDP. The pitch is 0.8 um, so every
  gate contact fits below the row (the two centre dummies' above it, on the rail), and each
  gap between fingers holds both neighbours' contact strips, joined by painted diffusion and
  met1; the VDDP strips go straight up to the rail in met1. ST's and SB's wiring in the row
  is each its own mirror image about the axis; the node tracks pass the row 2.9 um off the
  axis. gb_sa is 12.0 x 17.33 um (was 14.83 um high); the VDDP rail and all above it stand
  6.7 um higher than in the one-row foot (was 4.2), so gb_slice is 12.0 x 72.76 um (873.12
  um2, was 843.12). The four dummies with a strip on ST or SB are in netlist/gb_sa.sp; the
  four with every terminal on VDDP are dropped by LVS and left out.
- First try, 0.78 um pitch: KLayout DRC ct.2 (mcon spacing 0.19 um) at 14 places, the two
  contact strips of each gap 0.34 um apart. Fix: 0.8 um.
- Second, D D A B B A D D: DRC and LVS clean, ST-FOOT 0.6105 and SB-FOOT 0.6344 fF (3.9 %),
  sa_offset_drawn at tt sigma 6.24 mV but mean -9.35 mV (+1.48 mV before). Cause: on one
  diffusion the A fingers' drain strips (ST) sit at the ends, shared with dummies, while the
  B fingers share one strip (SB): ST carried twice SB's drain diffusion of the pair, two
  dummies' overlap and 0.43 fF more wiring.
- Third, D D A B D B A D D: ST and SB have the same drawn diffusion, but the extraction gave
  the centre dummy, whose strips were both on SB, as = 2.17 um2 (SB's whole PMOS diffusion)
  besides the fingers' own areas: 4.02 um2 on SB against 2.17 um2 on ST. (The NMOS quad has
  such dummies on both nodes alike.) Not simulated. Fix: two centre
  dummies, each with one strip on SB and one on the VDDP centre strip, as each outer dummy
  next to an A finger has one on ST.
- Figures (this drawing; `signoff extract signoff/sa.toml gb_sa`): PMOS diffusion 2.17 um2
  on each of ST and SB; ST 14.76 and SB 14.80 fF of wiring in gb_sa (11.48 and 11.75 fF
  before); ST-FOOT 0.6108 fF, SB-FOOT 0.6282 fF, mismatch 2.86 % (0.84 % before; the
  cause of the change is not traced). `signoff run signoff/sa.toml --only drc,lvs` and
  `signoff run signoff/slice.toml --only drc,lvs` clean; tests/faults/slice_st_via_open.patch
  applied to a copy still fails LVS of gb_sa and of the slice.
- sa_offset_drawn (`signoff sim signoff/sa.toml sa_offset_drawn`, extracted gb_sa, the same
  30 seeds; run with -j 1 at tt, -j 2 at the others), sigma / mean: tt 7.61 / -0.95 mV,
  ss_cold 7.54 / -0.96 mV, ff_hot 7.67 / -0.88 mV (6.78 / +1.48, 6.76 / +1.00, 6.79 / +1.94 mV
  before). The nominal run's offset is +0.41 mV at tt (+2.16 mV before). The sigma rose by
  about 0.8 mV; the row adds devices (the pair's fingers, four dummies), each with its own
  mismatch draw, and the second try gave 6.24 mV at tt: the cause was not separated. resolve_ns
  (worst sample) 0.306, 0.432, 0.248 ns at tt, ss_cold, ff_hot (0.286, 0.403, 0.232 ns
  before).
- slice_read (extracted slice, `signoff sim signoff/slice.toml slice_read`): dv_sae_mv
  410.5 / 398.6 mV (half 0 / half 1) at tt, 312.2 / 302.8 mV at ss_cold (436.6 / 422.8 and
  329.6 / 319.5 mV before); slice_bitline_dv holds.
- access at ss_cold (`signoff sim signoff/gurnard.toml access --corner ss_cold`, this slice
  extracted, the other blocks schematic): access_ns 3.4636 ns (3.436 ns before),
  read_access_stretch holds by 36 ps; dv_sae_mv 331.2 mV. Not run: access at the other
  corners, the other whole-macro benches, the whole configurations.

### The read-access stretch's margin at ss_cold fell to 12 ps
- What failed: nothing fails, but the margin of read_access_stretch (3.5 ns) at ss_cold,
  147 ps in the CI run of 4f461e5 (half-supply timing, 0.1 ns steps), is 12 ps once all of
  this issue's changes stand together: access_ns 3.4878 ns (access bench, ss_cold, gb_slice
  extracted with gb_sa drawn, other blocks schematic, `signoff sim` on the circuits of 32f2d7f,
  and the same in the CI run of 32f2d7f; the half-supply point 3.4455 ns in the same run).
- Cause, step by step at ss_cold (access bench, `signoff sim`, each on its branch): valid
  data on 20 ps steps with the earlier circuits 3.3126 ns; gb_sa drawn with its NMOS quad
  and dummies, the drawn slice's 13 fF on ST and SB and gb_column at 13 fF 3.436 ns (the SA
  nodes' larger load slows the latch); the PMOS pair as A B B A 3.4636 ns; gb_outbuf's
  held-off p-channels at L = 0.18 um, with its SO-gated n-channels widened to win some
  back, about +25 ps (3.3126 -> 3.3393 ns on the earlier slice).
- Not fixed in this issue: the stretch holds. Ways back, each to be weighed against the
  power-down current (1.381 uA at ff_hot against the 1.5 uA goal) and the offset: gb_outbuf's
  DOUT driver wider at L = 0.18 um, or SAE earlier by one inverter where bitline_dv (331 mV
  at ss_cold against 120) leaves room.

## Measurements (bench/post)

### A garbled line passed (R-1)
- What failed: rsnm.py skipped any line that did not parse, so a truncated butterfly still
  printed a figure; gbwave.Wave took a short row silently (zip truncates).
- Cause: both readers were written for the decks' well-formed output only.
- Fix: any line that is not the expected numbers stops the script (a first line of names
  excepted); a missing or empty file stops it too. tests/test_post.py holds each case
  (tests/cases/post/), with each measure's known answers (`make unit`).

### The idle "static" current was taken inside the CLK fall (R-9)
- What failed: idle_static_vdd_ua read 32-58 uA (march, every corner, schematic), explained
  by the input masters.
- Cause: its window began 5.5 ns after the CLK rise, 0.5 ns after CLK falls; that first
  half nanosecond carries about 220 uA at tt (march part 0), while from 6.5 ns to the next
  edge the current is 0-6 uA.
- First fix, not enough: the window from 7 ns read 1.3-2.6 uA at tt but 12.7-14.7 uA at
  ss_cold (CI run of c8231df, march, sleep, sleep_phase): the fall's tail lasts to about
  8 ns there (44 uA from 7.0 to 7.5 ns, 4 uA from 8.0 to 8.5 ns, 0.6 uA after 9 ns; march
  part 0, the cycle before the first access).
- Fix: the window runs from 8.5 to 9.8 ns after the rise (gbwave.STATIC_FROM_NS,
  STATIC_TO_NS); on the same run's march part 0 waveforms it reads 0.49 (tt), 1.10
  (ss_cold), 19.6 (ff_hot: the whole macro's leakage at 105 C), 0.53 (sf_cold) and 6.2 uA
  (fs_hot). The cycle average (64-113 uA) holds both CLK edges and the access chain, which
  runs on every edge, EN or not.

### Read access was timed at DOUT's half-supply point, on 0.1 ns steps
- What failed: access_ns took each DOUT bit's VDD/2 crossing, while the benches' own rule for
  a valid bit is at least 90 % of VDD for a one and at most 10 % for a zero; the deck's
  0.1 ns step left about three points on a DOUT edge.
- Cause: the first measurement was written before the valid band was defined, and the step
  was set for run time.
- Fix: gbwave.access_time takes each bit's last entry into its valid band, held to the next
  edge (a bit out of band at the next edge, or leaving it last, fails the read), and the
  generated cases carry a breakpoint source (vs_fine) with a corner every 20 ps from each
  measured read's CLK rise for 5 ns; the model bench's DOUT is timed the same way. Access at
  tt (`signoff sim`, access, gb_slice extracted, KLU): 2.2065 ns to valid data, 2.173 ns to
  the half-supply point in the same run; the 0.1 ns steps had read 2.267 ns to the
  half-supply point (CI run of 4f461e5), so the coarse steps, not the band, made most of the
  difference. The run took 351 s (2.5 GiB) with KLU and the fine windows.

## Logic benches (bench/fsm)

### The reset test's power-up hid a gated FSM's unknown flops
- What failed: with PD = 1 from time zero as the only power-up, the reset test passed the
  present gb_ctrl but, on a scratch copy whose every flop's clock passes a gate enabled by
  PD low (the clock gate that R-5 asks for), READY was X from PD's release to the first
  gated edge, state went to X at the next edge and READY rose one edge late (fsm bench,
  Icarus, 11 failures and 12 unknown outputs in the no-edge case).
- Cause: silicon resets the flops on PD's level, Verilog only on PD's edge, and PD = 1 from
  time zero has none; with no clock while PD = 1 the flops see no event before the release.
  d_cosim starts gb_ctrl that way in every transistor bench.
- Fix: both testbenches power up with PD undefined, then 1 at 1 ns (its rise with the
  supply); the reset test keeps two cases with PD = 1 from time zero and no edge: one held
  (the outputs must stay known and SLEEP's through PD's gates) and one released at 41 ns,
  the d_cosim start, which a gb_ctrl with a root clock gate must still pass.

## gb_ctrl: root clock gate, flow and power-down (R-5)

### With the clock gated in SLEEP, the co-simulated FSM woke in X
- What failed: with CLK behind the kit clock gate (rtl/gb_clkgate.sv), ctrl_wake at tt
  (co-simulated) saw READY cross mid-rail 0.85 ns after PD's release, with no CLK edge
  between (edges_to_ready = 0, against 3).
- Cause: every flop is reset by PD as a level in silicon, but Icarus sees only edges, and
  PD = 1 from time zero reaches it before the flops' processes wait for its rise. The first
  cut hid this: its synchroniser was clocked in SLEEP, so the first edge reset it. Behind
  the gate no edge comes, and the outputs went unknown at the release.
- Fix: outside synthesis the flops' reset is PD held low for the first picosecond, so PD's
  level arrives as a rise (rtl/gb_ctrl.sv, rst); synthesis takes PD itself. ctrl_wake at tt:
  READY 30.31 ns after the release, edges_to_ready = 3 (2 + N_WAKE), SLEEP at PD's rise
  within 0.45 ns.

### The platform's power grid did not fit a 30 um core
- What failed: the flow stopped at its power grid, PDN-0185 (no room for the met5 straps,
  27.2 um pitch, 13.6 um offset, in a 30 x 30 um core).
- Cause: the stock sky130hd grid needs a core wider than about 29 um; gb_ctrl's 19 cells
  fill some 170 um2.
- Fix: a 50 x 50 um core in a 60 x 60 um die (flow/gb_ctrl/config.mk).

### PD's path to CLAMP missed the 1.5 ns PD setup at the slow corner
- What failed: the first routed gb_ctrl timed -0.551 ns of setup slack at ss, 1.60 V,
  -40 C (bench STA, 5% derate): PD (8.5 ns after the edge) to CLAMP (0.7 ns of output delay,
  0.1 ns uncertainty).
- Cause: four things. The worst path was PD's fall, which moves no output (false); the flow
  put a buf_6 on the PD input (0.25 ns); the platform sizes cells only within their
  footprint (MATCH_CELL_FOOTPRINT), so the OR gate and its buffers stayed small; and once
  sizing was free, the resizer took delay cells (dlymetal6s2s_1) as READY's and PRE_F's
  output drivers.
- Fix: a false path from PD's fall to READY, CLAMP and PRE_F, with its proof in
  flow/gb_ctrl/constraint.sdc; output ports buffered, inputs not (BUFFER_PORTS_ARGS); the
  footprint rule overridden; the delay cells on the flow's don't-use list; the derate in the
  SDC, so the flow repairs what the bench times. That gave +0.002 ns at the slow corner
  (CLAMP): the flow's repair left an or2_1 as the forcing gate, though an or2_2 in its place
  gives +0.081 ns and an or2_4 +0.103 ns on the same routed netlist (OpenSTA replace_cell).
  With or2_0 and or2_1 on the don't-use list too, the flow chose an or2_4: +0.132 ns setup,
  +0.162 ns hold (fsm_flow).

### Magic wrote its extraction into the kit
- What failed: the first extraction of the kit cells (ext2spice of a loaded kit cell) wrote
  sky130_fd_sc_hd__dfrtp_1.ext and conb_1.ext into the kit's mag folder (removed at once).
- Cause: Magic writes a cell's .ext beside the .mag it loaded, and the kit folder is
  writable here.
- Fix: flow/gb_ctrl/extract_cells.tcl copies each .mag into build/fsm/ext/ and extracts the
  copy; nothing is written under $PDK_ROOT.

### OpenSTA's check_setup answers 1 when it is clean
- What failed: the bench's timing run failed every corner on a clean design.
- Cause: check_setup returns 1 when it finds nothing and 0 when it prints a warning; the
  script took any output as a failure.
- Fix: flow/gb_ctrl/sta.tcl fails the corner when check_setup answers anything but 1; a
  copy of the SDC without output delays (four unconstrained endpoints) answered 0.

### The clocked synchroniser would have broken the power-down row (R-5)
- What failed: in the first cut the synchroniser (s1, s2) and the FSM's clock-gate latch ran
  on the raw CLK in SLEEP: by the kit's Liberty some 2.5 uA each at ff_hot and 100 MHz,
  about 12 uA with the rest of the macro's 4.04 uA, against the 10 uA row (design review).
- Cause: the synchroniser was kept on the ungated CLK so that a gated clock could not hang
  the FSM (DR-7).
- Fix: CLK goes first into the kit's clock gate, sky130_fd_sc_hd__dlclkp_1, enabled by PD
  low, and every flop is behind it (rtl/gb_ctrl.sv; the release's runt is argued there);
  the flow puts nothing ahead of the gate, which tools/check_clock_root.py checks on the
  routed netlist. Measured in the sleep bench with gb_ctrl's routed netlist on transistors
  (kit cells extracted with junctions), gb_slice extracted: pd_current_ua 4.91 uA at ff_hot
  and 1.265 uA at ss_cold; gb_ctrl's own VDD current in the same window, pd_fsm_ua, 1.70 uA
  at ff_hot and 1.30 uA at ss_cold. Alone (a scratch deck of gb_ctrl_mapped at ff_hot, CLK
  from a buf_4), it drew 1.686 uA with CLK running and 0.021 uA with CLK held low: nearly
  all of it is the dlclkp_1's internal clock inverter, about 8.4 fF switched each cycle at
  1.98 V.
- Why pd_current_ua rose by less than gb_ctrl's share (4.04 to 4.91 uA): the co-simulation
  wrapper's own cells on VDD, a buf_1 on CLK toggling at 100 MHz, a buf_1 on PD and four
  buf_2, were in the 4.04 uA and are gone; they drew 0.66 uA at ff_hot (scratch deck).
- At ss_cold pd_fsm_ua (1.298 uA) reads above pd_vdd_ua (1.289 uA): i(vsup) is averaged
  through the bench's supply impedance (2 ohm, 0.5 nH, 20 pF), where 1 mV on the 20 pF over
  the 100 ns window is 0.2 uA; the two agree within that.

### gb_ctrl's clock gate drew 1.7 uA asleep: CLK OR PD ahead of it (power-down attempt a)
- What failed: asleep with CLK running, gb_ctrl's own VDD current pd_fsm_ua was 1.6959 uA at
  ff_hot (sleep bench, `signoff sim signoff/gurnard.toml sleep --corner ff_hot -j 1` on
  f40de26; gb_slice extracted, gb_ctrl's routed netlist on the kit cells' extracted
  transistors), against gb_ctrl's 0.1 uA in the stretch budget.
- Cause: dlclkp_1's latch and its clock inverter follow its CLK pin whatever the enable:
  about 8.4 fF switched at 1.98 V and 100 MHz.
- Fix: CLK OR PD ahead of the gate (sky130_fd_sc_hd__or2_2 in rtl/gb_clkgate.sv) holds the
  gate's CLK pin high while PD = 1. CLK AND NOT PD was not taken: a release while CLK is high
  would raise that pin with the latch still open and make an edge at the release, READY one
  edge early and the idle bus written to word 0. The clock-root check allows exactly this
  one gate (its inputs the CLK and PD ports, its output the gate's CLK pin alone). STA infers
  a clock-gating check on the OR that asks PD to move only while CLK is high; PD rises while
  CLK is low by design, and the one edge the OR can make there re-takes values that PD is
  resetting, so that inferred check is disabled in the SDC and PD stays timed as data.
- Figures (branch clk): fsm_flow (`signoff sim ... fsm_flow`, ORFS 59 s): setup slack
  0.1162 ns at the slow Liberty, hold 0.1692 ns at the fast, 0 route violations, clock-root
  check passed on the routed netlist, now 20 cells. Sleep bench at ff_hot, same command and
  netlists: pd_fsm_ua 0.052 uA (from 1.6959). On the sleep bench's present definition
  (VDD only, the pins' charge not yet counted) pd_current_ua reads 3.2404 uA (from 4.9109)
  and pd_vdd_ua 3.3215 uA (from 4.9685); wake_ns 41.462 ns (41.473), 64 bits retained. The
  stretch row (3 uA) is still missed on that definition.
- The releases while CLK is high, 0.1, 2.5 and 4.9 ns after an edge E: in the fsm bench
  (Icarus; failures 0, READY on E + 3 and every word read back after each) and as three short
  sleeps appended to the sleep_phase deck (gb_slice extracted, gb_ctrl co-simulated): READY
  rose on E + 3 after each at tt, ss_cold and ff_hot, the highest wordline from each PD rise
  to its wake's first read 3.81 mV (tt), 2.63 mV (ss_cold) and 5.3 mV (ff_hot), 48 of 48
  bits read after the wakes; every row of the deck held at the three corners (fs_hot and
  sf_cold not run), and its older figures did not move (tt: vddp_gap_ready_pct 0.965,
  pd_to_sleep_ns 0.922, bits_correct 64, as on f40de26).
  The planted clkgate_and_not_pd (CLK AND NOT PD in the simulation model) fails logic_bench
  with 217 failures (fsm bench on a patched copy); signoff's faults check caught it through
  logic_bench in the CI runs of 32f2d7f and 27d8c11.
- The 4.9 ns release: the PD source's 0.1 ns ramp starts 0.05 ns before CLK's fall ramp, and
  at the macro's pins PD crossed VDD/2 0.072 ns (tt) and 0.071 ns (ss_cold) before CLK did;
  the post stops if a release falls outside CLK's high phase at the pins.
- Run time of sleep_phase at tt (`signoff sim`, one thread, another whole-macro run beside
  it): 486 s wall, 482 s user on f40de26 (36 edges, no KLU); 510 s wall, 507 s user with the
  three sleeps (54 edges) and KLU; 775 s wall, 772 s user with the three sleeps and without
  KLU (a copy with `.option klu` removed), every figure equal to the last digit. So the three
  sleeps cost 60 % more run time and KLU takes it back but for 5 %. ss_cold 455 s, ff_hot
  510 s wall with KLU.

## CI time

### addr's two runs formed the run's tail
- What failed: nothing failed, but the CI run of c8231df took 65.8 min, of which the last
  ten or so ran addr's two whole-macro runs alone on two of the eight cores.
- Cause: signoff starts the runs in the order of the rows, and addr's row stood last in
  signoff/gurnard.toml.
- Fix: addr's row stands ahead of the PD pin timing rows; the next CI run took 57.3 min
  (d846065) and 58.7 min (305ec80), the same runs in a better order.

## The model bench (bench/model)

The model's read access is the sum of six stage delays measured at each corner on one bit
read through the blocks that make them (bench/model/stages.sp: gb_inreg's clock path,
gb_timing, gb_rowdec, the extracted gb_slice, gb_column and gb_outbuf behind gb_header),
compared with the whole-macro access bench's deck run again in the same folder.

### The power-down current was not settled
- What failed: the first run at tt (bench model, extracted slice) stopped at I_PD_UA's
  settling check: 0.0009 uA over 50-100 ns of SLEEP, 0.0483 uA over 100-150 ns.
- Cause: the figure summed the supply source's current and the fifteen pins' 0 V senses.
  The supply's current carries the 20 pF grid decoupling's charge as VDD settles by
  microvolts, and the pins' currents, into gate capacitance at 1 ns steps under the
  trapezoidal rule, rang +-0.2 uA from one window to the next; the macro draws 6 nA.
- Fix: a 0 V source senses the macro's own VDD behind the grid decoupling, and the wake
  deck integrates by Gear. The same run then read 0.0063 uA in both windows (tt) and
  1.753 uA (ff_hot), the pins 0.0000 uA.

### Icarus could not pass a string parameter on
- What failed: the model's testbench did not elaborate: `Unable to bind variable CORNER`,
  with the corner's name given by -P and passed to gb_model's CORNER.
- Cause: Icarus 13 cannot use a string parameter of one module in another's parameter
  override or in a localparam (a three-line module shows it); -P itself works.
- Fix: the corner's name comes in as a define (-DGB_CORNER), the delays by -P.

### The model read 2-4.4 % fast at every corner
- What failed: nothing missed the 15 % row, but the first runs (bench model of 4b67cbb,
  extracted slice) read the model fast at every corner: 4.26 % (tt), 3.47 (ss_cold), 2.11
  (ff_hot), 4.30 (sf_cold), 4.43 (fs_hot).
- Cause, measured against the access bench's waveforms at tt (CI run of 305ec80): VDDP
  through the read was alike in both decks (1.730 V least in the block deck, 1.737 V in the
  macro), but the macro's CLK pin edge took 55 ps (20-80 %) against the block deck's 29 ps:
  the whole-macro harness hangs eight consumer flops and gb_ctrl's input buffer on CLK,
  the block deck one flop. The rest is the access bench taking the last of eight DOUT bits
  (SAE to the last SA output 0.177 ns against 0.166 ns for one bit, SA output to DOUT
  0.221 ns against 0.211 ns).
- Fix: the block deck's CLK carries the same loads (seven more flops' clock pins and a
  sky130_fd_sc_hd__buf_1): +12 ps CLK to DOUT at tt. The run of 4e2077e reads 3.73 % (tt),
  3.59 (ss_cold), 1.77 (ff_hot), 3.48 (sf_cold), 3.69 % (fs_hot). The last-of-eight spread
  stays: the deck reads one bit, as the model's stages are per bit.

### The model's power-down current left gb_ctrl out and held CLK
- What failed: the wake deck's I_PD_UA read 1.753 uA at ff_hot (model bench, `signoff sim` of
  4e2077e) against the sleep bench's 4.91 uA (gb_ctrl on transistors, CLK running): gb_ctrl's
  clock gate, whose CLK pin is most of its 1.70 uA share, was not in the deck, and CLK was held
  low, so the model's power-down current could not be the macro's.
- Cause: the deck drove gb_ctrl's outputs from sources through buf_2 cells, from before the
  FSM's routed netlist existed on transistors.
- Fix: bench/model/wake.sp runs gb_ctrl's routed netlist on the extracted kit cells (as the
  sleep bench does) with CLK at 100 MHz throughout and PD from a pin driver; HDR_EN, CLAMP,
  PRE_F and READY now come from the FSM, and T_VDDP_ON is read up to READY's rise (an access
  may follow it). ff_hot: I_PD_UA 3.417 uA, T_VDDP_ON 6.747 ns; fs_hot: 2.120 uA, 11.124 ns
  (model bench, `signoff sim`, gb_slice extracted). The wake deck still reads about 1.5 uA
  below the sleep bench at ff_hot: its array holds the access bench's words from `.ic` with
  VDDP discharged from time zero, where the sleep bench sleeps after a run of accesses; the
  difference is not traced further, and the power-down row is the sleep bench's.

### The FSM bench took the power-up settling of READY for a move between edges
- What failed: with gb_ctrl's simulation-only reset held low for the first picosecond (the
  clock-gate change), the fsm bench counted one ready_change failure: READY went from unknown
  to 0 at 0.001 ns (fsm bench, `signoff sim`, tt).
- Cause: the check counted any change of READY away from a CLK or PD edge, its power-up
  settling from unknown included; unknown samples are already counted by unknown_outputs.
- Fix: ready_change counts only moves from a known level. Rerun: failures 0, unknown_outputs
  0; the planted ctrl_unused_dont_care still gives 1,984 failures and 3,120 unknown outputs
  (patched copy, same command).

### The model bench stopped at sf_cold on the pins' settling
- What failed: in the CI run of 588554a the model bench stopped at sf_cold with "current not
  settled: 0.0476 uA over 50-100 ns, 0.0431 uA over 100-150 ns" (the other four corners ran).
- Cause: the wake deck judged the settling of the VDD current and of the pins' current apart,
  each within 5 % or 1 nA. With CLK running, the pins' part is CLK's charge in at each rise and
  out at each fall: a few nA net of two halves of about 0.5 uA each, which moves by a few nA
  with the integration's steps, so no relative bound can judge it.
- Fix: the settling is judged on I_PD_UA itself, the total of VDD and the pins (the figure the
  model takes), within 5 % or 1 nA; tests/test_model.py holds sf_cold's case. On that run's
  waveforms: I_PD_UA 1.506 (tt), 1.345 (ss_cold), 3.417 (ff_hot), 1.297 (sf_cold) and
  2.120 uA (fs_hot).

## The power-down current counted in full

The sleep bench's pd_current_ua is VDD's current plus each pin's charge delivered on its
rising edges times the clock rate, over ten whole cycles of sleep that end halfway through
the low phase before the release edge (2.6 ns before PD's fall at the pin), gb_ctrl's routed
netlist on transistors included. A 0 V source in each of VDD's branches (the array VDDA, the
wordline clamps and their buffer VDDC, gb_header VDDH, gb_outbuf VDDO, gb_ctrl) and in each
pin prints the split (bench/post/sleep.py, gbwave.pd_current).

### The power-down current could not see the CLK pin (R-16)
- What failed: pd_current_ua averaged each pin's net current, which is zero for a gate load
  (its charge goes in at the rise and out at the fall), and its window ended at PD's fall,
  so it held the release edge.
- Cause: the figure was written for resistive leakage only.
- Fix: each pin's charge on its rising edges (the current's integral from halfway through
  the low phase before a rise to halfway through the high phase after it) times the rate;
  a pin held at one level counts its average current. The window ends 2.6 ns before the
  release. Sleep bench, extracted gb_slice, `signoff sim` of a0effec: ff_hot 6.2246 uA
  (the earlier definition on the same waveforms: 4.9109 uA), of which VDD 4.9691 uA and
  CLK's pin 1.2557 uA (12.7 fC a rise); tt 2.6310 uA (earlier 1.3845), VDD 1.4681 and CLK
  1.1628 uA. The two halves of the window agree within 0.001 uA at ff_hot (6.2250, 6.2242)
  and 0.004 uA at tt. The bitlines sit at 0.5-0.7 mV through the window (VDDP at 0 V).
- The split at ff_hot (uA): gb_outbuf 2.8796, gb_ctrl 1.6738, the array 0.1989, gb_header
  0.1505, the clamps and their buffer 0.0752, VDD not in a branch -0.0089 (the grid
  decoupling's C dV/dt), CLK 1.2557, every other pin 0.0000. At tt: gb_ctrl 1.4568, the
  array 0.0107, gb_outbuf 0.0059, the rest under 0.001; CLK 1.1628.

### The sleep bench and the model's wake deck disagreed by 1.5 uA (R-17)
- What failed: at ff_hot the sleep bench read 4.911 uA and the model's wake deck 3.417 uA,
  both settled; at tt 1.384 against 1.506 uA.
- Cause, from the split of both decks at ff_hot (the wake deck counted as the sleep bench
  counts, over 92.5-142.5 ns; model bench, extracted gb_slice, `signoff sim`): VDD 4.9691
  against 3.4797 uA, of which gb_outbuf 2.8796 against 1.3268 uA. The sleep bench holds
  0x00 on DOUT through the sleep (its last read, word 31), the wake deck 0xFF (the latch's
  .ic): with DOUT low each bit's driver p-channel (2 um at L = 0.15 um) and one NOR
  p-channel of the latch are off across the full supply, with DOUT high only one NOR
  p-channel, and a pfet_01v8 at L = 0.15 um leaks about 116 nA/um at ff_hot. The other
  branches agree within 0.06 uA (gb_ctrl 1.6738 against 1.7250, the array 0.1989 against
  0.2017, gb_header 0.1505 against 0.1509, the clamps 0.0752 both). The held word moves
  the power-down current by 1.55 uA at ff_hot: the sleep bench's 0x00 is the worst word.
  CLK's charge differs by 0.10 uA (1.2557 against 1.3585 uA; the decks differ in the
  periphery's node voltages under VDDP at 0 V, in their history and in the integrator),
  not traced further; at tt it is 0.14 uA (1.1628 against 1.2990 uA). At tt, where
  gb_outbuf draws 6 nA, the earlier difference was in the pins' net current: -0.084 uA in
  the sleep bench, whose window held PD's falling edge, and about +0.05 uA in the wake deck
  (its earlier 1.506 uA less VDD's 1.4564 uA now).
- Fix: gb_model's I_PD_UA is the sleep deck's pd_current_ua, the sleep bench's deck and
  measurement run again in the model bench (bench/model/run.py), printed beside the wake
  deck's figure counted the same way (i_pd_wake_deck_ua), which is for comparison only.
  Model bench, extracted gb_slice, `signoff sim` of 3da9207: ff_hot i_pd_ua
  6.2246 against 4.8382 uA (T_VDDP_ON 6.7462 ns, model_agreement 1.151 %); with gb_outbuf's
  cut (9bf98d5) at tt 2.6073 against 2.7553 uA (model_agreement 1.213 %). The sleep deck
  adds about 8 minutes to each model run (tt: 21 min in all, stages 166 s, wake and sleep
  708 s, access 392 s).

### KLU refused the wake deck's supply
- What failed: with `.option klu` the model's wake deck stopped at once ("doAnalyses: out of
  memory", after "KLU mode cannot create a new element ... for .ic").
- Cause: VDD's node there touched only 0 V sources (the sense behind the grid decoupling
  and the branches' senses), so it had no diagonal in the matrix for the case's .ic on it.
- Fix: the grid decoupling sits on VDD, and VDD's current is the sum of the five branches'
  senses (bench/model/run.py), which is the macro's VDD current exactly.

### wake_ns was timed to DOUT at half supply (R-10)
- What failed: wake_ns ran from PD's fall to the first read's last DOUT bit at 50 %, while
  a bit is valid only at 90 % (a one) or 10 % (a zero) of VDD.
- Fix: wake_ns runs to the CLK rise (50 %) of the first read after wake plus that read's
  access to valid data (gbwave.access_time: the last bit's last entry into its valid band,
  held to the next edge), the read window stepped at 20 ps at most; the earlier figure is
  printed beside it (wake_half_supply_ns). Sleep bench, extracted gb_slice, `signoff sim` of
  a0effec: 41.5189 against 41.4729 ns at ff_hot, 41.9839 against 41.9296 ns at tt.

### Stretch attempt 1: gb_outbuf drew 2.88 uA of the power-down current
- What failed: the stretch row (3 uA at ff_hot) missed at 6.2246 uA, and the split put
  gb_outbuf at 2.8796 uA against the 0.4 uA that the budget gives the clamps, their buffer
  and gb_outbuf together (sleep bench, ff_hot, extracted gb_slice, `signoff sim` of a0effec).
- Cause: while the latch holds 0x00, each bit's DOUT driver p-channel (2 um) and the NOR
  p-channel gated by qb (1.68 um), both at L = 0.15 um, are off across 1.98 V. One
  pfet_01v8 of 1 um at ff, 1.98 V, 105 C leaks 116 nA at L = 0.15 um, 3.6 nA at 0.18 um
  and 0.42 nA at 0.2 um; its on current at ss_cold, 1.62 V, -40 C is 103, 78 and 65 uA
  (scratch deck, one device each, the kit's corner models).
- Fix: the p-channels that are off while the latch holds (the driver's and the feedback
  one in each NOR) at L = 0.18 um, 1.3 times wider (2.6 and 2.2 um); the SO-gated ones stay
  minimum, so the SA's load is unchanged. `signoff sim` of 768c6be; sleep bench at ff_hot:
  gb_outbuf 0.0617 uA, pd_current_ua 3.4042 uA (VDD 2.1510, CLK 1.2535), wake_ns 41.5358 ns
  (41.5189 before), 64 bits. Access bench at ss_cold: access_ns 3.3843 ns against 3.3126 ns
  before (so_to_dout_ns 0.391 against 0.3219): the wider gates load q and qb.
- Second step: the SO-gated n-channels that pull q and qb down at 0.84 um (0.42 before; the
  SA's output load grows by about 0.5 fF). `signoff sim` of 9bf98d5, extracted gb_slice;
  access bench at ss_cold: access_ns 3.3393 ns
  (so_to_dout_ns 0.3415), 27 ps over the design before the attempt; sleep bench at ff_hot:
  gb_outbuf 0.0621 uA, pd_current_ua 3.4046 uA (VDD 2.1514, CLK 1.2535; gb_ctrl 1.6737,
  the array 0.1989, gb_header 0.1505, the clamps 0.0752), wake_ns 41.4929 ns, 64 bits,
  dout_hold 1; at tt pd_current_ua 2.6073 uA (gb_outbuf -0.0006, CLK 1.1455 uA), wake_ns
  41.9514 ns; at ss_cold wake_ns 42.9902 ns, 64 bits, pd_current_ua 2.3563 uA; power at tt
  0.5729 mW (0.5684 before); sleep_phase at ss_cold every row met (dout_hold 1, 64 bits).
  Kept. The stretch still misses by 0.40 uA: what is left over its budget is
  gb_ctrl's 1.67 uA (its clock gate's CLK pin, being moved behind CLK OR PD) and CLK's
  charge into the macro, 1.25 uA (gb_timing's input inverter and gb_ctrl's input).
- Not attempted: the retention switch gb_retain. The array draws 0.1989 uA at ff_hot (the
  cells' pull-ups are at L = 0.2 um), a ninth of its 1.8 uA budget, so VDDA held lower in
  SLEEP would save under 0.2 uA.

### The stretch met with both attempts
- With gb_outbuf's cut (attempt 1, above) and CLK OR PD ahead of gb_ctrl's clock gate
  (attempt a, under gb_ctrl) together, the sleep bench at ff_hot reads pd_current_ua
  1.3807 uA against the 3 uA stretch and the 1.5 uA goal (`signoff sim` on the circuits of
  32f2d7f, extracted gb_slice with gb_sa drawn, gb_ctrl's routed netlist on extracted kit
  cells): VDD 0.5032 uA (the array 0.1991, gb_header 0.1506, the clamps and their buffer
  0.0752, gb_outbuf 0.0631, gb_ctrl 0.0208) and the pins 0.8776 uA, nearly all CLK's
  charge (0.8774 uA, 8.8 fC a rise into the gates on the CLK pin). wake_ns 41.5511 ns,
  64 bits; the CI run of 32f2d7f read the same. CLK's charge is now the largest share,
  0.58 uA over the 0.3 uA that the budget gives it; the stretch needs no third attempt. The retention switch (gb_retain) was
  not built: the array's share is a ninth of its budget.

### KLU in the sleep, power and wake decks
- Checked: the sleep bench at tt with and without `.option klu` (`signoff sim` of 9bf98d5,
  extracted gb_slice) printed every figure alike to its last digit (pd_current_ua 2.6073,
  wake_ns 41.9514, 64 bits, the whole split), in 7.9 against 12.1 min (two runs side by
  side). The power bench at tt with KLU read active_power_mw 0.5684, as the CI run of
  4f461e5 without it. The wake deck needed the change above; with it T_VDDP_ON at ff_hot
  reads 6.7462 ns (6.747 ns before, model bench of 4e2077e).

## gb_ctrl as built

### The forced codes and the logic fault acted only in the RTL (R-20)
- Failed: the RTL held a two-bit state register that synthesis removed, so the routed
  netlist had four flops (s1, s2, ready_q and one set flop for CLAMP and PRE_F). The reset
  test forced state codes that silicon does not have, and the planted don't-care fault gave
  the same netlist as the RTL.
- Fix: rtl/gb_ctrl.sv holds exactly those four flops (ready_q <= wake, clamp_q <= ~wake).
  The flow's routed netlist is unchanged, byte for byte (fsm_flow, `signoff sim` on the new
  RTL: setup slack 0.1162 ns slow, hold slack 0.1692 ns fast, 0 route violations). The reset
  test forces every code of {s1, s2, ready_q, clamp_q}, and the fault is now s2 left out of
  PD's reset, which turns s2 into an enable flop in the netlist.

### The routed netlist read X at its first release
- Failed: the fsm bench on the routed netlist (the kit's functional cell models) read READY,
  CLAMP and PRE_F unknown for a cycle after the first release: 1,370 failures and 1,557
  unknown outputs (run.py --netlist with the latch's load taken out of both testbenches).
- Cause: the kit's dlclkp_1 latch powers up unknown and is parked closed while PD = 1, so
  GCLK stays unknown until the release. The zero-delay cells then release the flops' reset
  while their clock is still X, and the kit's UDP loads X into s1. A silicon latch holds 0
  or 1, and either value parks GCLK at a level.
- Fix: the testbenches open the latch once at 2 ns with PD high (it holds 0), or hold its
  output at 1 until it first opens; the reset test alternates the two from case to case.

### A released force undid itself on the netlist
- Failed: a force on a netlist flop's output net, released before the next edge, handed the
  net back to the cell's own state, so no edge saw the forced code.
- Fix: on the netlist the force is held until the next edge's new values arrive (one unit
  delay after the edge). In the RTL a released variable keeps the code, so it is released
  at once, and a code forced while PD = 1 is handed back as the reset values, because the
  RTL's flops see only PD's rise while silicon's reset is a level.

### READY and HDR_EN crossed at PD's rise on the netlist
- Failed: the reset test's ready_header check saw READY 1 with HDR_EN 0 at PD's rise (218
  failures), inside one time step of the zero-delay cells.
- Fix: the check reads both once the time step has settled (#0).

## The model's pin timing

### The model made DOUT unknown at the edge

A consumer flop clocked 50 ps after the macro took X from gb_model on every back-to-back
read, while the transistors hold the last word until the SA resolves. The model now keeps
the last word for T_DOUT_HOLD after a read's edge (the pin_timing bench's dout_hold_ns, taken
in the model bench from its own stages deck), then makes DOUT unknown until the access. The
fsm bench carries a consumer flop 50 ps after CLK and checks every word it takes. With
T_DOUT_HOLD set to 0 in a copy, the consumer check failed from the first read that followed a read.

### READY stayed unknown from time zero

The first cut of READY's delay was an `always @(ready_ctrl)` block that scheduled the new
value. gb_ctrl's READY settles at time zero before that block waits on it, so the event was
missed and READY stayed X until the first wake. A continuous assignment with a rise delay
(T_CLK_READY) and a fall delay (T_PD_READY) takes every change, the one at time zero too.

### The header's delay did not restart at a second PD fall

The model waited T_VDDP_ON inside an `always @(hdr_en)` block, so a PD pulse during the wait
went unseen and VDDP counted as settled from the first fall. The model now keeps the time of
the last header turn-on and compares against it at every access. A testbench of the model
(tests/cases/model/gb_model_pins_tb.sv) releases PD, raises it and releases it again 6 ns
later, and reads 43 ns after the first release and 37 ns after the second with a 40 ns
header delay: the read is unknown, as it must be.

### The fsm bench's READY checks assumed a zero-delay READY

With READY's delays in the model, the fsm bench's checks 1 ps after each edge and after PD's
rise failed (1,907 failures, 219 unknown outputs at tt on the interim parameter set). The
fsm bench now checks READY its delay after the edge and after PD's rise, and the reset test
reads gb_ctrl's own outputs, which are what it tests.

## Pin timing

### The other classes' switching moved the measured setup and hold

The first cut of the pin_timing bench ran every class's trial at the same edges, so the 14
data pins switched near the edge together with the class under test. Through gb_inreg's
shared clock phases that moved EN's setup by 5 to 10 ps and the data classes' hold by 10 to
15 ps at ss_cold. The bench now tests one class near an edge at a time, with every pin of
that class moving together, while the other classes' pins are still within 1 ns of the edge.
At ss_cold the hold read 0.298 ns for A, RW and DIN alike with every class moving (the
model bench's pin measurement, `signoff sim`), and 0.310 ns (A), 0.308 ns (RW) and 0.303 ns
(DIN) with one class at a time (`signoff sim` of the pin_timing bench).

### CI's time with the pin timing measured twice

The CI run of d588f69 ran the pin timing twice at every corner, once in the pin_timing bench
and once in the model bench, which needs the figures for gb_model and may share no results
with another bench. The input deck's bisection takes about 140 CLK edges, each a full run of
gb_timing's chain, so it took 7 to 10 minutes a run on the loaded machine, and the pin_timing
bench another 4 to 5 minutes for the stages deck. The pin rows are now judged on the model
bench's own run of the same measurement, and the pin_timing bench runs alone outside CI
(`make pin_timing`, signoff/extra/pin_timing.toml), which takes about 75 CPU-minutes out of
CI.

### Open points of the pin timing

- EN's hold at ss_cold is not monotonic over a 10 ps span: re-run in fresh transients around
  the bench's result, EN passes 10 ps earlier and fails 5 ps earlier. The bench takes the
  offset from which every later offset passes.
- The routed gb_ctrl drives READY with a sky130_fd_sc_hd__buf_1, while the model's stages
  deck and gb_ctrl_cosim stand in for it with a buf_2. READY's delay from the routed netlist
  is 1.04 ns at tt, EN's hold margin about 1.1 ns.
- gbwave's rise_charge_current integrates between interpolated window ends, which read a gate
  load of 1.43 fF as 0.54 fF at ss_cold where the simulator rang. The pin timing bench takes
  the charge over the simulator's own samples; the sleep bench's pin charge still uses the
  older method.
