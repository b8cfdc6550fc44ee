# Verilog-A model targets, included by the project's Makefile (run from the project's root).
#   make model        compiles model/thurn_lna.va with openvaf into build/model/thurn_lna.osdi
#   make model-test   tests/model.test: the fits, the IIP3 measurement and the lowgain pin on
#                     hand-worked cases
# The model bench (tclsh model/model_bench.tcl) runs under signoff and compiles its own copy.
OPENVAF ?= /usr/local/bin/openvaf
TCLSH ?= tclsh

.PHONY: model model-test

model: build/model/thurn_lna.osdi

build/model/thurn_lna.osdi: model/thurn_lna.va
	@mkdir -p $(dir $@)
	$(OPENVAF) $< -o $@

model-test:
	$(TCLSH) tests/model.test
