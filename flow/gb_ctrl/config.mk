# gb_ctrl on sky130hd
export GB_ROOT         := $(abspath $(dir $(DESIGN_CONFIG))/../..)

export DESIGN_NAME      = gb_ctrl
export DESIGN_NICKNAME  = gb_ctrl
export PLATFORM         = sky130hd

export VERILOG_FILES    = $(GB_ROOT)/rtl/gb_ctrl.sv $(GB_ROOT)/rtl/gb_clkgate.sv
export SDC_FILE         = $(GB_ROOT)/flow/gb_ctrl/constraint.sdc

# The flow repairs at both ends of the kit (one corner alone repairs one): slow is cold on
# this kit (ss, 1.60 V, -40 C), fast is ff, 1.95 V, 100 C. Synthesis maps with the
# platform's typical Liberty (LIB_FILES).
export CORNERS          = slow fast
export SLOW_LIB_FILES   = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES   = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v95.lib
# Setup and hold repaired to 100 ps beyond the SDC (which carries the 5% derate)
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Output ports get the flow's buffers (the real drivers of READY, CLAMP, PRE_F and HDR_EN into
# the periphery); the inputs none: CLK's only load is the clock root's OR, and a buffer on PD
# would spend 0.25 ns of PD's 0.8 ns to the outputs at the slow corner.
export BUFFER_PORTS_ARGS = -outputs

# The platform sizes cells only within their footprint; PD's 0.8 ns to CLAMP at the slow
# corner needs the wider OR and buffer cells too.
# (override: the platform's config.mk, read after this file, sets it to 1)
override export MATCH_CELL_FOOTPRINT = 0

# Delay cells are no drivers: the resizer, free of footprints, took dlymetal6s2s_1 as
# READY's and PRE_F's output buffers
export DONT_USE_CELLS += sky130_fd_sc_hd__dlymetal6s2s_1 sky130_fd_sc_hd__dlymetal6s4s_1 \
    sky130_fd_sc_hd__dlymetal6s6s_1 sky130_fd_sc_hd__dlygate4sd1_1 \
    sky130_fd_sc_hd__dlygate4sd2_1 sky130_fd_sc_hd__dlygate4sd3_1 \
    sky130_fd_sc_hd__clkdlybuf4s15_1 sky130_fd_sc_hd__clkdlybuf4s18_1 \
    sky130_fd_sc_hd__clkdlybuf4s25_1 sky130_fd_sc_hd__clkdlybuf4s50_1
# The OR gates that force CLAMP and PRE_F on PD's rise are on its 0.8 ns path; the flow's
# repair left an or2_1 there (+0.002 ns at the slow corner, where an or2_2 gives +0.08 ns
# on the same routed netlist), so the two smallest ORs are kept out
export DONT_USE_CELLS += sky130_fd_sc_hd__or2_0 sky130_fd_sc_hd__or2_1

# About 20 cells (some 170 um2 after synthesis): a 50 x 50 um core, wide enough for the
# platform's met4 and met5 stripes (pitch 27 um, PDN-0185 on a 30 um core).
export DIE_AREA         = 0 0 60 60
export CORE_AREA        = 5 5 55 55
export PLACE_DENSITY    = 0.5
