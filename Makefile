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

# The sizing tests, then the whole sign-off; only SIGNOFF PASS is signed off.
test: sizing-test signoff

signoff:
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build spec
