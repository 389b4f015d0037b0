# Abbuf: netlists, benches and layouts of lcdbuf and lcdbias, then sign-off of each
SHELL := /bin/bash
PYTHON ?= python3
JOBS ?= $(shell nproc)
export PDK_ROOT ?= /opt/pdk
export PDK = ihp-sg13g2

SIZES = sizing/lcdbuf.sizes.toml
BLOCKS = lcdbuf lcdbias
STEPS = characterise sizing refine netlist benches layout ringcheck oppoint schematic signoff report

.PHONY: all python-packages characterise sizing refine compare-sizes netlist benches layout oppoint ringcheck schematic \
	signoff report datasheet mc-full unit test clean

# The whole flow, one step after another. Each step is made by a make of its own, so that make -j can't reorder
# them, and the first step that fails stops the flow.
all:
	@for step in $(STEPS); do $(MAKE) --no-print-directory $$step || exit 1; done

# The packages of pyproject.toml are installed into $(PYTHON) when one of them is missing, so that both commands of the
# README work on a fresh machine; a failed install stops make with the command that does it by hand.
python-packages:
	@$(PYTHON) -c "import jinja2, numpy, scipy, pandas, pytest, xdist" 2>/dev/null \
		|| $(PYTHON) -m pip install --quiet -e ".[test]" \
		|| { echo "make: the Python packages are missing and did not install; run: $(PYTHON) -m pip install -e '.[test]'" >&2; exit 1; }

layout: build/gds/lcdbuf.gds build/lef/lcdbuf.lef build/gds/lcdbias.gds

# gm/ID tables at every corner and finger width, and the MOS capacitor C-V
characterise: | python-packages
	$(PYTHON) -m abbuf.characterise
	$(PYTHON) -m abbuf.characterise --moscap

# equation sizes and their log; the signed-off sizes in $(SIZES) are not touched
sizing: | python-packages
	$(PYTHON) -m abbuf.sizing specs/lcdbuf.toml

# sizing/lcdbuf.refined.sizes.toml and the refinement section of sizing/lcdbuf.log.md; the signed-off $(SIZES) stay
refine: | python-packages
	$(PYTHON) -m abbuf.refine specs/lcdbuf.toml -j $(JOBS)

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
netlist: | python-packages
	$(PYTHON) -m abbuf.netlist --sizes $(SIZES) --out cells/lcdbuf.spice
	$(PYTHON) -m abbuf.lcdbias --sizes sizing/lcdbias.sizes.toml --out cells/lcdbias.spice

benches: | python-packages
	$(PYTHON) -m abbuf.benches

include layout.mk va.mk

oppoint: netlist | python-packages
	$(PYTHON) -m abbuf.oppoint

# closed tap rings and input-pair dummies, the project's own layout check
ringcheck: layout | python-packages
	$(PYTHON) -m abbuf.ringcheck build/gds/lcdbuf.gds --cell lcdbuf --pair-rows 4
	$(PYTHON) -m abbuf.ringcheck build/gds/lcdbias.gds --cell lcdbias --pair-rows 8

# Every [[bench]] of each block's configuration on the schematic, one after another, each into
# build/schematic/NAME/BENCH with its output and exit status beside it. The gathering step writes
# build/schematic/NAME.values.csv and fails the target if any run failed, once every bench has run.
schematic: netlist benches | python-packages
	@for block in $(BLOCKS); do \
		benches=$$($(PYTHON) -m abbuf.schematic benches signoff/$$block.toml) || exit 1; \
		rm -rf build/schematic/$$block build/schematic/$$block.*; mkdir -p build/schematic/$$block; \
		for bench in $$benches; do \
			run="signoff sim -j $(JOBS) signoff/$$block.toml $$bench --schematic --out build/schematic/$$block/$$bench"; \
			echo "$$run"; \
			$$run > build/schematic/$$block/$$bench.log 2>&1; \
			echo $$? > build/schematic/$$block/$$bench.status; \
		done; \
	done
	$(PYTHON) -m abbuf.schematic gather $(BLOCKS:%=signoff/%.toml)

# the open items first, so that each sign-off run's verdict is the last line of its output; lcdbias runs after lcdbuf
signoff: netlist benches layout
	@echo "open items (signoff/pending):"; grep -vE '^\s*(#|$$)' signoff/pending | sed 's/^/  /'
	signoff run -j $(JOBS) signoff/lcdbuf.toml
	signoff run -j $(JOBS) signoff/lcdbias.toml

# every row of each block on the schematic and after extraction, into build/report/NAME.md, the misses last
report: | python-packages
	$(PYTHON) -m abbuf.report $(BLOCKS:%=signoff/%.toml)

# the datasheet names the sign-off run and the schematic pass it is written from
datasheet: | python-packages
	$(PYTHON) -m abbuf.views datasheet --values build/signoff/lcdbuf/spec/values.csv \
		--report build/signoff/lcdbuf/report.json --schematic build/schematic/lcdbuf.values.csv --out doc/datasheet.md
	$(PYTHON) -m abbuf.views bias-datasheet --values build/signoff/lcdbias/spec/values.csv \
		--report build/signoff/lcdbias/report.json --schematic build/schematic/lcdbias.values.csv \
		--out doc/lcdbias-datasheet.md

# 500 offset samples at tt on the extracted netlist
mc-full: netlist benches layout
	signoff sim -j $(JOBS) signoff/lcdbuf.toml offset --samples 500

# one pytest worker a core; each test file stays on one worker, since its runs share folders and built models
unit: | python-packages
	$(PYTHON) -m pytest -q -n $(JOBS) --dist loadfile

test: unit oppoint ringcheck signoff

clean:
	rm -rf build
