# paths from this file's folder, since ORFS includes it from its own
LOGIC_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
LOGIC_ROOT := $(patsubst %/,%,$(dir $(LOGIC_FLOW_DIR)))

export DESIGN_NAME = adc_logic
export DESIGN_NICKNAME = adc_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(LOGIC_ROOT)/rtl/adc_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(LOGIC_FLOW_DIR)/constraint.sdc

# corners
# The stock flow repairs one corner unless it is given both. These are the kit's
# sign-off pair, which brackets the macro's 1.71 to 1.89 V and -40 to 85 C.
LOGIC_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LOGIC_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LOGIC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export CORE_UTILIZATION = 55
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.7

# timing repair
# Hold is repaired to 0.15 ns above zero, so that the 5% derate of the bench
# (a few tens of ps on this small clock tree) still leaves it positive.
export HOLD_SLACK_MARGIN = 0.15
export TNS_END_PERCENT = 100

# The repair after clock tree synthesis runs in post_cts.tcl, so that it sees the
# SDC read again with the tree propagated. SDC_FILE is gone by then.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(LOGIC_FLOW_DIR)/post_cts.tcl
export LOGIC_SDC = $(SDC_FILE)

# conb_1 needs a site of space on each side (npc.2), before every legalisation
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(LOGIC_FLOW_DIR)/padding.tcl
export PRE_DETAIL_PLACE_TCL = $(LOGIC_FLOW_DIR)/padding.tcl
export PRE_CTS_TCL = $(LOGIC_FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(LOGIC_FLOW_DIR)/padding.tcl

# The flow's make lvs fails as installed, so the layout of the logic has no LVS
# and none is claimed.
