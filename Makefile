CONFIG := signoff/coreclock.toml
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all signoff test loop loop-full ring pump tables swaps noise plots

all: signoff

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --upgrade pip
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

signoff: $(VENV)/installed
	signoff run $(CONFIG)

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

noise: $(VENV)/installed
	$(PYTHON) benches/edge_noise_run.py

plots: $(VENV)/installed
	signoff sim $(CONFIG) ring --corner tt --at vdd=1.2
	$(PYTHON) benches/ring_plot.py

.PHONY: logic
logic: $(VENV)/installed
	$(PYTHON) benches/logic/run.py --out build/logic
