# gurnard-bank

A 32-word by 8-bit SRAM register file hard macro on SKY130 (sky130A) for the
header-classification pipeline of a switch chip. It reads in one 100 MHz cycle, keeps its
contents in power-down while its periphery is switched off, and runs from 1.62 to 1.98 V
over -40 to 105 C. It is hand-written ngspice netlists on `sky130_fd_pr__nfet_01v8`,
`sky130_fd_pr__pfet_01v8` and `sky130_fd_pr__cap_mim_m3_1`, with a SystemVerilog wake-up
FSM co-simulated in every whole-macro bench.

Its sense amplifier is a cross-coupled latch whose two nodes hold the bitline levels on
MIM capacitors: the column mux's PMOS cuts them off from the bitlines before SAE fires, so
the latch regenerates with no bitline load.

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

![gb_slice](docs/gb_slice.png)

gb_slice, one bit of the macro (column 2b with its 16 cells and precharge, the read and
write passes of both columns, the shared write driver and the sense amplifier), is drawn in
Magic Tcl on the kit's device generators (no router): `layout/gb_bitcell.tcl` (the 6T cell,
4.87 x 2.785 um, ordinary logic rules), `layout/gb_array.tcl` (16 cells, rows mirrored in
pairs; BL and BLB on met2 between VSS shields at both edges; wordlines on poly strapped in
met1 out to the left edge, where gb_rowdec sits), `layout/gb_foot.tcl` (at the foot the
sense amplifier: the cross-coupled NMOS pair as an A B B A quad with dummies at its ends, the
PMOS pair and the two MIM hold caps side by side as mirror images, top plates on ST and SB;
then the read and write passes, the write driver and the precharge), joined by
`layout/gb_slice.tcl`. `make layout` builds it into build/layout (never committed);
docs/gb_slice.png is rendered from that build by `make plots` (foot at the bottom, column
above). Every port and every probed net (ST, SB, BL, BLB, SO_S, SO_R, each cell's Q<r> and
QB<r>) is labelled in the top cell with the schematic's name, so the same `.ic` and probes
reach the schematic and the flat extraction. gb_column (column 2b+1) and the periphery are
not drawn; their netlists keep estimated wire loads.

`signoff run signoff/slice.toml` (kind analog, the lock's five corners repeated) judges the
drawn slice alone: SLICE_VERDICT

## Pin timing

CLK runs at 100 MHz; A, RW and DIN are sampled at its rise, and each rise with READY high
is one access. PD may rise only in the second half of a cycle, after the access, and at
least 1.5 ns before the next CLK rise (PD's setup time: READY, CLAMP and PRE_F reach
SLEEP's values before gb_inreg samples EN, so that edge is no access). PD may fall at any
phase; READY then rises on the third CLK edge after the release (N_WAKE = 1), 20 to
30 ns after it with the phase, and the first access is the edge after READY rises. DOUT
holds the last word read through writes and power-down.

## Results

Run: `signoff run signoff/gurnard.toml` (CI, clean clone, 8 cores, `-j 7`), every block
the schematic (no layout yet), gb_ctrl co-simulated; the worst corner is named. Per-corner
figures come from the same run's bench outputs.

| row (specification) | limit | tt | ss_cold | ff_hot | sf_cold | fs_hot | status |
|---|---|---|---|---|---|---|---|
| march, bits right a part (4 parts) | >= 128 | 128 (x4) | 128 (x4) | 128 (x4) | 128 (x4) | 128 (x4) | met, all 512 bits at every corner |
| sleep retention, bits | >= 64 | 64 | 64 | 64 | 64 | 64 | met |
| read access, ns (access bench) | <= 5 (stretch 3.5) | 2.163 | **3.253** | 1.705 | 2.923 | 2.733 | met; stretch met |
| bitline dv at SAE 10%, mV | >= 120 | 660.6 | **469.2** | 821.8 | 496.4 | 608.1 | met |
| SA offset sigma, mV (30 samples, tt) | <= 15 | 6.27 | | | | | met |
| read SNM, worst of 30, mV | >= 120 | 380.4 | 385.5 | 344.9 | **307.2** | 377.4 | met |
| wake-up, ns (sleep bench) | <= 50 | 41.96 | **42.97** | 41.49 | 42.61 | 42.55 | met |
| power-down current, uA (VDD + pins; gb_ctrl not included) | <= 10 (stretch 3) | 0.54 | 0.43 | **4.04** | 0.50 | 1.62 | met at ff_hot; stretch missed |
| active power, mW (tt) | <= 1.5 | 0.502 | | | | | met |
| model agreement, FSM bench, reset test, flow | | | | | | | not built yet (signoff/pending) |

The project's own rows (second review of the plan, `sleep_phase` bench, same run):

| row (project) | limit | tt | ss_cold | ff_hot | sf_cold | fs_hot | status |
|---|---|---|---|---|---|---|---|
| VDD - VDDP at READY, release just before a capturing edge, % | <= 5 | 0.832 | 1.031 | 0.720 | 1.134 | **1.281** | met |
| worst bitline below VDD at READY, same release, % | <= 5 | 0.975 | 1.027 | 0.824 | 1.149 | **1.295** | met |
| retention at that release, bits | >= 64 | 64 | 64 | 64 | 64 | 64 | met |
| PD to the last of READY, CLAMP, PRE_F, ns (gb_ctrl at 0.7 ns output delay) | <= 1.5 (PD setup) | 0.922 | **1.028** | 0.892 | 0.959 | 0.935 | met |
| highest WL from PD at its setup limit (a write offered) to the first access after wake, mV | <= 100 | 4.24 | 2.81 | **5.72** | 2.30 | 4.83 | met |
| DOUT and the consumer's flop hold through PD at its setup limit | 1 | 1 | 1 | 1 | 1 | 1 | met |

The project's rows of the block benches and the addr bench, each run with `signoff sim`
(one bench at one corner, every block the schematic), not yet in a CI run:

| row (project) | limit | tt | ss_cold | ff_hot | sf_cold | fs_hot | status |
|---|---|---|---|---|---|---|---|
| row addresses decoded, gb_rowdec alone (rowdec) | >= 16 | 16 | 16 | 16 | 16 | 16 | met |
| addr: bits right a part (2 parts of 16 words) | >= 128 | 128 (x2) | | | | | met, all 256 bits |
| shortest writing WL pulse / chain's write pulse, worst of 30 samples (wmargin) | <= 0.5 | | 0.113 | | 0.078 | **0.197** | met |
| header on resistance at 0.4 mA, ohm (header) | <= 125 | | 65.7 | | | | met |
| header off current in SLEEP, VDDP at 0 V, uA (header) | <= 3 | | | 0.150 | | | met |

The planted predecoder aliasing (tests/faults/rowdec_alias.patch, one NAND input on the
wrong address flop) reads 12 of 16 addresses in rowdec at every corner: signoff's faults
check catches it through rowdec_decode. Run time with `signoff sim` at one simulation a
core: rowdec about 20 s a corner, header a few seconds, wmargin 23-27 s a sample (30
samples 11-14 min on one core), addr 9.5-10.5 min a part at tt.

The run's verdict is SIGNOFF OPEN: every item that fails is on the pending list
(signoff/pending: the model, the FSM bench, reset test and flow, not built yet). Only
SIGNOFF PASS is signed off, so the macro is not signed off yet.

Design-review figures from the same run (access and sleep benches, schematic):

| figure | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| access h0 / h1, ns (DR-5) | 2.163 / 2.162 | 3.253 / 3.252 | 1.692 / 1.705 | 2.923 / 2.897 | 2.733 / 2.732 |
| dv h0 / h1, mV (DR-5) | 663.8 / 660.6 | 470.9 / 469.2 | 824.5 / 821.8 | 505.4 / 496.4 | 611.4 / 608.1 |
| SA output to DOUT, ns (DR-2) | 0.201 | 0.301 | 0.164 | 0.246 | 0.297 |
| worst 100 ps VDD - VDDP, mV (DR-11) | 90.2 | 78.7 | 101.4 | 76.8 | 83.0 |
| highest WL while READY is low, mV (DR-6) | 4.2 | 2.2 | 4.7 | 1.6 | 3.7 |
| VDDP at PD release, mV (DR-10) | 1.5 | 1.3 | 1.3 | 1.2 | 1.1 |
| VDD - VDDP at READY, mV (PD pin timing, the wake at a release just after an edge) | 19.8 | 12.5 | 26.4 | 15.2 | 16.5 |
| DOUT holds through PD and wake (DR-8) | yes | yes | yes | yes | yes |
| pin current in power-down, uA (DR-9) | -0.04 | 0.00 | -0.02 | 0.00 | -0.01 |

![read at tt and ss_cold](docs/read_access.png)

A read of word 31 (0xFF, half 1) right after a write of 0x00 to the same columns, at tt
and ss_cold (access bench, schematic; plotted by `tools/plot_read.py` from the CI run's
bench output): SB falls with the bitline, the read mux cuts it off and it holds on its MIM
capacitor, then SAE regenerates the latch, SO_S rises and DOUT follows.

Run time and memory (DR-13), from the same CI run, seven runs side by side on 8 cores
(wall time of each ngspice run and its peak resident memory, sampled every 3 s): a
whole-macro run (2,671 kit devices in gb_core, 3,055 with the bench's cells) peaks at
2.44 GiB (2,556,128 kB).

| bench at tt | wall time | peak memory |
|---|---|---|
| march, one part | 696 s (part 0; parts 1-3: 678-705 s) | 2.44 GiB |
| access | 374 s | 2.44 GiB |
| sleep | 675 s | 2.44 GiB |
| sleep_phase | 681 s | 2.44 GiB |
| power | 614 s | 2.44 GiB |
| rsnm, one sample | under 3 s (150 samples) | 0.03 GiB |
| sa_offset, one sample | 3-6 s (30 samples) | 0.15 GiB |
| ctrl_wake (`signoff sim` at tt; CI does not run it, as no row judges it yet) | 6 s | |

The longest run was sleep_phase at sf_cold, 762 s, under the 15-minute aim; about 210 s
of each whole-macro run is ngspice expanding the kit's device subcircuits. The whole
`signoff run` took 57 min (36 whole-macro runs, 150 read-SNM and 30 SA-offset samples),
over CI's 30-minute aim and inside its 120-minute limit.

## Commands for a fresh machine

The project needs the machine's `signoff` command (the project's sign-off; only a last line
of `SIGNOFF PASS` is signed off), ngspice, Magic, Icarus Verilog, python3, make and the
sky130A kit under `$PDK_ROOT`.

- The main job, the whole-macro march at typical (part 0 of 4; `PART=1..3` for the rest,
  `make march-all` for all four), on the extracted slice:

      make march

- The tests, as CI runs them (build: the FSM, the generated cases and the drawn slice; the
  measurements' unit tests, ending in `N passed, M failed`; then `signoff run` on each
  configuration in signoff/, then the pending list):

      make test

Each bench has a make target (`make access CORNER=ss_cold`, `make addr PART=1` or `make addr-all`, `make sleep`,
`make sleep_phase`, `make power`, `make rsnm`, `make sa_offset`, `make rowdec`,
`make wmargin CORNER=fs_hot`, `make header CORNER=ss_cold`, `make ctrl_wake`, and `make slice_read` for the slice alone).
`make layout` draws the slice into build/layout (gb_slice.mag, gb_slice.gds; never
committed), `make unit` runs the measurements' unit tests alone, and `make plots` renders
docs/gb_slice.png from the built layout (`make plot-read`: docs/read_access.png from the last
`make test` run's access bench) after `make plot-deps` has installed what the
plotting scripts import (tools/requirements-plot.txt, into build/plotenv). Generated test
cases (`tests/cases/*.sp`, pin stimulus and the initial array) come from
`tools/gen_cases.py` (`make cases`).

## Open items

`signoff/pending` lists every row not met and every part not built yet; CI prints it.
`docs/review.md` maps each design-review finding to its test; `docs/design-notes.md`
records each design failure met.
