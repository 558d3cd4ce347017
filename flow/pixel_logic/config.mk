export DESIGN_NAME = pixel_logic
include $(dir $(DESIGN_CONFIG))/../common.mk

export VERILOG_FILES = $(PROJECT_DIR)/rtl/pixel_logic.sv

export CORE_UTILIZATION = 50
export PLACE_DENSITY = 0.7
