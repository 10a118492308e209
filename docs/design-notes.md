# Design notes

Each design failure met while building gurnard-bank: what failed, its cause, the fix.
Figures name the run that made them (bench, corner, netlist).

## Issue 2: first cut of the whole macro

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
