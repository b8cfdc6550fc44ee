# sizing targets, included by the project's Makefile (run from the project's root)
#   make sizing        the sizing script's choice (sizing/lna_size.tcl, defaults), as name = value lines
#   make sizing-test   tests/sizing.test on tests/cases/sizing_*.case; fails when any test fails
#   make sizing-data   sizing/unit_device.sp rerun in ngspice, sizing/sg13_lv_nmos.tcl rewritten
TCLSH ?= tclsh

.PHONY: sizing sizing-test sizing-data

sizing:
	$(TCLSH) sizing/lna_size.tcl

sizing-test:
	$(TCLSH) tests/sizing.test

sizing-data:
	$(TCLSH) sizing/unit_device.tcl
