export DESIGN_NAME = trim_engine
include $(dir $(DESIGN_CONFIG))/../common.mk

export VERILOG_FILES = $(PROJECT_DIR)/rtl/trim_engine.sv
export VERILOG_TOP_PARAMS = N 64

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.65
