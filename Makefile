# Thurn: a 5.9 GHz cascode LNA in IHP SG13G2. `make test` is the project's test command.
SIGNOFF ?= signoff
CONFIG  := signoff/thurn.toml
SIM      = $(SIGNOFF) sim $(CONFIG) $(1) --corner tt --samples 0

.PHONY: all sim test signoff clean gate-bound crossings
all: sim

include sizing/Makefile.inc
include layout/Makefile.inc
include plots/Makefile.inc
include model/Makefile.inc

# The typical figures of the three main benches (schematic, tt, no mismatch samples).
sim:
	$(call SIM,sp)
	$(call SIM,noise)
	$(call SIM,power)

# The sizing tests, the layouts and the rules script, then the sign-off of every configuration
# in signoff/ (the LNA and each drawn block); only SIGNOFF PASS is signed off.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
test: sizing-test rules model-test signoff

signoff: layout
	@status=0; for c in $(CONFIGS); do $(SIGNOFF) run $$c || status=1; done; exit $$status

clean:
	rm -rf build spec

# The LNA on an upper bound of the RF transistors' gate charge (outside CI): the project's
# extraction of the core, M1 and M2 with the kit's pre-layout overlap and fringe estimate kept on top of
# Magic's capacitance (pre_layout=1), at Lg of 3.25 nH (the board's) and retuned, at tt, ss_hot, ss_cold.
GB := build/gate_bound
gate-bound: layout
	@mkdir -p $(GB)
	sed '/^xcore\./s/pre_layout=0/pre_layout=1/' build/extracted_own/thurn_core.spice > $(GB)/thurn_core.spice
	sed 's#build/extracted_own/thurn_core.spice#$(GB)/thurn_core.spice#; /^# A circuit slip/,$$d' $(CONFIG) > $(GB)/thurn_gate_bound.toml
	printf '[[bench]]\nname = "sp_lg"\ndeck = "$(GB)/sp.spice"\n' >> $(GB)/thurn_gate_bound.toml
	sed 's#benches/board.spice#$(GB)/board.spice#' benches/sp.spice > $(GB)/sp.spice
	@for lg in 3.25n 2.7n 2.6n; do \
	  sed "s/lg=[0-9.]*n cdc/lg=$$lg cdc/" benches/board.spice > $(GB)/board.spice; \
	  for c in tt ss_hot ss_cold; do echo "Lg $$lg: $$($(SIGNOFF) sim $(GB)/thurn_gate_bound.toml sp_lg --corner $$c --samples 0 | grep '^sp_lg ')"; done; \
	done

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
