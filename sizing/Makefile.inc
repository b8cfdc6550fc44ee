# sizing targets, included by the project's Makefile (run from the project's root)
#   make sizing        the sizing script's choice (sizing/lna_size.tcl, defaults), as name = value lines
#   make sizing-test   tests/sizing.test on tests/cases/sizing_*.case; fails when any test fails
#   make sizing-data   sizing/unit_device.sp rerun in ngspice, sizing/sg13_lv_nmos.tcl rewritten
#   make sizing-corner M1 under M2 in ngspice at each corner: the offsets lna_size's -dvgs2 and
#                      -dvdsat1 take (sizing/cascode_corner.tcl)
TCLSH ?= tclsh

.PHONY: sizing sizing-test sizing-data sizing-corner

sizing:
	$(TCLSH) sizing/lna_size.tcl

sizing-test:
	$(TCLSH) tests/sizing.test

sizing-data:
	$(TCLSH) sizing/unit_device.tcl

sizing-corner:
	$(TCLSH) sizing/cascode_corner.tcl
