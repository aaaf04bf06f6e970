# Loop logic on sky130hd

export DESIGN_NAME     = bosun_logic
export DESIGN_NICKNAME = bosun_logic
export PLATFORM        = sky130hd

# Take the sources that the build synthesises, as run.sh reads them from rtl/rtl.mk
export VERILOG_FILES        = $(foreach file,$(BOSUN_RTL_SOURCES),$(BOSUN_ROOT)/$(file))
export VERILOG_INCLUDE_DIRS = $(BOSUN_ROOT)/rtl
export SYNTH_HDL_FRONTEND   = slang
export SDC_FILE             = $(BOSUN_ROOT)/flow/constraint.sdc

# Repair at both ends of the kit's Liberty
# The kit has no 125 C or 1.71 V view. ss at 100 C and 1.60 V lies below the supply range and
# ff at -40 C and 1.95 V above it, so each is the pessimistic side for its check.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.50
