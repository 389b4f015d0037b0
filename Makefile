# Abbuf: netlist, benches and layout of lcdbuf, then sign-off
SHELL := /bin/bash
PYTHON ?= python3
JOBS ?= $(shell nproc)
export PDK_ROOT ?= /opt/pdk
export PDK = ihp-sg13g2

SIZES = sizing/lcdbuf.sizes.toml

.PHONY: all netlist benches layout signoff unit test clean

all: signoff

netlist: cells/lcdbuf.spice
benches: $(patsubst templates/bench/%.sp.j2,benches/%.sp,$(wildcard templates/bench/*.sp.j2))
layout: build/gds/lcdbuf.gds

cells/lcdbuf.spice: $(SIZES) abbuf/netlist.py
	$(PYTHON) -m abbuf.netlist --sizes $(SIZES) --out $@

benches/%.sp: templates/bench/%.sp.j2 abbuf/benches.py
	$(PYTHON) -m abbuf.benches --only $*

include layout.mk

# sign-off prints the open and failed items, then its verdict last
signoff: netlist benches layout
	signoff run -j $(JOBS) signoff/lcdbuf.toml

unit:
	$(PYTHON) -m pytest -q

test: unit signoff

clean:
	rm -rf build
