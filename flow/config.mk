# rx_logic on asap7 through the stock flow

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
RTL_DIR  := $(abspath $(FLOW_DIR)/../rtl)

export PLATFORM           = asap7
export DESIGN_NAME        = rx_logic
export DESIGN_NICKNAME    = rx_logic
export VERILOG_FILES      = $(sort $(wildcard $(RTL_DIR)/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# post-tree repair reads the SDC again, when the flow no longer exports SDC_FILE
export JELVAR_SDC        := $(SDC_FILE)
export JELVAR_FLOW_DIR    = $(FLOW_DIR)

# corners
export CORNER             = WC
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES     = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN  = 15
export SETUP_SLACK_MARGIN = 40

# floorplan
export CORE_UTILIZATION   = 30
export CORE_ASPECT_RATIO  = 1
export CORE_MARGIN        = 2
export PLACE_DENSITY      = 0.45

# The floorplan's setup repair sizes gates on the unbuffered netlist and only burned CPU time,
# so the synthesis buffers are dropped there instead and placement buffers afresh.
export REMOVE_ABC_BUFFERS = 1

# repair after the tree with propagated clocks
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL       = $(FLOW_DIR)/post_cts.tcl

# One thread: with two, placement and the clock tree step took more CPU time and the detailed
# router the same.
export NUM_CORES          = 1

# The global route step has already run pin access and saved its access points in the
# database, so the detailed router takes them from there instead of running it again.
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access

# flow/timing.tcl times the routed layout instead of the stock reports
export SKIP_REPORT_METRICS = 1
