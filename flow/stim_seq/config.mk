export DESIGN_NAME = stim_seq
export DESIGN_NICKNAME = stim_seq
export PLATFORM = sky130hd

FLOW_DESIGN_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_ROOT := $(abspath $(FLOW_DESIGN_DIR)/../..)
PDK_ROOT ?= /opt/pdk
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/stim_seq.sv
export SDC_FILE = $(FLOW_DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The flow repairs and reports both corners in one session. The tt library
# stays as LIB_FILES for synthesis.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
# The block holds some 60 cells. A fixed 50 um core leaves room for the
# met4 and met5 stripes of the platform grid, whose pitch is 27 um.
export DIE_AREA = 0 0 70 70
export CORE_AREA = 10 10 60 60
export PLACE_DENSITY = 0.5

# REPAIR
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# RUN
export OR_SEED = 7
export NUM_CORES = 2
