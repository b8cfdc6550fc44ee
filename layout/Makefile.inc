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
