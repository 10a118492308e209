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
from one run: RUN_NAME (see "The run" at the end).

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
| read access, CLK 50 % to the last DOUT bit's 50 % | see the table of rows (read_access) | worst ss_cold |
| PD setup, PD's rise to the next CLK rise | at least 1.5 ns | READY, CLAMP and PRE_F reach SLEEP's values before gb_inreg samples EN: that edge is no access |
| PD's rise, after a read's edge | after DOUT is valid | PD may rise only in the second half of a cycle, after the access |
| PD's fall | any phase | the header turns on at once; READY rises at edge k + 1 + N_WAKE = k + 2, where edge k is the first to catch the release (two-flop synchroniser, N_WAKE = 1) |
| wake-up, PD's fall to the first valid DOUT | see the table of rows (wake_up) | release just after an edge (the worst phase) |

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

## Power

| figure | value | bench, corner, netlist |
|---|---|---|
| power-down current (VDD and pin currents, FSM included) | see the table of rows (pd_current) | sleep, ff_hot, whole macro |
| active power, alternating reads and writes at 100 MHz | see the table of rows (active_power) | power, tt, whole macro |

![power-down current over the corners](pd_current.png)

## Read access and bitline differential over the corners

![access and differential](access_corners.png)

## Sense amplifier offset

![SA offset samples](sa_offset.png)

## Area and layout

The bit slice gb_slice (column 2b with 16 cells and its precharge, the read and write passes
of both columns, the shared write driver and the sense amplifier) is drawn:
12.0 x 66.03 um, 792.72 um2 (gb_slice.area_um2, signoff run of signoff/slice.toml), DRC
clean (Magic and KLayout) and LVS matched. The rest of the macro is not drawn yet: its area
is not reported.

![gb_slice](gb_slice.png)

## The timed model

model/gb_model.sv takes the macro's pins and builds the read access from the stage delays of
the blocks that set them (CLK to ACT, ACT to the far wordline, the bitline window to the
cut-off, the cut-off to SAE, the latch's resolve, the output stage), each measured at its
corner by the `model` bench; the wake takes the FSM's own edges (rtl/gb_ctrl.sv inside the
model). One parameter set per corner is in model/gb_model_corners.svh (generated from the
run named above). The model_agreement row holds its read access within 15 % of the
transistors' at every corner.

## Table of rows

<!-- rows: begin -->
<!-- rows: end -->

## The run

RUN_DESCRIPTION
