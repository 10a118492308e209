# gurnard-bank: build and bench targets. Every bench runs through signoff (the project's
# sign-off command), one bench at one corner: `make march CORNER=ss_cold PART=2`.
CONFIG  ?= signoff/gurnard.toml
CORNER  ?= tt
PART    ?= 0
JOBS    ?= $(shell nproc)
SIM      = signoff sim $(CONFIG) $(1) --corner $(CORNER) -j $(JOBS)

.PHONY: all build cases rtl test march march-all addr addr-all access sleep sleep_phase power rsnm \
        sa_offset ctrl_wake rowdec wmargin header clean

all: build

# everything the benches need, from source
build: rtl cases

rtl: build/gb_ctrl.vvp

build/gb_ctrl.vvp: rtl/gb_ctrl.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $<

# the generated test cases (pin stimulus and initial array), committed with their generator
cases:
	python3 tools/gen_cases.py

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

ctrl_wake: build
	$(call SIM,ctrl_wake)

# block benches: gb_rowdec's decode, the write margin (30 samples at a corner), gb_header
rowdec:
	$(call SIM,rowdec)

wmargin:
	$(call SIM,wmargin)

header:
	$(call SIM,header)

# the tests: what CI runs (build, then signoff run on each configuration)
test: build
	bash tools/run_signoff.sh

clean:
	rm -rf build
