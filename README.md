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

Design-review figures from the same run (access and sleep benches, schematic):

| figure | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| access h0 / h1, ns (DR-5) | 2.163 / 2.162 | 3.253 / 3.252 | 1.692 / 1.705 | 2.923 / 2.897 | 2.733 / 2.732 |
| dv h0 / h1, mV (DR-5) | 663.8 / 660.6 | 470.9 / 469.2 | 824.5 / 821.8 | 505.4 / 496.4 | 611.4 / 608.1 |
| SA output to DOUT, ns (DR-2) | 0.201 | 0.301 | 0.164 | 0.246 | 0.297 |
| worst 100 ps VDD - VDDP, mV (DR-11) | 90.2 | 78.7 | 101.4 | 76.8 | 83.0 |
| highest WL while READY is low, mV (DR-6) | 4.2 | 2.2 | 4.7 | 1.6 | 3.7 |
| VDDP at PD release, mV (DR-10) | 1.5 | 1.3 | 1.3 | 1.2 | 1.1 |
| VDD - VDDP at READY, mV (issue 4 case 1, release just after an edge) | 19.8 | 12.5 | 26.4 | 15.2 | 16.5 |
| DOUT holds through PD and wake (DR-8) | yes | yes | yes | yes | yes |
| pin current in power-down, uA (DR-9) | -0.04 | 0.00 | -0.02 | 0.00 | -0.01 |

![read at tt and ss_cold](docs/read_access.png)

A read of word 31 (0xFF, half 1) right after a write of 0x00 to the same columns, at tt
and ss_cold (access bench, schematic; plotted by `tools/plot_read.py` from the CI run's
bench output): SB falls with the bitline, the read mux cuts it off and it holds on its MIM
capacitor, then SAE regenerates the latch, SO_S rises and DOUT follows.

Run time and memory (DR-13), from the same CI run, seven runs side by side on 8 cores:
a whole-macro run (2,671 kit devices in gb_core, 3,055 with the bench's cells) peaks at 2.56 GB; march part 0 at tt took 856 s
of wall time, sleep at tt 729 s (a march part alone on an idle machine: about 600 s, of
which about 210 s is ngspice expanding the kit's device subcircuits). The whole `signoff
run` took 56 min (31 whole-macro runs, 150 read-SNM and 30 SA-offset samples): over CI's
30-minute aim, inside its 120-minute limit; the longest single run is under 15 min.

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
