# colnotch_seq through the stock sky130hd flow
FLOW_DESIGN_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = colnotch_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DESIGN_DIR)/../rtl/colnotch_seq.sv
export SDC_FILE = $(FLOW_DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners
# The kit has no Liberty at 85 C or 1.98 V, so ss at 100 C and 1.60 V and ff at -40 C and
# 1.95 V, the nearest, stand in for the ends of the range.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# About twenty cells, but the core must still hold a met4 and a met5 strap of the stock grid.
# The core's corners lie on the unithd site grid (0.46 um by 2.72 um).
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.06 5.44 54.74 54.4
export PLACE_DENSITY = 0.4
