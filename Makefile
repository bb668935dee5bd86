CONFIG := signoff/coreclock.toml
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all signoff test loop loop-full ring pump tables swaps noise plots layout extracted layout-plot flow

DRAWN := ring lvlshift div2

all: signoff

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --upgrade pip
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

# The configuration simulates ring, lvlshift and div2 from their merged extraction, so a fresh
# clone draws and extracts them first.
signoff: $(VENV)/installed extracted
	signoff run $(CONFIG)

# DRAWN CELLS
# The layout scripts need KLayout's module for the kit's PCells, which PYTHON_EXE has, and gdstk,
# which a venv on top of it adds.
LAYOUT_VENV := build/layoutenv
LAYOUT_PYTHON := $(LAYOUT_VENV)/bin/python

layout: $(DRAWN:%=build/gds/%.gds)

$(LAYOUT_VENV)/installed:
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE must name a Python with KLayout's module"; exit 1; }
	$(PYTHON_EXE) -m venv --system-site-packages $(LAYOUT_VENV)
	$(LAYOUT_PYTHON) -c "import pya" || { echo "$(PYTHON_EXE) has no KLayout module"; exit 1; }
	$(LAYOUT_PYTHON) -c "import gdstk" 2>/dev/null || $(LAYOUT_PYTHON) -m pip install -q gdstk
	touch $@

build/gds/%.gds: layout/%.py | $(LAYOUT_VENV)/installed
	@mkdir -p $(@D)
	$(LAYOUT_PYTHON) $< $@

# Magic's netlist has one device a finger. The kit's model applies some of its terms once
# a device, so the fingers are merged back into the drawn multi-finger devices (doc/extraction.md).
extracted: $(VENV)/installed layout
	@mkdir -p build/merged
	grep -v '^extracted' signoff/oscillator.toml > build/merged/magic.toml
	signoff extract build/merged/magic.toml $(DRAWN)
	for cell in $(DRAWN); do $(PYTHON) tools/merge_fingers.py build/extracted/$$cell.spice build/merged/$$cell.spice || exit 1; done

layout-plot: layout
	$(LAYOUT_PYTHON) tools/layout_plot.py

test: $(VENV)/installed
	$(PYTHON) -m pytest -q tests

loop ring pump: $(VENV)/installed
	signoff sim $(CONFIG) $@ --corner tt

tables: $(VENV)/installed
	$(PYTHON) tools/sizing_tables.py

# whole transistor loop from the middle preset at tt, about 40 CPU minutes
loop-full: $(VENV)/installed
	$(PYTHON) benches/loop_swaps.py output

swaps: $(VENV)/installed
	$(PYTHON) benches/loop_swaps.py

# LOOP STEP RUN AT A FINER CEILING
# The tt transistor step run again with the time step capped at 10 ps, outside CI, beside the
# loop bench's run in LOOP_RUN (its corner folder), or beside a fresh run in build/loop-fine.
LOOP_RUN ?=

.PHONY: loop-fine
loop-fine: $(VENV)/installed
ifeq ($(LOOP_RUN),)
	rm -rf build/loop-fine
	signoff sim $(CONFIG) loop --corner tt --out build/loop-fine
	$(PYTHON) benches/loop_fine.py build/loop-fine/spec/loop/tt --ceiling 10p
else
	$(PYTHON) benches/loop_fine.py $(LOOP_RUN) --ceiling 10p
endif

noise: $(VENV)/installed
	$(PYTHON) benches/edge_noise_run.py

plots: $(VENV)/installed
	signoff sim $(CONFIG) ring --corner tt --at vdd=1.2
	$(PYTHON) benches/ring_plot.py

.PHONY: logic
logic: $(VENV)/installed
	$(PYTHON) benches/logic/run.py --out build/logic

# DATASHEET
# DATASHEET_RUN names the sign-off run whose folder is DATASHEET_SIGNOFF. FLOW_REPORT is the
# flow's metrics JSON once the sequencer has been through the flow; without it the area table
# gives the sequencer as not run.
DATASHEET_SIGNOFF ?= build/signoff
DATASHEET_RUN ?=
FLOW_REPORT ?=
SEQUENCER_RUNS := $(DATASHEET_SIGNOFF)/coreclock/spec/model/tt/sequencer

.PHONY: datasheet
datasheet: $(VENV)/installed
	@test -n "$(DATASHEET_RUN)" || { echo "DATASHEET_RUN must name the sign-off run"; exit 1; }
	$(PYTHON) tools/datasheet_table.py --signoff $(DATASHEET_SIGNOFF) --run "$(DATASHEET_RUN)" --datasheet doc/datasheet.md
	$(PYTHON) tools/area.py --oscillator-report $(DATASHEET_SIGNOFF)/oscillator/report.json --run "$(DATASHEET_RUN)" \
		$(if $(FLOW_REPORT),--flow-report $(FLOW_REPORT)) --datasheet doc/datasheet.md
	$(PYTHON) tools/startup_diagram.py --run 12=$(SEQUENCER_RUNS)/startup_n12_0/startup.json \
		--run 20=$(SEQUENCER_RUNS)/startup_n20_0/startup.json \
		--label "the model bench's start-up runs at tt of run $(DATASHEET_RUN) (sampled model, sequencer RTL)" \
		--png doc/plots/startup_timing.png --datasheet doc/datasheet.md
	$(PYTHON) tools/block_diagram.py --png doc/plots/block_diagram.png

# SEQUENCER THROUGH THE STOCK FLOW
flow:
	flow/run.sh
