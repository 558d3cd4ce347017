# raitune build and test

PYTHON ?= python3
IVERILOG ?= iverilog
VVP ?= vvp
KLAYOUT ?= klayout
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
VENV := build/venv
RTL_BUILD := build/rtl
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup rtl gds picture counting test pytest logic-test signoff clean

all: rtl gds counting

setup: $(VENV)/ready

$(VENV)/ready:
	$(PYTHON) -m venv $(VENV)
	PIP_NO_CACHE_DIR=1 $(VENV)/bin/pip install -q pytest
	touch $@

rtl: $(RTL_BUILD)/pixel_logic.vvp

# Compile the module alone, because ivlng takes the single top-level module as the cosimulated design
$(RTL_BUILD)/pixel_logic.vvp: rtl/pixel_logic.sv
	mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -s pixel_logic -o $@ $<

$(RTL_BUILD)/pixel_logic_tb.vvp: rtl/pixel_logic.sv tb/pixel_logic_tb.sv
	mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -s pixel_logic_tb -o $@ $^

gds: build/gds/pixel.gds

build/gds/pixel.gds: layout/pixel.py
	mkdir -p build/gds
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(KLAYOUT) -zz -r layout/pixel.py

picture: build/gds/pixel.gds
	$(KLAYOUT_PYTHON) layout/picture.py

counting: rtl
	signoff sim signoff/raitune.toml counting --corner tt

test: pytest logic-test signoff

pytest: setup
	$(VENV)/bin/python -m pytest -q tests

logic-test: $(RTL_BUILD)/pixel_logic_tb.vvp
	$(VVP) -n $<

signoff: rtl gds
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
