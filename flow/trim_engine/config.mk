export DESIGN_NAME = trim_engine
include $(dir $(DESIGN_CONFIG))/../common.mk

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_DIR)/rtl/trim_engine.sv
export VERILOG_TOP_PARAMS = N 64

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.65
