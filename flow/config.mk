export DESIGN_NAME = cal_fsm
export PLATFORM    = sky130hd

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/cal_fsm.sv)
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# the platform's full-adder map keeps the rescale divider as ripple chains, about
# 20 ns slower at the slow corner than what ABC builds on its own
export ADDER_MAP_FILE :=

# the post-cts hook reads the constraints again, and SDC_FILE is gone by then
export CONSTRAINT_SDC = $(SDC_FILE)

# cells spread thin, which halved the detailed router's time (12 against 21 CPU minutes at 35%
# utilisation and 0.55 density)
export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.35
export FASTROUTE_TCL    = $(FLOW_DIR)/fastroute.tcl

# corners
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# timing repair after the tree, with margins that cover the 5% sign-off derate
export SETUP_SLACK_MARGIN     = 2.0
export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# conb_1 beside some cells breaks npc.2, so pad it before every legalisation
export PRE_DETAIL_PLACE_TCL  = $(FLOW_DIR)/tie_padding.tcl
export PRE_CTS_TCL           = $(FLOW_DIR)/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL  = $(FLOW_DIR)/tie_padding.tcl
