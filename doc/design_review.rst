Design review
=============

The plan of gurnard-bank was reviewed before any design work, and each later change of the
architecture was reviewed in the same way. Each finding was shown with a concrete failing
case, and the plan was then fixed. No limit was eased.

Each row below is one finding. DR-1 to DR-13 are the sections of those names in the document
"Design review of the plan". R-1 to R-9 are in its part "Review of the first cut and of the
remaining plan", R-10 to R-27 in "Review of the specification as built, and of the plan
beyond it", and R-28 to R-40 in "Review of the drawn sense amplifier, the power-down cut and
read timing to valid data".

Severity is high when a row or the function would be wrong on silicon, medium when a figure
would be misread or a margin hidden, and low for wording or cost. The last column names the
bench, row or unit test that covers the finding and the run that showed it. A finding marked
open is not covered yet, and the test that will cover it is named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 7 26 27

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - DR-1
     - A word's data depends only on A1 and A0, so two rows that share a wordline or two
       swapped DIN lanes still pass the checkerboard.
     - medium
     - The sleep bench stores words 0, 1, 2, 4, 8, 16, 31 and 15 with distinct data. An addr
       bench writes 32 distinct words and reads them back.
     - Rows retention (sleep bench) and addr_bits_correct (addr bench). The planted
       rowdec_alias is caught through rowdec_decode (rowdec bench). CI run of 305ec80.
   * - DR-2
     - A timed output-latch enable tracks the chain, not the MIM-loaded latch. At sf_cold
       with a 3-sigma offset, DOUT keeps the old bit.
     - high
     - No output-latch enable. The SA's two outputs set and reset gb_outbuf's latch.
     - The access bench prints the SA output to DOUT delay at every corner. Row function
       (march) at sf_cold. CI run of 305ec80.
   * - DR-3
     - Unwritten cells settle metastable near 0.7 V and draw 10-20 uA each, so the power
       bench reads 4-5 mW.
     - medium
     - Every whole-macro deck sets every cell by ``.ic`` from a generated case.
     - Every whole-macro bench prints idle_static_vdd_ua (0.49 uA at tt, march part 0). CI
       run of 305ec80.
   * - DR-4
     - Writes used the read window, so a 2-3 sigma cell does not flip at sf_cold while the
       march passes.
     - high
     - A write window from a later tap of the chain, over twice the read window.
     - Row write_pulse_ratio (wmargin bench, 30 samples at fs_hot, ss_cold and sf_cold). CI
       run of 305ec80.
   * - DR-5
     - The access bench read only the schematic column, and took the differential at SAE
       50 %, once regeneration had begun.
     - medium
     - Both halves are read and the worse is reported. The differential is taken when SAE
       crosses 10 % of VDDP.
     - Rows read_access and bitline_dv. The access bench prints both halves side by side.
       CI run of 305ec80.
   * - DR-6
     - READY rises just after an edge, so the chain runs a partial access on it, and an idle
       bus at A = 0, RW = 0 writes word 0.
     - high
     - READY is sampled as EN with the address. An edge with EN low raises no wordline and
       no write select.
     - The sleep bench prints the highest wordline while READY is low and reads every word
       back (CI run of 305ec80). The fsm bench offers accesses while READY is low (CI run
       of 4f461e5).
   * - DR-7
     - A PD release near an edge leaves READY high with the header off, a clock gated by
       state never wakes the FSM, and the FSM powers up in any code.
     - high
     - PD asserts at once and releases through two flops. Unused codes give SLEEP's
       outputs. PD is 1 through power-up. The synchroniser's clock was later gated as well
       (R-5).
     - Rows logic_bench and logic_reset (fsm bench, CI run of 4f461e5). Row wake_up at every
       corner (sleep bench, CI run of 305ec80).
   * - DR-8
     - A read is valid at n + 5 ns and PD rises legally then. DOUT forced low gives the
       consumer 0x00.
     - high
     - gb_outbuf is always on and holds DOUT through sleep. Only its inputs are isolated.
     - The sleep bench's dout_hold at every corner (CI run of 305ec80). The fsm bench checks
       DOUT through every sleep (CI run of 4f461e5).
   * - DR-9
     - A transmission-gate input puts the pin on a diffusion. A pin at 1.98 V then feeds
       VDDP with about 40 uA at ff_hot.
     - high
     - Every pin and FSM signal meets only gates in VDDP.
     - The sleep bench holds the pins high and counts each pin's current in pd_current_ua.
       CI run of 305ec80.
   * - DR-10
     - VDDP, the bitlines and the SA nodes fall by leakage alone, so the sleep state is not
       reached and the wake is timed on a charged periphery.
     - medium
     - gb_header's NMOS discharges VDDP in SLEEP, break-before-make.
     - The sleep bench prints VDDP at the release (1.0-1.4 mV). CI run of 305ec80.
   * - DR-11
     - A header that drops 50 mV at the 4-5 mA peak leaks 2-8 uA at ff_hot, and the
       power-down total nears 10 uA.
     - high
     - The header at L = 0.3 um is sized for the cycle-average current, with MOS decoupling
       on VDDP for the peaks.
     - Rows header_ron and header_ioff (header bench). The access bench prints the worst
       100 ps VDD - VDDP. CI run of 305ec80.
   * - DR-12
     - A read SNM of 180 mV at tt leaves 80-100 mV for the worst of 30 samples at fs_hot,
       under the 120 mV row.
     - high
     - The cell is designed for 190 mV nominal at fs_hot.
     - Row rsnm, 30 samples at every corner. CI run of 305ec80.
   * - DR-13
     - One march run takes 20-50 min a corner, and eight runs side by side exceed the
       machine's memory.
     - low
     - The march runs in four parts, one run each, and ``.ci/run`` sets signoff's ``-j`` by
       memory.
     - The README's run-time table. CI run of 4f461e5.
   * - R-1
     - The measurements had no tests, and rsnm.py skipped a line that did not parse, so a
       truncated butterfly still gave a figure.
     - medium
     - Known-answer tests of each measurement. A line that does not parse fails.
     - tests/test_post.py, run by ``make test``. Unit tests in the CI run of 27d8c11.
   * - R-2
     - The bitline_dv row reads ST - SB, which a reader takes for BL - BLB. The two differ
       by the cut-off's charge injection.
     - medium
     - Both are printed at SAE 10 %, and the datasheet says which the row reads.
     - The access and slice_read benches print bl_dv_sae_mv beside dv_sae_mv. CI run of
       305ec80.
   * - R-3
     - CI nears its 120-minute limit once the layout, the model and the faults arrive.
     - low
     - A budget of 90 min on 8 cores. Each planted fault is aimed at a short block bench,
       and addr runs in two parts.
     - The README's run-time table. CI run of 4f461e5.
   * - R-4
     - Benches name nets inside the slice by hierarchy, which the flat extraction lacks, so
       a run errors or its cells start unset.
     - medium
     - Each cell's Q and QB, and ST, SB, BL and BLB are nets of the slice, labelled in its
       layout's top cell.
     - Every whole-macro bench runs the extracted slice with the same cases (row function
       at every corner). CI run of 305ec80.
   * - R-5
     - The clocked synchroniser and clock-gate latch draw about 8 uA at ff_hot, so the
       power-down row reads about 12 uA against 10.
     - high
     - No flop or latch of gb_ctrl is clocked while PD = 1. CLK OR PD feeds the kit's clock
       gate, and nothing stands ahead of it.
     - Row pd_current at ff_hot with gb_ctrl's routed netlist on transistors (sleep bench).
       The clock-root check in fsm_flow, with tests/test_clock_root.py. CI run of 27d8c11.
   * - R-6
     - A model whose blocks are driven by fixed-time sources keeps the chain's share of the
       access constant over the corners, so model_agreement fails falsely.
     - medium
     - The model's blocks include gb_timing and gb_inreg's clock path, each into its real
       load behind gb_header.
     - Row model_agreement at every corner, with the stage delays printed (model bench). CI
       run of 4f461e5.
   * - R-7
     - A fault at a tenth of a width falls outside the kit's bins and crashes, or slows the
       read inside its margin.
     - medium
     - A slip within the kit's bins that fails a short row: gb_header's fingers at 1 um
       instead of 10.
     - The planted header_narrow_fingers is caught through header_ron (header bench). CI
       run of 4f461e5.
   * - R-8
     - Data that differ in every lane between words one address bit apart allow only two
       values among 32 words.
     - low
     - 32 distinct words from five XOR masks, neighbours at least four lanes apart.
     - The case generator checks its data before it writes the case, with
       tests/test_cases.py. Row addr_bits_correct. CI run of 305ec80.
   * - R-9
     - The idle static current is averaged inside the CLK fall's transient, so it reads
       32-58 uA where the current is 0-6 uA.
     - medium
     - The static window runs from 8.5 to 9.8 ns after the rise.
     - Every whole-macro bench prints idle_static_vdd_ua. A unit test with a fall spike. CI
       run of 305ec80.
   * - R-10
     - Read access is timed at DOUT's 50 % on 0.1 ns steps, while a bit is valid only in its
       90 %/10 % band, so the stretch margin reads 147 ps for 77.
     - medium
     - Access and wake are timed to the last entry into the valid band held to the next
       edge, on 20 ps steps.
     - Rows read_access and wake_up, and the model bench. Unit tests with slow edges. CI run
       of 27d8c11.
   * - R-11
     - The SA's dummies stand on separate diffusions, so with the kit's length-of-diffusion
       terms the offset has a systematic -10.1 mV.
     - medium
     - Two dummies a side abutted on the quad's diffusion at the gate pitch.
     - Row sa_offset_drawn on the extracted gb_sa, its mean printed beside it. CI run of
       27d8c11.
   * - R-12
     - ST's gate bar runs beside FOOT (1.042 against 0.693 fF), so FOOT's fall kicks about
       9 mV into ST.
     - medium
     - A 2 x 2 cross-quad with FOOT's drain at the centre, ST and SB mirror images.
     - Row sa_foot_match, from gb_sa's extraction. CI run of 27d8c11.
   * - R-13
     - The wordline strap stops short of the column's edge, the controls stop at their
       gates, and no place is drawn for column 2b+1, so the slice does not tile.
     - high
     - Wordlines and controls run edge to edge, with gb_column drawn beside the slice.
     - Open: DRC and LVS of an eight-bit gb_array, with BL-WL and BLB-WL within 5 %, once
       the array is drawn.
   * - R-14
     - The offset bench has no wire on ST and SB, light bitline loads and a late SAE, and
       gb_column's bitlines carry 7.5 fF against 13 fF drawn.
     - medium
     - Loads from the drawn slice's extraction and SAE as gb_timing fires it. gb_column at
       13 fF.
     - Rows sa_offset and sa_offset_drawn. The access bench's half 1. CI run of 27d8c11.
   * - R-15
     - Each cell has its own taps and separate diffusions, 13.56 um2, which is 2.3-3.4 times
       a logic-rule 6T.
     - low
     - Shared taps and the access device abutted on the pull-down's drain.
     - Open: the cell's area reported once the array is redrawn.
   * - R-16
     - The power-down current averages each pin's net current, which is zero for a gate
       load, so CLK's 1.36 uA at ff_hot is missed.
     - medium
     - Each pin's charge on its rising edges times the rate. The window ends 1 ns before the
       release.
     - The sleep bench's pin split. A unit test with a square wave of known charge. CI run
       of 27d8c11.
   * - R-17
     - The sleep bench and the model's wake deck read 4.911 and 3.417 uA at ff_hot, and the
       model carries the lower figure.
     - medium
     - The cause is the word that gb_outbuf holds. The model takes I_PD_UA from the sleep
       deck, run again in the model bench.
     - The model bench prints both figures at every corner. CI run of 27d8c11.
   * - R-18
     - The power and sleep measurements are module-level scripts, so a dropped sign or a
       doubled pin sum passes, and active power passes with wrong reads.
     - medium
     - measure() functions with known-answer tests. The power bench stops on a wrong read.
     - tests/test_post.py. CI run of 27d8c11.
   * - R-19
     - A consumer flop clocked just after the macro takes X from the model on every
       back-to-back read, and no bench measures setup or hold.
     - high
     - A pin_timing bench. DOUT holds until its hold time, and the model checks setup and
       hold.
     - Rows pin_setup (0.159 to 0.325 ns against 1.0), pin_hold (0.164 to 0.311 ns against
       0.8) at every corner and dout_hold (1.623 ns at ff_hot against 0.1), pin_timing bench,
       CI run of d588f69. The fsm bench's consumer flop 50 ps after CLK (4,937 words, row
       logic_bench 0 failures, same run); tests/cases/model/gb_model_pins_tb.sv.
   * - R-20
     - The routed gb_ctrl has four flops and no state register, so the forced codes and the
       planted fault act only in RTL.
     - medium
     - The RTL written as built, the fsm bench run on the routed netlist too, and a logic
       fault that changes the built netlist.
     - Rows logic_bench, logic_reset (fsm bench, RTL) and logic_bench_netlist,
       logic_reset_netlist (fsm_netlist bench, routed netlist), 0 failures and 0 unknown
       outputs; the planted ctrl_s2_no_reset (s2 out of PD's reset, which changes the built
       netlist) caught through logic_reset. CI run of d588f69.
   * - R-21
     - The datasheet has no operating conditions, pin levels, min, typical and max timing,
       setup, hold or views, and prints slow and fast slacks in the tt column.
     - medium
     - A user guide addressed to the reader, every figure with its run.
     - doc/datasheet.md, its tables generated from the CI run of d588f69.
   * - R-22
     - The clock gate's latch follows CLK whatever its enable, 1.66 uA asleep at ff_hot.
     - low
     - CLK OR PD ahead of the gate (R-23).
     - The sleep bench's pd_fsm_ua at ff_hot. CI run of 27d8c11.
   * - R-23
     - With CLK AND NOT PD ahead of the clock gate, a release while CLK is high makes an
       extra edge, READY rises one edge early and the idle bus writes word 0.
     - high
     - CLK OR PD, which parks the gate's clock pin high in SLEEP.
     - Rows wake_clk_high_* (sleep_phase bench) and logic_clk_high_releases (fsm bench).
       The planted clkgate_and_not_pd is caught through logic_bench. CI run of 27d8c11.
   * - R-24
     - Each mirrored row pair has its own n-well island, so tap rows every eight rows leave
       most pull-ups' bulk floating.
     - high
     - One n-tap per row pair, or n-well strips tapped in a tap column.
     - Open: LVS of gb_column and gb_array once the array is drawn.
   * - R-25
     - The planted circuit faults patch schematics, so once their blocks are drawn the
       benches simulate the unpatched extraction.
     - medium
     - Each such fault moves into its block's layout script when the block is drawn.
     - Open: signoff's faults check once gb_rowdec and gb_header are drawn. The slice's
       layout fault is already in the layout script and fails LVS (CI run of 27d8c11).
   * - R-26
     - A retention rail carries about 0.8 pF and settles over 160 ns to milliseconds, so the
       sleep bench would read the current while the rail still falls.
     - medium
     - None built. The array draws a ninth of its budget, so no retention rail is needed.
       The row is read over ten cycles whose two halves must agree.
     - The sleep bench's pd_first_half_ua and pd_last_half_ua. CI run of 27d8c11.
   * - R-27
     - gb_inreg's flops close three or four inverters after the CLK pin, 1.8 times later at
       ss_cold than at ff_hot, so a hold taken at ff_hot misses the cold window.
     - high
     - Setup and hold of each pin class at all five corners.
     - Rows pin_setup and pin_hold at all five corners, hold worst at ss_cold (0.311 ns),
       pin_timing bench, CI run of d588f69. Each corner's figures in gb_model's corner sets.
   * - R-28
     - A drawing with a -9.35 mV mean passed every row, because a 30-sample mean has its own
       error and no row reads the offset without mismatch.
     - medium
     - A row on the drawn gb_sa's offset without mismatch, within +-2 mV at every corner.
     - Open: row sa_offset_drawn_nominal in the drawn configuration.
   * - R-29
     - The schematic has each pair NMOS as one 3 um device where the layout draws two
       1.5 um fingers, so the schematic offset row reads about 14 % low.
     - medium
     - The pair devices written as the drawn fingers, and the bench's ST and SB loads from
       the extraction.
     - Open: sa_offset on the schematic within 1 mV of sa_offset_drawn at tt.
   * - R-30
     - Mismatch draws follow instance order, which each extraction renumbers, so two
       drawings' 30 seeds are independent samples.
     - low
     - Drawings compared on the offset without mismatch, and sigma quoted with its interval.
     - Open: a 300-sample run outside CI, recorded in the design notes.
   * - R-31
     - SAE couples 0.335 fF into ST and 0.367 fF into SB, with a full-swing edge as the latch
       decides.
     - medium
     - The drawing balances SAE's crossings, and the post prints every switching net's
       coupling to ST and SB.
     - Open: the nominal offset row of R-28 and the printed couplings.
   * - R-32
     - The releases while CLK is high run gb_ctrl's zero-delay model, so their rows would
       pass with any routed cells.
     - medium
     - A block bench of the routed gb_ctrl on extracted cells, with the release stepped
       across an edge.
     - Open: that block bench and its row.
   * - R-33
     - A release that edge E just misses waits 10 ns plus the clock gate's setup, so wake_ns
       reads up to 0.5 ns short.
     - medium
     - The miss measured by the routed gb_ctrl's bench, and the sleep bench's release moved
       to the worst phase.
     - Open: row wake_up at every corner with that release.
   * - R-34
     - Active power counts each pin as its integral of v i, which is zero for a gate load, so
       the pins' 1-2 % is missed.
     - medium
     - The pins' charge on rising edges times VDD, as the sleep bench counts it.
     - Open: the power measurement's tests with a gate-load pin.
   * - R-35
     - An access measurement that timed DOUT0 alone, or read the other half's bitlines,
       would pass every unit test.
     - medium
     - A known-answer test of the access measurement, and missing, empty, garbled and short
       inputs.
     - Open: those unit tests, each failing on both slips.
   * - R-36
     - The model reads 3.377 ns against 3.488 ns at ss_cold, because its stages deck lacks
       about 26 fF of control wiring on SAE.
     - medium
     - The stages deck loads each control with the extraction's wiring, and the model's
       error is printed signed.
     - Open: row model_agreement with the model no longer fast at every corner.
   * - R-37
     - The model's default parameters are an older tt set, which the fsm bench and any user
       without a corner define get.
     - medium
     - Defaults written by the corner sets' generator.
     - Open: a unit test that the defaults equal the tt set.
   * - R-38
     - Two of the four measured reads have every other cell of the column opposite and two
       have one, so two read cases against opposing leakage never run.
     - medium
     - A second part with the backgrounds inverted.
     - Open: the access bench at every corner with both parts.
   * - R-39
     - The fine-step window ends 4.95 ns after the edge, so a read near 5 ns is timed on
       100 ps steps.
     - medium
     - A window 5.5 ns long.
     - Open: a unit test of the case generator's window.
   * - R-40
     - No bench reads a half-selected word after a write to its row-mate, so a half-select
       upset is always overwritten before it is read.
     - medium
     - A case that writes one word of a row and then reads the row-mate, which was never
       rewritten.
     - Open: a half-select case in a whole-macro bench at every corner.

Seen and not adopted
--------------------

The model's transistor access is not taken from the access bench's run, because benches
share no results. The model bench runs its own transistor read.

Running gb_ctrl as the kit's cells on transistors inside the sleep bench was first not
adopted. It was adopted later, because R-5 shows that the clocked FSM's current decides the
power-down row.
