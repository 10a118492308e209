# gurnard-bank build and benches
CONFIG  ?= signoff/gurnard.toml
CORNER  ?= tt
PART    ?= 0
JOBS    ?= $(shell nproc)
SIM      = signoff sim $(CONFIG) $(1) --corner $(CORNER) -j $(JOBS)

.PHONY: all build cases rtl layout fsm_spice fsm_flow unit test march march-all addr addr-all access sleep \
        sleep_phase power rsnm sa_offset sa_offset_drawn fsm fsm_netlist rowdec wmargin header slice_read model pin_timing plot-deps plots plot-fsm \
        datasheet clean

all: build

MAGIC    = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PLOTENV  = build/plotenv

# everything the benches need, from source
build: rtl cases layout fsm_spice

rtl: build/gb_ctrl.vvp

build/gb_ctrl.vvp: rtl/gb_ctrl.sv rtl/gb_clkgate.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $^

# gb_ctrl's routed netlist on transistors (the sleep bench): the kit cells it uses, extracted
# from the kit's Magic layouts with their junctions (flow/gb_ctrl/extract_cells.tcl), and
# tools/v2spice.py's subcircuit gb_ctrl_mapped, all in build/fsm/gb_ctrl_mapped.sp
fsm_spice: build/fsm/gb_ctrl_mapped.sp

build/fsm/gb_ctrl_mapped.sp: netlist/gb_ctrl_mapped.v tools/v2spice.py tools/check_clock_root.py \
                             flow/gb_ctrl/extract_cells.tcl
	@rm -rf build/fsm && mkdir -p build/fsm
	python3 tools/v2spice.py cells netlist/gb_ctrl_mapped.v build/fsm/cells.txt
	$(MAGIC) flow/gb_ctrl/extract_cells.tcl > build/fsm/magic.log 2>&1 || { tail -20 build/fsm/magic.log; exit 1; }
	python3 tools/v2spice.py spice netlist/gb_ctrl_mapped.v build/fsm/ext $@

# the generated test cases (pin stimulus and initial array), committed with their generator
cases:
	python3 tools/gen_cases.py

# the drawn slice: layout/gb_slice.tcl (Magic on the kit's device generators) writes
# build/layout/gb_slice.mag with its generated subcells, and gb_slice.gds; the sense
# amplifier gb_sa (layout/gb_sa.tcl), a subcell of the slice, in gb_sa.mag and gb_sa.gds
layout: build/layout/gb_slice.mag

build/layout/gb_slice.mag: layout/gb_slice.tcl layout/gb_draw.tcl layout/gb_bitcell.tcl \
                           layout/gb_array.tcl layout/gb_foot.tcl layout/gb_sa.tcl
	@rm -rf build/layout && mkdir -p build/layout
	$(MAGIC) layout/gb_slice.tcl > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	@for f in gb_slice.mag gb_slice.gds gb_sa.mag gb_sa.gds; do test -s build/layout/$$f || \
	  { echo "layout: $$f not written"; tail -20 build/layout/magic.log; exit 1; }; done

# the main job: the whole-macro march at typical, one part (PART=0..3) or all four
march: build
	$(call SIM,march) --at part=$(PART)

march-all: build
	$(call SIM,march) --at part=0,1,2,3

# 32 distinct words written and read back, at typical: one part (PART=0..1) or both
addr: build
	$(call SIM,addr) --at part=$(PART)

addr-all: build
	$(call SIM,addr) --at part=0,1

access: build
	$(call SIM,access)

sleep: build
	$(call SIM,sleep)

sleep_phase: build
	$(call SIM,sleep_phase)

power: build
	$(call SIM,power)

rsnm: build
	$(call SIM,rsnm)

sa_offset: build
	$(call SIM,sa_offset)

# gb_ctrl inside the timed model, in Icarus: the self-checking bench and the reset test
fsm:
	$(call SIM,fsm)

# the same on gb_ctrl's routed netlist, with the kit's cell models
fsm_netlist:
	$(call SIM,fsm_netlist)

# gb_ctrl through the ORFS flow on sky130hd, its timing at slow and fast Liberty and the
# clock-root check; rewrites netlist/gb_ctrl_mapped.v (committed: CI checks it is unchanged)
fsm_flow:
	signoff sim $(CONFIG) fsm_flow

# block benches: gb_rowdec's decode, the write margin (30 samples at a corner), gb_header
rowdec:
	$(call SIM,rowdec)

wmargin:
	$(call SIM,wmargin)

header:
	$(call SIM,header)

# the model against the transistors at one corner (CORNER=tt): block runs, gb_model's
# parameters (gb_model_params.txt in the run folder), its Icarus run and the whole-macro read
model: build
	$(call SIM,model)

# the input pins' setup and hold, READY's delays, DOUT's hold and the pins' capacitance at one
# corner (CORNER=tt): gb_inreg's bisections, gb_ctrl's routed netlist and the model's stages deck
pin_timing: build
	signoff sim signoff/extra/pin_timing.toml pin_timing --corner $(CORNER) -j $(JOBS)

# the drawn slice alone, extracted (signoff/slice.toml)
slice_read: build
	signoff sim signoff/slice.toml slice_read --corner $(CORNER) -j $(JOBS)

# the drawn sense amplifier alone, extracted, in the drawn slice's loads (signoff/sa.toml)
sa_offset_drawn: build
	signoff sim signoff/sa.toml sa_offset_drawn --corner $(CORNER) -j $(JOBS)

# the measurements' unit tests (bench/post), ending in `N passed, M failed`
unit:
	python3 tests/run.py

# the tests: what CI runs (build, the unit tests, then signoff run on each configuration)
test: build unit
	bash tools/run_signoff.sh

# what the plotting scripts import, in a virtual environment of the project's own
plot-deps: $(PLOTENV)/.done

$(PLOTENV)/.done: tools/requirements-plot.txt
	python3 -m venv $(PLOTENV)
	$(PLOTENV)/bin/pip install -q -r tools/requirements-plot.txt
	touch $@

# the documents' PNGs: the layouts from the built GDS, the rest from the last make test's runs
SPEC = build/signoff/gurnard/spec

plots: plot-deps layout
	$(PLOTENV)/bin/python tools/plot_layout.py build/layout/gb_slice.gds gb_slice doc/gb_slice.png --px 280
	$(PLOTENV)/bin/python tools/plot_layout.py build/layout/gb_sa.gds gb_sa doc/gb_sa.png --px 420
	$(PLOTENV)/bin/python tools/plot_read.py $(SPEC)/access/tt,$(SPEC)/access/ss_cold doc/read_access.png
	$(PLOTENV)/bin/python tools/plot_corners.py $(SPEC) doc
	$(PLOTENV)/bin/python tools/plot_wake.py $(SPEC)/sleep/tt doc/wake.png
	$(PLOTENV)/bin/python tools/plot_offset.py $(SPEC)/sa_offset doc/sa_offset.png
	$(PLOTENV)/bin/python tools/plot_layout.py build/flow/results/sky130hd/gb_ctrl/base/6_final.gds gb_ctrl doc/gb_ctrl_layout.png --px 320

# the generated tables of the datasheet and the README, from the last make test's runs
RUN ?= the last make test
datasheet:
	python3 tools/run_times.py build/signoff "$(RUN)" README.md
	python3 tools/datasheet_tables.py "$(RUN)" doc/datasheet.md
	python3 tools/datasheet_tables.py "$(RUN)" README.md --spec-only

# doc/gb_ctrl_layout.png from the last fsm_flow run's routed GDS (build/flow)
plot-fsm: plot-deps
	$(PLOTENV)/bin/python tools/plot_layout.py build/flow/results/sky130hd/gb_ctrl/base/6_final.gds gb_ctrl doc/gb_ctrl_layout.png --px 320


clean:
	rm -rf build
