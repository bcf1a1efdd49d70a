# Column controller on sky130hd, read by the stock OpenROAD-flow-scripts Makefile
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME = column_controller
export PLATFORM    = sky130hd

export SYNTH_HDL_FRONTEND = slang
# The same sources as the Icarus builds
CONTROLLER_SOURCES := $(shell sed -n 's/^CONTROLLER_SOURCES *:= *//p' $(PROJECT_DIR)/rtl/rtl.mk)
export VERILOG_FILES = $(addprefix $(PROJECT_DIR)/,$(CONTROLLER_SOURCES))
export SDC_FILE      = $(FLOW_DIR)/column_controller.sdc

# ABC takes the period in ps, where the stock flow would pass the SDC's 192.3 ns as it stands.
# The phase clock is slow, so ABC maps for area.
export ABC_CLOCK_PERIOD_IN_PS = 192300
export ABC_AREA = 1

# Timing at both kit corners
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55

# Port delays count from the built tree, so timing is repaired once the SDC has been read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export CONTROLLER_SDC = $(SDC_FILE)

# Own timing summary at the end of the final report
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_timing.tcl
