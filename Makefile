# Thurn: a 5.9 GHz cascode LNA in IHP SG13G2. `make test` is the project's test command.
SIGNOFF ?= signoff
CONFIG  := signoff/thurn.toml
SIM      = $(SIGNOFF) sim $(CONFIG) $(1) --corner tt --samples 0

.PHONY: all sim test signoff clean centring crossings
all: sim

include sizing/Makefile.inc
include layout/Makefile.inc
include plots/Makefile.inc
include model/Makefile.inc

# The typical figures of the three main benches (tt, no mismatch samples), on the extraction
# of the core drawn whole, which make layout builds.
sim: layout
	$(call SIM,sp)
	$(call SIM,noise)
	$(call SIM,power)

# The sizing tests, the layouts, the rules script and rfregroup's tests, then the sign-off of every
# configuration in signoff/ (the LNA and each drawn block); only SIGNOFF PASS is signed off.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
test: sizing-test rules rfregroup-test model-test signoff

signoff: layout
	@status=0; for c in $(CONFIGS); do $(SIGNOFF) run $$c || status=1; done; exit $$status

clean:
	rm -rf build spec

# The centring study of Lg (board) and Ct (on chip) between the extraction's bounds (outside CI):
# benches/upper_bound.tcl on each bound at each point of sizing/centring.tcl's list, at tt, ss_hot,
# ss_cold and ff_cold, two runs at once; its table is build/centring/centring.txt.
centring: layout
	$(TCLSH) sizing/centring.tcl

# The crossings (outside CI): each block's bench and the LNA's sp, noise, power and enable benches
# once at each corner of crossings/corners.toml, on the extractions. Its output is doc/crossings.md's.
CROSSINGS := ff_hot_lv_bcs ff_hot_lv_wcs ss_cold_bcs ss_hot_hv_bcs ff_cold_wcs
crossings: layout
	@echo "# make crossings, $$(date -u +%Y-%m-%d), commit $$(git rev-parse --short HEAD)"
	@for c in $(CROSSINGS); do \
	  for b in sp noise power enable; do $(SIGNOFF) sim crossings/thurn_crossings.toml $$b --corner $$c --samples 0 | grep "^$$b "; done; \
	  $(SIGNOFF) sim crossings/lna_core_crossings.toml gate --corner $$c | grep '^gate '; \
	  $(SIGNOFF) sim crossings/lna_load_crossings.toml tank --corner $$c | grep '^tank '; \
	  $(SIGNOFF) sim crossings/lna_buf_crossings.toml gain --corner $$c | grep '^gain '; \
	  $(SIGNOFF) sim crossings/lna_bias_crossings.toml ref --corner $$c | grep '^ref '; \
	done
