#-------------------------------------------------------------------------------
# Makefile  build, trim and sign-off of clutch-biquad
#-------------------------------------------------------------------------------
PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps build layout rules filter unit signoff test crossings linearity offset-record \
        noise-record im3-record lp-model datasheet-runs plots thd-shares clean

all: build

#-------------------------------------------------------------------------------
# Tools and generated netlists
#-------------------------------------------------------------------------------
deps:
	@$(PYTHON) -c "import numpy, pytest, klayout.db, matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet -r requirements.txt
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

build/gds/%.gds: scripts/layout_%.py scripts/drawing.py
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
# Records outside CI, written to build/records; doc/linearity.rst quotes them
#-------------------------------------------------------------------------------
RECORDS := build/records
CORES   ?= 2

# THD against output amplitude (100 to 300 mVpp) and against the in1 common mode
linearity: build
	@mkdir -p $(RECORDS)
	signoff sim signoff/clutch_biquad.toml thd -j $(CORES) --corner tt,slow \
	    --at out_scale=1,1.25,1.5,2,2.5,3 --out $(RECORDS)/amplitude | tee $(RECORDS)/amplitude.log
	signoff sim signoff/clutch_biquad.toml thd -j $(CORES) --corner tt,slow \
	    --at cm=-60m,-40m,-20m,0,20m,40m,60m --out $(RECORDS)/common_mode | tee $(RECORDS)/common_mode.log

# THD of the gm_cell with an ideal voltage section and of the dda with an
# ideal transconductor, every corner
thd-shares: build
	@mkdir -p $(RECORDS)
	signoff sim signoff/clutch_biquad.toml thd_gm_share thd_dda_share -j $(CORES) \
	    --corner tt,slow,fast,rc_slow_hot,rc_fast_cold --out $(RECORDS)/thd_shares \
	    | tee $(RECORDS)/thd_shares.log

# Offset over 200 fixed-seed mismatch samples at typical
offset-record: build
	@mkdir -p $(RECORDS)
	signoff sim signoff/clutch_biquad.toml offset -j $(CORES) --corner tt --samples 200 \
	    --out $(RECORDS)/offset | tee $(RECORDS)/offset.log

#-------------------------------------------------------------------------------
# Block benches at every crossing, outside CI
#-------------------------------------------------------------------------------
# Writes doc/crossings.rst and build/crossings/crossings.csv, failures too
crossings: deps
	$(PYTHON) -m clutchbiquad.crossings

clean:
	rm -rf build

#-------------------------------------------------------------------------------
# Noise and IM3 of the small-signal model against the transistor filter
#-------------------------------------------------------------------------------
# Both run at tt from the schematics and write doc/ and build/datasheet
noise-record: deps
	$(PYTHON) -m clutchbiquad.model_noise record

im3-record: deps
	$(PYTHON) -m clutchbiquad.im3 record

# Model LP response at tt for the datasheet plot
lp-model: deps
	$(PYTHON) -m clutchbiquad.model_bench --corner tt --lp-csv build/datasheet/lp_model.csv

#-------------------------------------------------------------------------------
# Datasheet runs and plots, outside CI
#-------------------------------------------------------------------------------
# Writes build/datasheet/*.csv and doc/datasheet_runs.rst from the schematics
datasheet-runs: deps
	$(PYTHON) -m clutchbiquad.datasheet runs

# Draws doc/plot_*.png from build/datasheet/*.csv
plots: deps
	$(PYTHON) scripts/plot_datasheet.py

#-------------------------------------------------------------------------------
# LP DC gain of the model against the transistor filter, outside CI
#-------------------------------------------------------------------------------
# One trim sweep a corner on the schematics; doc/dc_gain.rst quotes the table
DC_CORNERS := tt slow fast rc_slow_hot rc_fast_cold

.PHONY: dc-gain-record

dc-gain-record: deps
	@mkdir -p $(RECORDS)/dc_gain
	printf '%s\n' $(DC_CORNERS) | xargs -P $(CORES) -I{} sh -c \
	    '$(PYTHON) -m clutchbiquad.model_bench --corner {} --dc-gain > $(RECORDS)/dc_gain/{}.txt'
	@{ echo "corner        range code  from_khz   model_db  filter_db    diff_db"; \
	   cat $(foreach corner,$(DC_CORNERS),$(RECORDS)/dc_gain/$(corner).txt); } > $(RECORDS)/dc_gain.txt
	@cat $(RECORDS)/dc_gain.txt
