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
comma := ,

.DELETE_ON_ERROR:

.PHONY: all setup rtl gds picture counting test pytest logic-test engine-test reset-test logic signoff crossings mismatch model-parameters count-rate threshold-scan curves characteristics clean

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

$(RTL_BUILD)/pixel_logic_tb.vvp: rtl/pixel_logic.sv tb/pixel_logic_tb.sv tb/lfsr.svh
	mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -I tb -s pixel_logic_tb -o $@ rtl/pixel_logic.sv tb/pixel_logic_tb.sv

$(RTL_BUILD)/trim_engine_tb.vvp: rtl/trim_engine.sv rtl/pixel_logic.sv rtl/pixel_model.sv tb/trim_engine_tb.sv
	mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -s trim_engine_tb -o $@ $^

$(RTL_BUILD)/reset_tb.vvp: rtl/trim_engine.sv rtl/pixel_logic.sv tb/reset_tb.sv
	mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -s reset_tb -o $@ $^

gds: build/gds/pixel.gds

# Each KLayout start gets its own TMPDIR, because the kit's PCell library writes its
# preprocessed bondpad code to one fixed file there and parallel starts race on it
build/gds/pixel.gds: layout/pixel.py
	mkdir -p build/gds
	scratch=$$(mktemp -d) && TMPDIR=$$scratch KLAYOUT_PATH=$(KLAYOUT_PATH) $(KLAYOUT) -zz -r layout/pixel.py; \
	  status=$$?; rm -rf $$scratch; exit $$status

picture: build/gds/pixel.gds
	scratch=$$(mktemp -d) && TMPDIR=$$scratch $(KLAYOUT_PYTHON) layout/picture.py; \
	  status=$$?; rm -rf $$scratch; exit $$status

counting: rtl
	signoff sim signoff/raitune.toml counting --corner tt

# The engine testbench and the reset test run once, inside signoff's logic bench, which
# gates their printed counts; make engine-test and make reset-test run them alone
test: pytest logic-test signoff

pytest: setup
	$(VENV)/bin/python -m pytest -q tests

logic-test: $(RTL_BUILD)/pixel_logic_tb.vvp
	$(VVP) -n $<

# The testbenches print their figure, so each target passes only on a printed zero
engine-test: $(RTL_BUILD)/trim_engine_tb.vvp
	$(VVP) -n $< +params=model/typical.params | tee $(RTL_BUILD)/trim_engine_tb.log
	grep -qx 'bench_failures = 0' $(RTL_BUILD)/trim_engine_tb.log

reset-test: $(RTL_BUILD)/reset_tb.vvp
	$(VVP) -n $< | tee $(RTL_BUILD)/reset_tb.log
	grep -qx 'reset_unknown_outputs = 0' $(RTL_BUILD)/reset_tb.log

logic:
	signoff sim signoff/raitune.toml logic --corner tt

signoff: rtl gds
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# Stock OpenROAD flow of the logic, with results under build/flow
flow:
	$(PYTHON) flow/flow.py

# Clock changeover sweep on the routed pixel logic, outside CI
PIXEL_RESULTS := build/flow/pixel_logic/results/ihp-sg13g2/pixel_logic/base
PLATFORM_DIR := $(FLOW_HOME)/platforms/ihp-sg13g2
CHANGEOVER := build/changeover
CHANGEOVER_CORNERS := slow fast
LIBERTY_slow := $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
LIBERTY_fast := $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

clock-changeover: $(foreach corner,$(CHANGEOVER_CORNERS),$(CHANGEOVER)/$(corner).log)
	$(PYTHON) scripts/changeover.py doc/clock_changeover.rst $(foreach corner,$(CHANGEOVER_CORNERS),$(corner) $(CHANGEOVER)/$(corner).log)

$(PIXEL_RESULTS)/6_final.v: rtl/pixel_logic.sv $(wildcard flow/*.mk flow/*.tcl flow/pixel_logic/*)
	$(PYTHON) flow/flow.py pixel_logic

$(CHANGEOVER)/%.sdf: $(PIXEL_RESULTS)/6_final.v flow/sdf.tcl
	mkdir -p $(CHANGEOVER)
	SDF_LIBERTY=$(LIBERTY_$*) SDF_ODB=$(PIXEL_RESULTS)/6_final.odb SDF_SDC=$(PIXEL_RESULTS)/6_final.sdc \
	  SDF_SPEF=$(PIXEL_RESULTS)/6_final.spef SDF_OUT=$@ openroad -no_init -exit flow/sdf.tcl > $(CHANGEOVER)/$*_sdf.log 2>&1

$(CHANGEOVER)/changeover.vvp: tb/clock_changeover_tb.sv tb/lfsr.svh $(PIXEL_RESULTS)/6_final.v
	mkdir -p $(CHANGEOVER)
	$(IVERILOG) -g2012 -gspecify -ginterconnect -I tb -s clock_changeover_tb -o $@ tb/clock_changeover_tb.sv $(PIXEL_RESULTS)/6_final.v $(PLATFORM_DIR)/verilog/sg13g2_stdcell.v 2> $(CHANGEOVER)/compile.log

.PRECIOUS: $(CHANGEOVER)/%.sdf

$(CHANGEOVER)/%.log: $(CHANGEOVER)/changeover.vvp $(CHANGEOVER)/%.sdf
	$(VVP) -n $< +sdf=$(CHANGEOVER)/$*.sdf > $@

# Crossing runs on the extracted pixel, outside CI (make -j6 crossings): each run has its own folder
CROSSING_CORNERS := ss_hot_low ff_hot_low ff_cold ss_cold_bcs ff_hot_wcs
CROSSING_BENCHES := csa disc injector trimdac noise stability range discharge
CROSSING_LOGS := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSING_CORNERS),build/crossings/$(bench).$(corner).log))

crossings: rtl $(CROSSING_LOGS)
	$(PYTHON) scripts/record.py crossings build/crossings $(CROSSING_CORNERS) > build/crossings/figures.rst
	{ echo ".. Generated by make crossings (scripts/record.py); do not edit."; echo; cat build/crossings/figures.rst; } > doc/crossings_figures.rst

build/crossings/%.log: build/gds/pixel.gds
	mkdir -p build/crossings
	signoff sim crossings/crossings.toml $(word 1,$(subst ., ,$*)) --corner $(word 2,$(subst ., ,$*)) -j 1 --out build/crossings/$* > $@ 2>&1 || true

# Mismatch record, outside CI: 8 fixed-seed samples of the array at each corner
MISMATCH_CORNERS := tt,ss_cold,ff_hot
MISMATCH_SAMPLES := 8
MISMATCH_JOBS ?= 6
MISMATCH_FLAGS ?=

mismatch: rtl gds
	rm -rf build/mismatch
	signoff sim signoff/raitune.toml uniformity --corner $(MISMATCH_CORNERS) --samples $(MISMATCH_SAMPLES) -j $(MISMATCH_JOBS) $(MISMATCH_FLAGS) --out build/mismatch > build/mismatch.log 2>&1 || true
	$(PYTHON) scripts/record.py mismatch build/mismatch/spec/uniformity $(subst $(comma), ,$(MISMATCH_CORNERS)) > build/mismatch_figures.rst
	{ echo ".. Generated by make mismatch (scripts/record.py); do not edit."; echo; cat build/mismatch_figures.rst; } > doc/mismatch_figures.rst

# Model records, outside CI: each runs the model with the typical parameters
MODEL_PARAMETERS := model/typical.params

model-parameters: rtl gds
	rm -rf build/model-parameters
	mkdir -p model
	signoff sim signoff/raitune.toml model --corner tt --out build/model-parameters > build/model-parameters.log 2>&1 || true
	$(PYTHON) scripts/modelruns.py parameters build/model-parameters/spec/model/tt $(MODEL_PARAMETERS)

count-rate:
	rm -rf build/count_rate
	$(PYTHON) scripts/modelruns.py count-rate $(MODEL_PARAMETERS) build/count_rate doc/count_rate.rst

threshold-scan:
	rm -rf build/threshold_scan
	$(PYTHON) scripts/modelruns.py threshold-scan $(MODEL_PARAMETERS) build/threshold_scan doc/threshold_scan.rst

# Datasheet curves, outside CI: pulses from their own bench, edges and trim
# transfer from the last signoff run in this tree, count rate from the model
PLOTS_VENV := build/venv-plots
SIGNOFF_RUNS ?= build/signoff
CURVES_RUN ?= $(SIGNOFF_RUNS)/raitune/spec
COUNT_RATE_CSV ?= build/count_rate/count_rate.csv

$(PLOTS_VENV)/ready:
	$(PYTHON) -m venv $(PLOTS_VENV)
	PIP_NO_CACHE_DIR=1 $(PLOTS_VENV)/bin/pip install -q matplotlib
	touch $@

curves: $(PLOTS_VENV)/ready gds
	rm -rf build/curves
	signoff sim signoff/raitune.toml pulses --corner tt,ss_cold,ff_hot -j 3 --out build/curves > build/curves.log 2>&1
	$(PLOTS_VENV)/bin/python scripts/curves.py --signoff $(CURVES_RUN) --pulses build/curves/spec/pulses --count-rate $(COUNT_RATE_CSV)

# Datasheet tables, from the last signoff run on both configurations
characteristics:
	$(PYTHON) scripts/characteristics.py signoff/raitune.toml $(SIGNOFF_RUNS)/raitune/spec signoff/raitune_pixel.toml $(SIGNOFF_RUNS)/raitune_pixel/spec > build/characteristics.rst
	$(PYTHON) scripts/characteristics.py model $(SIGNOFF_RUNS)/raitune/spec > build/model_parameters.rst
	mv build/characteristics.rst build/model_parameters.rst doc/

clean:
	rm -rf build
