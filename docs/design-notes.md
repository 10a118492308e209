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

## Issue 4: cases from the second review of the plan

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
  README's pin rule). The `sleep_phase` bench raises PD at that limit with a write of 0x00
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
