# lcdbuf Verilog-A model, compiled by OpenVAF for ngspice's osdi loader
OPENVAF ?= openvaf

.PHONY: va

va: build/va/lcdbuf.osdi

# a failed compile leaves no old model behind for the tests to load
build/va/lcdbuf.osdi: va/lcdbuf.va
	@mkdir -p $(@D)
	rm -f $@
	$(OPENVAF) $< -o $@
