export DESIGN_NAME = weyhybrid_logic
export PLATFORM    = sky130hd

WEYHYBRID_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
WEYHYBRID_RTL  := $(abspath $(WEYHYBRID_FLOW)/../rtl)

export VERILOG_FILES = $(sort $(wildcard $(WEYHYBRID_RTL)/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(WEYHYBRID_FLOW)/constraint.sdc

# slow and fast corners
# ss at 1.60 V and ff at 1.95 V bracket the 1.71 to 1.89 V of vddd, and no hd Liberty goes above 100 C
SC_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# a free site beside every cell roughly halves the router's pin access and repair passes,
# and since every legalisation applies it, conb_1 also stays clear of npc.2
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.50
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
# no pins on the right edge: at this die width the last met4 strap sits on the core edge, and the met3
# pins there came within spacing of its via pads (four met3 spacing violations the router could not clear)
export PLACE_PINS_ARGS = -exclude right:*

# repair after the tree
# the port delays count from the built tree, so the SDC is read again before timing repair
export SKIP_CTS_REPAIR_TIMING = 1
export WEYHYBRID_SDC = $(SDC_FILE)
export POST_CTS_TCL = $(WEYHYBRID_FLOW)/post_cts.tcl
