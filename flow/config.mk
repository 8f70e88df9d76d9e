# tfb_testreg flow configuration

TESTREG_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

ifeq ($(strip $(TROUGHFREE_ROOT)),)
  $(error TROUGHFREE_ROOT must name the project root)
endif

# Design
export DESIGN_NAME = tfb_testreg
export PLATFORM = sky130hd
export VERILOG_FILES = $(TROUGHFREE_ROOT)/rtl/tfb_testreg.sv
export SDC_FILE = $(TESTREG_DIR)/tfb_testreg.sdc
export ABC_CLOCK_PERIOD_IN_PS = 20000

# Corners
# The slow corner is taken cold, because at 1.60 V the cells are slower at
# -40 C than at 100 C.
SKY130HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Extraction for the final timing, maximum RC slow and minimum RC fast
OPENRCX_RULES = $(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A
export SLOW_RC_RULES = $(OPENRCX_RULES).max.calibre
export FAST_RC_RULES = $(OPENRCX_RULES).min.calibre

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.5

# Timing repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Repair after the tree against the SDC read again, so that the port budgets
# count from the registers' clock arrival and not from tck's pin.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(TESTREG_DIR)/post_cts.tcl
export TESTREG_SDC = $(SDC_FILE)

# Seeds
export OR_SEED = 7
