export DESIGN_NAME = surtick_ctrl
export DESIGN_NICKNAME = surtick
export PLATFORM = sky130hd

PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))/..)

export VERILOG_FILES = $(addprefix $(PROJECT_DIR)/rtl/,surtick_pkg.sv surtick_code.sv surtick_ctrl.sv)
export SDC_FILE = $(PROJECT_DIR)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# synthesis target of the ring counter, the faster clock; the SDC holds
# the constraint
export ABC_CLOCK_PERIOD_IN_PS = 6670

# library corners
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# the report derates cells and nets by 5%, which the flow does not see
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
