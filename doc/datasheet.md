# gurnard-bank datasheet

gurnard-bank is a 32-word by 8-bit SRAM register file hard macro for SKY130 (sky130A). It
takes one read or one write on each rising edge of a 100 MHz clock, returns a read within the
same cycle, and keeps its contents in power-down while its periphery is switched off. It runs
from one supply of 1.62 to 1.98 V over -40 to 105 C.

The array is 16 rows by 16 columns of 6T cells with a 2:1 column mux, so each row holds two
words. A static NAND decoder drives the wordlines, and a self-timed inverter chain makes the
wordline pulse, the cut-off and SAE from the clock edge. The sense amplifier is a
cross-coupled latch whose inputs hold the bitline levels on MIM capacitors. Those inputs are
cut off from the bitlines before SAE fires, so the latch never loads the bitlines. A PMOS
header gates the periphery, while the array and the output latches stay on VDD. A small
wake-up controller, gb_ctrl, sequences power-down and wake. A timed SystemVerilog model
stands in for the macro in chip simulations.

Every figure in this datasheet names the run, the bench and the netlist that made it. The
generated tables are rewritten from one CI run by `make datasheet`.

## Using the macro

### Reads and writes

Each CLK rise with READY high is one access. The macro samples A, RW and DIN at the rise, so
they must be stable for the setup time before it and the hold time after it (Timing).

- For a read, you set RW = 1 and the address. DOUT keeps the previous word for at least the
  DOUT hold time and then carries the addressed word by the read access time. It holds that
  word until the next read.
- For a write, you set RW = 0, the address and DIN. The word is stored at that edge and DOUT
  keeps the last word read.

The macro has no chip enable, so every edge with READY high is a read or a write. An edge
that must leave the array alone is a read, which moves DOUT to the word addressed. The read
is self-timed from the edge, so CLK's duty cycle does not set the access.

```
                edge n: read w                          edge n+1: write v to u
                        |                                       |
CLK       ______________/~~~~~~~~~~~~~~~~~~~\___________________/~~~~~~~~~~~~~~~~~~~\_____
A         ====X======= w =========X===================X======= u =========X===============
RW        ====X======= 1 =========X===================X======= 0 =========X===============
DIN       ============================================X======= v =========X===============
              |<-setup->|<-hold-->|
DOUT      = previous word ===|xxxxxxxxxxxxxx|===== w ===================== w =============
                        |<-->| DOUT hold
                        |<-- read access -->|
```

### Power-down and wake

To power down, you raise PD after the last read's DOUT is valid, in the low half of the
cycle and at least 1.5 ns before the next CLK rise (the PD setup time). READY falls, the edge
after PD's rise is no access, and the header switches the periphery off. The array keeps its
contents and DOUT keeps the last word read. CLK may keep running, and the inputs may stay at
either level, because every input meets only transistor gates.

To wake, you lower PD at any phase of CLK, which must be running. The header turns on at
once, and a two-flop synchroniser counts the edges. READY rises on the second edge after the
first edge that sees the release, 20 to 30 ns after the release with its phase. The first
access is the edge after READY rises. Edges while READY is low are no access, whatever the
inputs carry.

```
PD setup:
CLK       ____/~~~~~~~~~~~~~~~~~\_________________/~~~~~~~~~~~~~~~~~\_________________
PD        ________________________/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
                                  |<- >= 1.5 ns ->|
READY     ~~~~~~~~~~~~~~~~~~~~~~~~~~\_________________________________________________
DOUT      ==== last word read, held ==================================================

Wake, released just after an edge (the worst phase):
PD        ~~~~\_______________________________________________________________________
CLK       __/~~~~\____/~~~~\____/~~~~\____/~~~~\____/~~~~\____/~~~~\____/~~~~\________
                      k         k+1       k+2       k+3
READY     _________________________________/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
DOUT      ======== held =============================|xxxxxx|==== first word read ====
              |<------------------ wake ------------------->|
```

### Power-up

Hold PD = 1 while the supply comes up. Every flop of gb_ctrl is reset by PD's level, so the
macro starts in power-down with READY low, and you wake it as above. The array's contents are
unknown until written.

## Operating conditions

| condition | value |
|---|---|
| supply VDD | 1.62 to 1.98 V, one supply (the periphery rail VDDP is internal) |
| temperature | -40 to 105 C |
| clock | 100 MHz, 5 ns high and 5 ns low |
| input edges | full swing, 100 ps, from a sky130_fd_sc_hd__buf_4 on a supply at VDD |
| DOUT load | 10 fF of wire and a sky130_fd_sc_hd__dfxtp_1 D pin on each bit |

The macro is characterised at five corners of process, supply and temperature. In this kit
sf is the fast NMOS with the slow PMOS, and fs the reverse. The worst read SNM is at sf_cold,
and the weakest cell current and hardest write are at fs_hot.

| corner | process | VDD, V | temperature, C | wiring corner |
|---|---|---|---|---|
| tt | typical | 1.80 | 27 | default |
| ss_cold | slow-slow | 1.62 | -40 | high R and C |
| ff_hot | fast-fast | 1.98 | 105 | low R and C |
| sf_cold | slow PMOS, fast NMOS | 1.62 | -40 | default |
| fs_hot | fast PMOS, slow NMOS | 1.62 | 105 | default |

## Pins

All inputs meet only transistor gates, so no pin can back-power the switched-off periphery.
A, RW, DIN and CLK feed gates on VDDP, and PD and CLK feed gb_ctrl on VDD.

<!-- pins: begin -->
Generated by tools/datasheet_tables.py from the CI run of d588f69: each input's capacitance from the charge it takes on a rising edge, pin_timing bench on the schematic gb_inreg and gb_timing.

| pin | direction | domain | levels | input capacitance, fF: typical (tt) | max | function |
|---|---|---|---|---|---|---|
| A[4:0] | input | VDDP, gates only | 0 / VDD | 1.538 | 1.626 (ff_hot) | word address: A[4:1] the row, A[0] the column half |
| RW | input | VDDP, gates only | 0 / VDD | 1.538 | 1.626 (ff_hot) | 1 read, 0 write |
| DIN[7:0] | input | VDDP, gates only | 0 / VDD | 1.538 | 1.626 (ff_hot) | write data |
| CLK | input | VDDP and VDD, gates only | 0 / VDD | 4.867 | 5.123 (ff_hot) | clock, each rise with READY high is one access |
| PD | input | VDD, gates only | 0 / VDD | 8.576 | 9.161 (ff_hot) | 1 = power-down, and 1 through power-up |
| DOUT[7:0] | output | VDD | valid at >= 90 % or <= 10 % of VDD |  |  | the last word read, held through writes and power-down |
| READY | output | VDD | 0 / VDD |  |  | 1 while accesses are taken |
| VDD, VSS | supply |  | 1.62 to 1.98 V |  |  | the macro's one supply |

<!-- pins: end -->

## Timing

Every time starts at a pin's 50 % point. Setup, hold and READY's delays end at the other
pin's 50 % point. Read access and wake end at valid data, which is the last entry of the last
DOUT bit into its valid band (at least 90 % of VDD for a one, at most 10 % for a zero), held
to the next edge. DOUT hold ends when the first DOUT bit leaves the band of the word it held.
Setup and hold are the least times at which every flop of the pin class still takes the new
value with its CLK-to-Q within 10 % of its settled value, and either may be negative.

<!-- timing: begin -->
Generated by tools/datasheet_tables.py from the CI run of d588f69: min and max over the five corners, each with its corner, and the typical corner.

| parameter | min | typical (tt) | max | unit | limit | netlist |
|---|---|---|---|---|---|---|
| Read access, CLK to valid DOUT | 1.795 (ff_hot) | 2.314 | 3.488 (ss_cold) | ns | <= 5, <= 3.5 (stretch) | extracted gb_slice, other blocks schematic |
| Setup, worst input to CLK | 0.1589 (ff_hot) | 0.2086 | 0.3251 (fs_hot) | ns | <= 1 | schematic (gb_inreg, gb_timing) |
| Hold, worst input after CLK | 0.1638 (ff_hot) | 0.2174 | 0.3114 (ss_cold) | ns | <= 0.8 | schematic (gb_inreg, gb_timing) |
| Setup, A | -0.101 (sf_cold) | -0.0545 | -0.0185 (fs_hot) | ns |  | schematic (gb_inreg, gb_timing) |
| Hold, A | 0.1609 (ff_hot) | 0.1993 | 0.3084 (ss_cold) | ns |  | schematic (gb_inreg, gb_timing) |
| Setup, RW | -0.1058 (sf_cold) | -0.0545 | -0.0254 (fs_hot) | ns |  | schematic (gb_inreg, gb_timing) |
| Hold, RW | 0.1638 (ff_hot) | 0.2174 | 0.3114 (ss_cold) | ns |  | schematic (gb_inreg, gb_timing) |
| Setup, DIN | -0.101 (sf_cold) | -0.0545 | -0.0186 (fs_hot) | ns |  | schematic (gb_inreg, gb_timing) |
| Hold, DIN | 0.1609 (ff_hot) | 0.1973 | 0.3064 (ss_cold) | ns |  | schematic (gb_inreg, gb_timing) |
| Setup, READY into gb_inreg (internal) | 0.1589 (ff_hot) | 0.2086 | 0.3251 (fs_hot) | ns |  | schematic (gb_inreg, gb_timing) |
| Hold, READY into gb_inreg (internal) | -0.1105 (sf_cold) | -0.069 | -0.0488 (ff_hot) | ns |  | schematic (gb_inreg, gb_timing) |
| DOUT hold after CLK | 1.623 (ff_hot) | 2.092 | 3.131 (ss_cold) | ns | >= 0.1 at ff_hot | extracted gb_slice, other blocks schematic (the model's stages deck) |
| READY rise after the CLK edge that wakes | 0.7828 (ff_hot) | 1.042 | 1.779 (ss_cold) | ns |  | gb_ctrl routed on extracted kit cells |
| READY fall after PD rise | 0.0974 (ff_hot) | 0.127 | 0.1966 (ss_cold) | ns |  | gb_ctrl routed on extracted kit cells |
| PD rise to SLEEP's outputs (PD setup 1.5 ns) | 0.88 (ff_hot) | 0.922 | 1.028 (ss_cold) | ns | <= 1.5 | extracted gb_slice, other blocks schematic |
| Wake, PD fall to first valid DOUT | 41.55 (ff_hot) | 42.04 | 43.12 (ss_cold) | ns | <= 50 | extracted gb_slice, gb_ctrl routed on extracted kit cells, other blocks schematic |
| CLK high, CLK low | not characterised | not characterised | not characterised | ns |  | every bench runs 5 ns high and 5 ns low |

<!-- timing: end -->

CLK high and low times other than 5 ns are not characterised. Every bench runs CLK at
100 MHz with 5 ns high and 5 ns low, and no shorter pulse has been simulated. PD's setup time
of 1.5 ns is a requirement on your design, and the PD row above shows the time that
gb_ctrl's outputs take to reach SLEEP's values inside it.

![a read at tt and ss_cold](read_access.png)

A read of word 31 (0xFF) right after a write of 0x00 to the same columns. Access bench at
tt and ss_cold, extracted gb_slice with gb_sa drawn, CI run of 27d8c11. SB falls with the
bitline, the read mux cuts it off and it holds on its MIM capacitor. SAE then regenerates the
latch, SO_S rises and DOUT follows.

![read access and differential over the corners](access_corners.png)

Read access and the differential held on the sense amplifier's inputs when SAE crosses 10 %
of VDDP, the worse of both halves and both data. Access bench at each corner, extracted
gb_slice, CI run of 27d8c11. Row bitline_dv reads this ST - SB, which is what the latch
resolves once the read mux has cut its inputs off. BL - BLB at the same instant is larger,
because the bitlines go on discharging through the whole window.

![the wake at tt](wake.png)

The wake at tt. Sleep bench, extracted gb_slice, gb_ctrl's routed netlist on transistors,
CI run of 27d8c11. PD is released 0.1 ns after an edge, HDR_EN rises at once, VDDP ramps,
READY rises on the third edge and the first word read (0xFF after a last read of 0x00)
appears on DOUT.

## Power

Active power is taken with alternating reads and writes at 100 MHz. The power-down current
is VDD's current plus each pin's charge on its rising edges times the clock rate, with CLK
running at 100 MHz and the other pins held high. It is averaged over ten cycles of sleep that
end 2.6 ns before the release, with gb_ctrl's routed netlist on transistors.

<!-- power: begin -->
Generated by tools/datasheet_tables.py from the CI run of d588f69: min and max over the corners each bench runs at, and the typical corner.

| figure | min | typical (tt) | max | unit | limit | netlist |
|---|---|---|---|---|---|---|
| Active power, alternating reads and writes at 100 MHz | tt only | 0.6136 | tt only | mW | <= 1.5 at tt | extracted gb_slice, other blocks schematic |
| Power-down current, VDD and the pins' charge | 0.6124 (ss_cold) | 0.9932 | 1.381 (ff_hot) | uA | <= 10 at ff_hot, <= 3 at ff_hot (stretch) | extracted gb_slice, gb_ctrl routed on extracted kit cells, other blocks schematic |

<!-- power: end -->

A 0 V source in each of VDD's branches and in each pin splits the power-down current at
ff_hot, the power-down row's corner. Most of the pins' share is CLK's charge into the gates
on the CLK pin.

<!-- split: begin -->
Generated by tools/datasheet_tables.py from the CI run of d588f69: the sleep bench's 0 V senses in each VDD branch and each pin (extracted gb_slice, gb_ctrl routed on extracted kit cells, other blocks schematic).

| power-down current at ff_hot | uA |
|---|---|
| Power-down current | 1.381 |
| VDD | 0.5032 |
| of which the array | 0.1991 |
| of which gb_header | 0.1506 |
| of which the wordline clamps and their buffer | 0.0752 |
| of which gb_outbuf | 0.0631 |
| of which gb_ctrl | 0.0208 |
| The pins' charge at 100 MHz | 0.8776 |
| of which CLK | 0.8774 |

<!-- split: end -->

![power-down current over the corners](pd_current.png)

Power-down current at each corner. Sleep bench, extracted gb_slice, gb_ctrl on transistors,
CI run of 27d8c11.

## Area and views

The bit slice gb_slice is drawn in Magic on the kit's device generators. It holds column 2b
with its 16 cells and precharge, the read and write passes of both columns, the shared write
driver and the sense amplifier gb_sa, a cell of its own. Both are DRC clean (Magic and
KLayout) and match their schematics in LVS. The rest of the macro is not drawn yet, so the
macro's area is not reported.

| cell | size, um | area, um2 | run |
|---|---|---|---|
| gb_slice | 12.0 x 72.76 | 873.12 | signoff run of signoff/slice.toml, CI run of 27d8c11 |
| gb_sa | 12.0 x 17.33 | 207.96 | signoff run of signoff/sa.toml, CI run of 27d8c11 |

![gb_slice](gb_slice.png)

![gb_sa](gb_sa.png)

gb_sa's NMOS pair is a 2 x 2 cross-quad (A B over B A) with two dummies a side on each row's
diffusion. Its PMOS pair is drawn A B B A with dummies, and the two MIM hold caps are mirror
images with their top plates on ST and SB.

![gb_ctrl as routed](gb_ctrl_layout.png)

gb_ctrl as the flow routes it in a 60 x 60 um die, drawn from the routed GDS (fsm_flow bench,
CI run of 27d8c11).

| view | where | state |
|---|---|---|
| netlists, one block a file | netlist/*.sp, top gb_core.sp | hand-written, and blocks not drawn carry estimated wire loads |
| timed model | model/gb_model.sv, corner sets in model/gb_model_corners.svh | the sets are generated from the model bench |
| wake-up controller RTL | rtl/gb_ctrl.sv, rtl/gb_clkgate.sv | synthesisable SystemVerilog |
| routed gb_ctrl | netlist/gb_ctrl_mapped.v | generated by the flow (flow/gb_ctrl), sky130_fd_sc_hd |
| drawn slice | layout/*.tcl | Magic Tcl, and `make layout` writes its GDS into build/layout |
| whole-macro layout, LEF, GDS | | not delivered yet |
| Liberty | | none: the macro is judged by its transistor benches and its model |

## The timed model

model/gb_model.sv has the macro's pins and runs gb_ctrl's RTL inside it, so READY and the
wake follow the controller's own edges. After a read's edge DOUT keeps the last word for the
DOUT hold time, is unknown until the read access has passed, and then carries the word. The
access is the sum of six stage delays. READY rises its delay after the edge that wakes the
macro and falls its delay after PD's rise. The model bench measures every figure at each
corner on the blocks that set it, including the pin timing deck, and writes one parameter
set per corner into model/gb_model_corners.svh. Add model/ to your include path and pick a
corner:

```
`include "gb_model_corners.svh"
gb_model #(`GB_MODEL_SS_COLD) u_rf (.A(a), .RW(rw), .DIN(din), .DOUT(dout),
                                    .CLK(clk), .PD(pd), .READY(ready));
```

Without a corner set the model takes the tt set of the same file. The model checks the
setup and hold of A, RW and DIN at every access and PD's setup time. A pin that moves inside
its window makes that access unknown: DOUT for a read, and for a write the bits of DIN that
moved, or every word that the unsure address bits can reach. Row model_agreement holds its
read access within 15 % of the transistors' at every corner.

<!-- model: begin -->
Generated by tools/datasheet_tables.py from the CI run of d588f69: the model bench at each corner (the timed model against the transistors, extracted gb_slice, other blocks schematic).

| figure | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| model error on read access, % (row model_agreement) | 2.592 | 3.177 | 2.391 | 3.515 | 2.312 |
| model read access, ns | 2.254 | 3.377 | 1.752 | 3.071 | 2.817 |
| transistors' read access in the model bench, ns | 2.314 | 3.488 | 1.795 | 3.183 | 2.884 |
| CLK to ACT, ns (T_CLK_ACT) | 0.3153 | 0.4782 | 0.2455 | 0.4013 | 0.3978 |
| ACT to the far wordline, ns (T_ACT_WL) | 0.7675 | 1.164 | 0.6026 | 1.097 | 0.9296 |
| wordline to cut-off, ns (T_WL_CUT) | 0.5824 | 0.8509 | 0.4641 | 0.7969 | 0.7047 |
| cut-off to SAE, ns (T_CUT_SAE) | 0.1103 | 0.1443 | 0.0769 | 0.1497 | 0.1647 |
| SAE to SA output, ns (T_SAE_SO) | 0.2199 | 0.354 | 0.1615 | 0.2927 | 0.2821 |
| SA output to valid DOUT, ns (T_SO_DOUT) | 0.2587 | 0.3856 | 0.2018 | 0.3329 | 0.3379 |
| ST - SB at the cut-off, mV (DV_CUT_MV) | 386 | 291.2 | 465.4 | 333.1 | 315.9 |
| header on to VDDP within 5 % of VDD, ns (T_VDDP_ON) | 7.906 | 10.55 | 6.863 | 9.042 | 11.31 |
| power-down current, uA (I_PD_UA, the sleep deck) | 0.9932 | 0.6124 | 1.381 | 0.6805 | 1.117 |
| the wake deck's power-down current, uA (for comparison) | 0.7183 | 0.6575 | 1.247 | 0.6738 | 1.04 |

<!-- model: end -->

## Known limitations

- Only gb_slice and gb_sa are drawn. The whole macro has no layout, LEF or GDS yet, and
  gb_column and the periphery are simulated as schematics with estimated wire loads.
- CLK pulses other than 5 ns high and 5 ns low are not characterised.
- The read access at ss_cold is close to the 3.5 ns stretch goal (row read_access_stretch
  below). The 5 ns limit itself has a wide margin.
- No bench yet reads a half-selected word after a write to the other word of its row.
- The specification's offset row (sa_offset) runs gb_sa's schematic in the drawn slice's
  loads. The drawn gb_sa's own offset is row sa_offset_drawn.
- In gb_sa's PMOS row, ST's and SB's wiring are each symmetric about the axis, but they are
  not exact mirror images of each other.
- Active power is characterised at tt only.
- The timed model reads slightly fast at every corner (model table above).

## Verification

### The run

The generated tables come from one CI run: `.ci/run` on a clean clone on 8 cores, which
builds everything from source, runs the unit tests and then `signoff run` on
signoff/gurnard.toml, signoff/sa.toml and signoff/slice.toml. In every whole-macro bench
gb_slice is its extracted layout (Magic, wire capacitance, gb_sa drawn inside it) and every
other block is its schematic. gb_ctrl is co-simulated from its RTL in Icarus, except in the
sleep bench and the model bench's wake and sleep decks, which run its routed netlist on the
kit's extracted cells. `make datasheet RUN="the CI run of <commit>"` rewrites every generated
table of this datasheet and the README from that run's folders, and `make plots` draws the
plots. A figure that a run does not hold is printed as not measured.

The CI run of 27d8c11 ended SIGNOFF PASS on all three configurations, with no row on the
pending list. The pin_timing bench was not part of it, so its figures read not measured.

### Table of rows

<!-- rows: begin -->
Generated by tools/datasheet_tables.py from the CI run of d588f69: the worst figure at each corner (in brackets the number of parts or samples it is the worst of), and the worst margin to the limit over the corners.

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
| wake_up: wake-up, power-down released to first valid data out | sleep | <= 50 ns | 42.04 | 43.12 | 41.55 | 42.84 | 42.59 | 6.877 | extracted gb_slice, other blocks schematic |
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
| logic_bench_netlist: FSM self-checking bench around the model, routed netlist, failures | fsm_netlist | <= 0 failures | 0 |  |  |  |  | 0 | routed gb_ctrl (kit cell models, Icarus) |
| logic_reset_netlist: FSM reset test, routed netlist, outputs unknown after reset | fsm_netlist | <= 0 outputs | 0 |  |  |  |  | 0 | routed gb_ctrl (kit cell models, Icarus) |
| logic_clk_high_releases_netlist: releases 0.1, 2.5 and 4.9 ns after an edge run by the FSM bench on the routed netlist, READY's edge and the words checked after each | fsm_netlist | >= 3 releases | 3 |  |  |  |  | 0 | routed gb_ctrl (kit cell models, Icarus) |
| pin_setup: setup to CLK of the worst input pin class (A, RW, DIN, EN), pin to pin at 50 %, every pin of the class moving together and the other classes still near the edge | pin_timing | <= 1 ns | 0.2086 | 0.3056 | 0.1589 | 0.241 | 0.3251 | 0.6749 | schematic (gb_inreg, gb_timing), DOUT hold on the stages deck (extracted gb_slice) |
| pin_hold: hold after CLK of the worst input pin class (A, RW, DIN, EN), pin to pin at 50 % | pin_timing | <= 0.8 ns | 0.2174 | 0.3114 | 0.1638 | 0.2655 | 0.2762 | 0.4886 | schematic (gb_inreg, gb_timing), DOUT hold on the stages deck (extracted gb_slice) |
| dout_hold: earliest DOUT move after a read's CLK edge (50 %) out of the band of the word it held, reads that change DOUT | pin_timing | >= 0.1 ns |  |  | 1.623 |  |  | 1.523 | schematic (gb_inreg, gb_timing), DOUT hold on the stages deck (extracted gb_slice) |
| sa_offset_drawn: sense-amplifier input offset sigma, untrimmed, the drawn gb_sa extracted, in the drawn slice's loads | sa_offset_drawn | <= 15 mV | 7.606 | 7.544 | 7.673 |  |  | 7.327 | extracted gb_sa, the drawn slice's loads |
| sa_offset_drawn_mean: sense-amplifier input offset, mean of the 30 samples, the drawn gb_sa extracted (printed, gates nothing) | sa_offset_drawn | >= -15 <= 15 mV (stretch) | -0.9458 | -0.9625 | -0.8813 |  |  | 14.04 | extracted gb_sa, the drawn slice's loads |
| sa_foot_match: ST-FOOT against SB-FOOT capacitance of the extracted gb_sa, mismatch over the smaller | sa_offset_drawn | <= 5 % | 2.855 | 2.855 | 2.855 |  |  | 2.145 | extracted gb_sa, the drawn slice's loads |
| slice_bitline_dv: ST - SB when SAE crosses 10% of VDDP, reads of 0 and 1 at the far row, both halves (the drawn slice, extracted) | slice_read | >= 120 mV | 398.6 | 302.8 | 478.9 | 346.7 | 326.5 | 182.8 | extracted gb_slice, its fixtures schematic |

<!-- rows: end -->

### Planted faults

signoff's faults check plants each of these slips in a copy of the project and requires the
named check to fail. Each patch in tests/faults/ says in its first lines that it is a
deliberate test bug.

| fault | slip | caught by |
|---|---|---|
| rowdec_alias | a predecoder NAND's input on the wrong address flop | rowdec_decode (rowdec bench) |
| header_narrow_fingers | gb_header's fingers at 1 um instead of 10 um | header_ron (header bench) |
| ctrl_s2_no_reset | the synchroniser's second flop left out of PD's reset, which changes the built netlist | logic_reset (fsm bench) |
| clkgate_and_not_pd | CLK AND NOT PD in place of CLK OR PD ahead of the clock gate | logic_bench (fsm bench) |
| slice_st_via_open | the via from the SA quad's lower ST drains left out of the layout | LVS of gb_sa and of gb_slice |

### Sense amplifier offset

![SA offset samples](sa_offset.png)

sa_offset bench, 30 fixed-seed mismatch samples at tt, gb_sa's schematic with its read-mux
devices, the drawn slice's loads and SAE as gb_timing fires it, CI run of 27d8c11. The drawn
gb_sa's own rows (sa_offset_drawn, its mean and sa_foot_match) are in the table of rows.
