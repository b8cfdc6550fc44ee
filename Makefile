# Thurn: a 5.9 GHz cascode LNA in IHP SG13G2. `make test` is the project's test command.
SIGNOFF ?= signoff
CONFIG  := signoff/thurn.toml
SIM      = $(SIGNOFF) sim $(CONFIG) $(1) --corner tt --samples 0

.PHONY: all sim test signoff clean
all: sim

include sizing/Makefile.inc
include layout/Makefile.inc

# The typical figures of the three main benches (schematic, tt, no mismatch samples).
sim:
	$(call SIM,sp)
	$(call SIM,noise)
	$(call SIM,power)

# The sizing tests, the layouts and the rules script, then the sign-off of every configuration
# in signoff/ (the LNA and each drawn block); only SIGNOFF PASS is signed off.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
test: sizing-test rules signoff

signoff: layout
	@status=0; for c in $(CONFIGS); do $(SIGNOFF) run $$c || status=1; done; exit $$status

clean:
	rm -rf build spec
