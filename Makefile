# Abbuf: netlist, benches and layout of lcdbuf, then sign-off
SHELL := /bin/bash
PYTHON ?= python3
JOBS ?= $(shell nproc)
export PDK_ROOT ?= /opt/pdk
export PDK = ihp-sg13g2

SIZES = sizing/lcdbuf.sizes.toml

.PHONY: all characterise sizing compare-sizes netlist benches layout oppoint ringcheck signoff datasheet mc-full unit test clean

all: signoff

layout: build/gds/lcdbuf.gds build/lef/lcdbuf.lef

# gm/ID tables at every corner and finger width, and the MOS capacitor C-V
characterise:
	$(PYTHON) -m abbuf.characterise
	$(PYTHON) -m abbuf.characterise --moscap

# equation sizes and their log; the signed-off sizes in $(SIZES) are not touched
sizing:
	$(PYTHON) -m abbuf.sizing specs/lcdbuf.toml

# every bench on the schematic of the equation sizes and of the signed-off sizes, each in a copy under build/
COMPARE_BENCHES = iq loopgain dcgain settle offset startup psrr noise startup_slow startup_zero step openloop release panel_switch
compare-sizes:
	@for variant in equation signed; do \
		copy=build/compare/$$variant; rm -rf $$copy; mkdir -p $$copy; \
		git ls-files | grep -v '^data/gmid/' | rsync -a --files-from=- . $$copy/; cp -r data $$copy/; \
		if [ $$variant = equation ]; then cp sizing/lcdbuf.equation.sizes.toml $$copy/$(SIZES); fi; \
		$(MAKE) -C $$copy netlist benches >/dev/null || exit 1; \
		for bench in $(COMPARE_BENCHES); do \
			(cd $$copy && signoff sim -j $(JOBS) signoff/lcdbuf.toml $$bench --schematic) > build/compare/$$variant-$$bench.txt 2>&1; \
		done; \
		grep -h '^row ' build/compare/$$variant-*.txt > build/compare/$$variant-rows.txt; \
	done

# the committed netlist and decks are always written again, so a stale copy can't reach sign-off
netlist:
	$(PYTHON) -m abbuf.netlist --sizes $(SIZES) --out cells/lcdbuf.spice

benches:
	$(PYTHON) -m abbuf.benches

include layout.mk va.mk

oppoint: netlist
	$(PYTHON) -m abbuf.oppoint

# closed tap rings and input-pair dummies, the project's own layout check
ringcheck: layout
	$(PYTHON) -m abbuf.ringcheck build/gds/lcdbuf.gds --cell lcdbuf --pair-rows 4

# the open items first, so that sign-off's verdict stays the last line
signoff: netlist benches layout
	@echo "open items (signoff/pending):"; grep -vE '^\s*(#|$$)' signoff/pending | sed 's/^/  /'
	signoff run -j $(JOBS) signoff/lcdbuf.toml

# the datasheet names the sign-off run it is written from
datasheet:
	$(PYTHON) -m abbuf.views datasheet --values build/signoff/lcdbuf/spec/values.csv \
		--report build/signoff/lcdbuf/report.json --out doc/datasheet.md

# 500 offset samples at tt on the extracted netlist
mc-full: netlist benches layout
	signoff sim -j $(JOBS) signoff/lcdbuf.toml offset --samples 500

unit:
	$(PYTHON) -m pytest -q

test: unit oppoint ringcheck signoff

clean:
	rm -rf build
