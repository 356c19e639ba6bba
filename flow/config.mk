export DESIGN_NAME = dll_ctrl
export PLATFORM    = asap7

FLOW_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
PROJECT  := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export VERILOG_FILES      = $(PROJECT)/rtl/dll_code_map.sv $(PROJECT)/rtl/dll_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/dll_ctrl.sdc

# synthesis at the slow library, repair at both
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

export CORE_UTILIZATION = 40
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.60

export HOLD_SLACK_MARGIN = 20
export SETUP_SLACK_MARGIN = 10

# The stock flow repairs the tree's timing against the SDC it read before the tree existed, so the repair
# runs in the post-tree hook, after the SDC is read again with the tree built.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export DLL_CTRL_SDC           = $(FLOW_DIR)/dll_ctrl.sdc

export NUM_CORES = 2
