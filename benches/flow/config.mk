# sailclock_cal on sky130hd

export DESIGN_NAME     = sailclock_cal
export DESIGN_NICKNAME = sailclock_cal
export PLATFORM        = sky130hd

BENCH_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(abspath $(BENCH_DIR)/../../rtl/sailclock_cal.sv)
export SDC_FILE      = $(BENCH_DIR)/constraint.sdc

# Time both corners
# The platform defines only the typical Liberty. The slow and fast views are
# taken from the PDK at the corners that sign-off uses for sky130hd.
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Size the floorplan
export CORE_UTILIZATION  = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.6

# Run on one thread
export NUM_CORES = 1

# Write each corner's slack
export POST_FINAL_REPORT_TCL = $(BENCH_DIR)/corners.tcl
