#-------------------------------------------------------------------------------
# Makefile  build, trim and sign-off of clutch-biquad
#-------------------------------------------------------------------------------
PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps build layout rules filter unit signoff test crossings clean

all: build

#-------------------------------------------------------------------------------
# Tools and generated netlists
#-------------------------------------------------------------------------------
deps:
	@$(PYTHON) -c "import numpy, pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet -r requirements.txt
	@command -v ngspice >/dev/null || { echo "ngspice is not installed"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is not installed"; exit 1; }

# The DAC netlist is generated; signoff compares the committed copy with this one
build: deps build/netlist/bias_dac.spice layout

build/netlist/bias_dac.spice: scripts/gen_bias_dac.py
	@mkdir -p $(dir $@)
	$(PYTHON) scripts/gen_bias_dac.py $@

#-------------------------------------------------------------------------------
# Layouts from the kit's PCells, one script per drawn block
#-------------------------------------------------------------------------------
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
LAYOUTS      := $(patsubst scripts/layout_%.py,build/gds/%.gds,$(wildcard scripts/layout_*.py))

layout: $(LAYOUTS)

build/gds/%.gds: scripts/layout_%.py
	@mkdir -p $(dir $@)
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(PYTHON) scripts/layout_$*.py $@

# The DAC layout takes its unit counts from the generator
build/gds/bias_dac.gds: scripts/gen_bias_dac.py

# Latch-up reach and wide-line spacing, measured by the project's own script
rules: layout
	@ls build/gds/*.gds >/dev/null 2>&1 || { echo "rules: no GDS in build/gds"; exit 1; }
	$(PYTHON) scripts/check_rules.py build/gds/*.gds

#-------------------------------------------------------------------------------
# Trim at typical, unit tests, sign-off
#-------------------------------------------------------------------------------
filter: build
	$(PYTHON) -m clutchbiquad.trim --corner tt

unit: deps
	$(PYTHON) -m pytest -q tests

# The pending list is printed first, so that every open row shows in the log
signoff: build
	@echo "signoff/pending:"
	@sed 's/^/    /' signoff/pending
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

test: unit rules signoff

#-------------------------------------------------------------------------------
# Block benches at every crossing, outside CI
#-------------------------------------------------------------------------------
# Writes doc/crossings.rst and build/crossings/crossings.csv, failures too
crossings: deps
	$(PYTHON) -m clutchbiquad.crossings

clean:
	rm -rf build
