export DESIGN_NAME = pixel_logic
include $(dir $(DESIGN_CONFIG))/../common.mk

# Read with the Yosys frontend, which keeps the latches' asynchronous reset.
# Through slang the reset is folded into the enable, and the configuration
# latches catch the chain's ones when RESET_N rises.
export VERILOG_FILES = $(PROJECT_DIR)/rtl/pixel_logic.sv

export CORE_UTILIZATION = 50
export PLACE_DENSITY = 0.7
