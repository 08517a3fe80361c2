# ------------------------------------------------------------------------
# Makefile  build and test of nilgiri-cells
# ------------------------------------------------------------------------
HOST_PYTHON ?= python3
VENV        := .venv
XSCHEM      ?= xschem
SIGNOFF     ?= signoff
BUILD       := build

SHELL       := /bin/bash

export PYTHONPATH := $(CURDIR)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
STAGES  := nand_stage tg_stage
BANKS   := coarse_bank fine_bank

.PHONY: all deps gds netlist test pytest signoff clean

all: deps gds netlist

# ------------------------------------------------------------------------
# Python
# ------------------------------------------------------------------------
# The Python on PATH is kept where it has the packages or pip can add them.
# Where pip refuses (PEP 668), python_env.sh makes $(VENV) and installs them
# there. make clean alone sets nothing up.
ifeq ($(filter-out clean,$(or $(MAKECMDGOALS),all)),)
  PYTHON ?= $(HOST_PYTHON)
else ifndef PYTHON
  PYTHON := $(shell sh tools/python_env.sh $(HOST_PYTHON) $(CURDIR)/$(VENV))
  ifeq ($(PYTHON),)
    $(error no Python with numpy, scipy, klayout and pytest; see the lines above)
  endif
endif

# The bench commands that signoff starts call python3, so the environment
# goes first on PATH.
ifeq ($(PYTHON),$(CURDIR)/$(VENV)/bin/python3)
  export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
endif

deps:
	@$(PYTHON) -c "import numpy, scipy, klayout, pytest" || \
	  { echo "make: $(PYTHON) lacks numpy, scipy, klayout or pytest" >&2; exit 1; }
	@echo "make: Python is $(PYTHON)"

# ------------------------------------------------------------------------
# Layouts and netlists
# ------------------------------------------------------------------------
gds: $(STAGES:%=$(BUILD)/gds/%.gds) $(BANKS:%=$(BUILD)/gds/%.gds) $(BUILD)/gds/dco.gds \
     $(BUILD)/samples.done

netlist: dco-netlists $(BUILD)/samples.done

LIBRARY := $(wildcard nilgiri/*.py)

$(STAGES:%=$(BUILD)/gds/%.gds) &: blocks/dco/stages.py blocks/dco/stage_sizes.toml $(LIBRARY)
	$(PYTHON) blocks/dco/stages.py --out $(BUILD)

$(BANKS:%=$(BUILD)/gds/%.gds) &: blocks/dco/banks.py blocks/dco/sizes.toml \
                                 blocks/dco/bank_schematics.py $(LIBRARY)
	$(PYTHON) blocks/dco/banks.py --out $(BUILD)

# The oscillator draws its stages and banks again with the same generators,
# and writes the squares and cuts of its ring routes beside it.
$(BUILD)/gds/dco.gds $(BUILD)/gds/dco_routes.toml &: blocks/dco/dco_layout.py \
                      blocks/dco/routes.py blocks/dco/stages.py blocks/dco/banks.py \
                      blocks/dco/stage_sizes.toml blocks/dco/sizes.toml \
                      blocks/dco/bank_schematics.py $(LIBRARY)
	$(PYTHON) blocks/dco/dco_layout.py --out $(BUILD)

# The sample list lives in samples.py alone, so one stamp stands for all of them.
$(BUILD)/samples.done: blocks/primitives/samples.py blocks/primitives/routed.py $(LIBRARY)
	$(PYTHON) blocks/primitives/samples.py --out $(BUILD)
	@touch $@

include blocks/dco/netlist.mk

# ------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------
test: pytest signoff

pytest: all
	$(PYTHON) -m pytest -q

# CPU time is printed for each run, counting signoff's own children, and for
# each run of a command bench as the bench printed it.
signoff: all
	@status=0; \
	for config in $(CONFIGS); do \
	  TIMEFORMAT="cpu time of signoff run $$config: %U s user, %S s system, %R s wall"; \
	  time $(SIGNOFF) run $$config || status=1; \
	  $(PYTHON) benches/cpu_report.py $(BUILD)/signoff/$$(basename $$config .toml) || status=1; \
	done 2>&1; exit $$status

clean:
	rm -rf $(BUILD)
