# SAR control on sky130hd

LOGIC_FLOW := $(realpath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT := $(realpath $(LOGIC_FLOW)/..)
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sar_control
export DESIGN_NICKNAME = sar_control
export PLATFORM = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sar_control.sv
export SDC_FILE = $(LOGIC_FLOW)/constraint.sdc

# Keep the SDC's path under a name of our own, because the CTS step erases SDC_FILE
# before POST_CTS_TCL runs.
export SAR_CONSTRAINTS = $(LOGIC_FLOW)/constraint.sdc

# Time and repair at both Liberty corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Repair timing after the tree against port delays that count from its mean arrival
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(LOGIC_FLOW)/post_cts.tcl

# Floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4
export PLACE_DENSITY = 0.5

export NUM_CORES = 2
