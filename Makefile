# raitune build and test

PYTHON ?= python3
VENV := build/venv
PYTEST := $(VENV)/bin/python -m pytest
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup rtl counting test pytest logic-test signoff clean

all: rtl counting

setup: $(VENV)/ready

$(VENV)/ready:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q pytest
	touch $@

counting: rtl
	signoff sim signoff/raitune.toml counting --corner tt

test: pytest logic-test signoff

pytest: setup
	$(PYTEST) -q tests

signoff: rtl
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
