MACGATE_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
MACGATE_ROOT := $(patsubst %/,%,$(dir $(MACGATE_FLOW)))

export PLATFORM = asap7
export DESIGN_NAME = macgate_ctrl
export DESIGN_NICKNAME = macgate_ctrl

export VERILOG_FILES = $(sort $(wildcard $(MACGATE_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(MACGATE_FLOW)/macgate_ctrl.sdc

# corners: synthesis at the slow one, repair and reports at both
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.45
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# timing repair
export SETUP_SLACK_MARGIN = 10
export HOLD_SLACK_MARGIN = 10

# no static IR analysis of the grid in the final report
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =

# per-corner slack reports after the final extraction
export POST_FINAL_REPORT_TCL = $(MACGATE_FLOW)/corner_reports.tcl
