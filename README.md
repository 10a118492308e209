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

## Results

Figures from `signoff sim signoff/gurnard.toml BENCH --corner C`, all on the schematic
(no block is drawn yet), gb_ctrl co-simulated. Limits are the specification's.

RESULTS_TABLE

## Commands for a fresh machine

The project needs the machine's `signoff` command (the project's sign-off; only a last line
of `SIGNOFF PASS` is signed off), ngspice, Icarus Verilog, python3, make and the sky130A kit
under `$PDK_ROOT`.

- The main job, the whole-macro march at typical (part 0 of 4; `PART=1..3` for the rest,
  `make march-all` for all four):

      make march

- The tests, as CI runs them (build, then `signoff run` on each configuration in signoff/,
  then the pending list):

      make test

Each bench has a make target (`make access CORNER=ss_cold`, `make sleep`, `make power`,
`make rsnm`, `make sa_offset`, `make ctrl_wake`). Generated test cases
(`tests/cases/*.sp`, pin stimulus and the initial array) come from `tools/gen_cases.py`
(`make cases`).

## Open items

`signoff/pending` lists every row not met and every part not built yet; CI prints it.
`docs/review.md` maps each design-review finding to its test; `docs/design-notes.md`
records each design failure met.
