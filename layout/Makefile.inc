# Layout targets, included by the project's Makefile (run from the project's root).
#   make layout   each layout/NAME.tcl drawn by Magic with the kit's generators into build/gds/NAME.gds
# The script draws cell NAME (sizes from cells/NAME.spice through layout/sizes.tcl); this rule writes
# its GDS and adds the rppd marker that Magic leaves out (layout/extblock.py).
MAGIC    ?= magic
MAGICRC  ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
LAYOUTS  := $(patsubst layout/%.tcl,%,$(filter-out layout/sizes.tcl,$(wildcard layout/*.tcl)))

.PHONY: layout
layout: $(LAYOUTS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl layout/sizes.tcl layout/extblock.py cells/%.spice
	@mkdir -p build/layout/$* build/gds
	@rm -f build/layout/$*/$*.gds $@
	@echo "layout: drawing $* (log build/layout/$*/magic.log)"
	@cd build/layout/$* && printf '%s\n' \
	  'source $(CURDIR)/layout/sizes.tcl' \
	  'if {[catch {source $(CURDIR)/layout/$*.tcl} err]} { puts "LAYOUT FAILED: $$err"; quit -noprompt }' \
	  'load $*' 'gds write $*.gds' 'puts "LAYOUT WRITTEN"' 'quit -noprompt' \
	  | ROOT=$(CURDIR) $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) > magic.log 2>&1 || true
	@grep -q '^LAYOUT WRITTEN' build/layout/$*/magic.log && [ -s build/layout/$*/$*.gds ] \
	  || { grep -E 'LAYOUT FAILED|rror' build/layout/$*/magic.log | head -n 20; echo "layout: $* failed"; exit 1; }
	@$(PYTHON_EXE) layout/extblock.py build/layout/$*/$*.gds
	@cp build/layout/$*/$*.gds $@

# The core draws each block in the same session before placing them.
BLOCKS := lna_decap lna_core lna_load lna_buf lna_bias
build/gds/thurn_core.gds: $(BLOCKS:%=layout/%.tcl) $(BLOCKS:%=cells/%.spice)
build/extracted_own/thurn_core.spice: $(BLOCKS:%=cells/%.spice)

# The project's extraction of a block with RF transistors (signoff's extracted = "..."): Magic's
# capacitance on the drawn GDS, flattened as signoff's is, with each RF transistor written back
# as its schematic instance of ng fingers (layout/rfregroup.py).
#   make build/extracted_own/NAME.spice
OWN_EXTRACTED := lna_core lna_buf thurn_core
layout: $(OWN_EXTRACTED:%=build/extracted_own/%.spice)

build/extracted_own/%.spice: build/gds/%.gds cells/%.spice layout/rfregroup.py
	@mkdir -p build/extracted_own/$*
	@rm -f build/extracted_own/$*/flat.spice $@
	@cd build/extracted_own/$* && printf '%s\n' 'crashbackups stop' 'drc off' \
	  'gds read $(CURDIR)/$<' 'load $*' 'select top cell' 'flatten $*_flat' 'load $*_flat' \
	  'extract do local' 'ext2spice lvs' 'ext2spice hierarchy off' 'ext2spice subcircuit top on' \
	  'ext2spice cthresh 0' 'extract no resistance' 'extract do aliases' 'extract all' \
	  'ext2spice -o flat.spice' 'puts "EXTRACT WRITTEN"' 'quit -noprompt' \
	  | $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) > magic.log 2>&1 || true
	@grep -q '^EXTRACT WRITTEN' build/extracted_own/$*/magic.log && [ -s build/extracted_own/$*/flat.spice ] \
	  || { tail -n 20 build/extracted_own/$*/magic.log; echo "extract: $* failed"; exit 1; }
	@$(PYTHON_EXE) layout/rfregroup.py $* build/extracted_own/$*/flat.spice build/extracted_own/$*/$*_flat.ext cells/$*.spice $@

# The project's own measure of two kit rules (LU.b, wide-line space) on every drawn block, and its tests.
.PHONY: rules rules-test
rules: layout rules-test
	$(PYTHON_EXE) layout/rules.py $(LAYOUTS:%=build/gds/%.gds)

rules-test:
	$(PYTHON_EXE) tests/rules_test.py

# rfregroup's junction areas and its bound on a hand-written pair (tests/cases/rfregroup_*).
.PHONY: rfregroup-test
rfregroup-test:
	$(PYTHON_EXE) tests/rfregroup_test.py
