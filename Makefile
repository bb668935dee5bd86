PYTHON ?= python3
CONFIG := signoff/coreclock.toml

.PHONY: all signoff test loop ring pump tables swaps noise plots

all: signoff

signoff:
	signoff run $(CONFIG)

test:
	$(PYTHON) -m pytest -q tests

loop ring pump:
	signoff sim $(CONFIG) $@ --corner tt

tables:
	$(PYTHON) tools/sizing_tables.py

swaps:
	$(PYTHON) benches/loop_swaps.py

noise:
	$(PYTHON) benches/edge_noise.py

plots:
	$(PYTHON) benches/ring_plot.py
	$(PYTHON) benches/loop_plot.py
