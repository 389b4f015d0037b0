# Abbuf: netlist, benches and layout of lcdbuf, then sign-off
SHELL := /bin/bash
PYTHON ?= python3
JOBS ?= $(shell nproc)
export PDK_ROOT ?= /opt/pdk
export PDK = ihp-sg13g2

SIZES = sizing/lcdbuf.sizes.toml

.PHONY: all netlist benches layout ringcheck signoff unit test clean

all: signoff

layout: build/gds/lcdbuf.gds build/lef/lcdbuf.lef

# the committed netlist and decks are always written again, so a stale copy can't reach sign-off
netlist:
	$(PYTHON) -m abbuf.netlist --sizes $(SIZES) --out cells/lcdbuf.spice

benches:
	$(PYTHON) -m abbuf.benches

include layout.mk va.mk

# closed tap rings and input-pair dummies, the project's own layout check
ringcheck: layout
	$(PYTHON) -m abbuf.ringcheck build/gds/lcdbuf.gds --cell lcdbuf --pair-rows 4

# sign-off prints the open and failed items, then its verdict last
signoff: netlist benches layout
	signoff run -j $(JOBS) signoff/lcdbuf.toml

unit:
	$(PYTHON) -m pytest -q

test: unit ringcheck signoff

clean:
	rm -rf build
