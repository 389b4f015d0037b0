# lcdbuf layout: abbuf.layout writes the Magic script, Magic draws build/mag/lcdbuf.mag and the GDS
PYTHON ?= python3
SIZES ?= sizing/lcdbuf.sizes.toml
MAGIC_RC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

build/layout/lcdbuf.tcl: $(SIZES) abbuf/layout.py abbuf/netlist.py
	$(PYTHON) -m abbuf.layout --sizes $(SIZES) --out $@

# Magic exits 0 after most errors, so the old GDS is removed first and a missing one fails
build/gds/lcdbuf.gds: build/layout/lcdbuf.tcl
	rm -f $@ build/mag/lcdbuf.mag
	magic -dnull -noconsole -rcfile $(MAGIC_RC) $< > build/layout/magic.log 2>&1 < /dev/null \
		|| { tail -n 20 build/layout/magic.log; exit 1; }
	@test -s $@ && test -s build/mag/lcdbuf.mag \
		|| { tail -n 20 build/layout/magic.log; echo "magic wrote no $@ (build/layout/magic.log)"; exit 1; }

build/mag/lcdbuf.mag: build/gds/lcdbuf.gds
