# cessa_ctrl on sky130hd through the stock flow

CESSA_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
CESSA_ROOT := $(abspath $(CESSA_FLOW)/../..)
CESSA_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = cessa_ctrl
export DESIGN_NICKNAME = cessa_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(CESSA_ROOT)/rtl/cessa_ctrl.sv
export SDC_FILE = $(CESSA_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The stock synthesis re-encodes the state one-hot, seven flip-flops for three. We keep the
# encoding of logic/synth.tcl, so that the routed block holds the 40 flip-flops of the netlist
# that the benches run on transistors.
export SYNTH_ARGS = -nofsm

# Timing corners
# The flow repairs at both library corners in one session: the slow one at the bottom of the
# control rail and the fast one at its top, both at -40 C, the kit's coldest view.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CESSA_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(CESSA_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05

# The stock repair after the tree runs on the SDC as it was read before it. We skip it and
# repair in POST_CTS_TCL with the SDC read again once the tree is built. SDC_FILE is unset by
# then, so the path goes under a name of our own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CESSA_FLOW)/post_cts.tcl
export CESSA_SDC = $(SDC_FILE)

# Floorplan
export DIE_AREA = 0 0 110 110
export CORE_AREA = 5 5 105 105
export PLACE_DENSITY = 0.60

export NUM_CORES ?= 1
