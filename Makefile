# ------------------------------------------------------------------------------
# Makefile    Build, sign-off and tests of wigtone
# ------------------------------------------------------------------------------

PYTHON   ?= python3
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

export PYTHONPATH := $(CURDIR)/model

.PHONY: all setup build layout extract pictures signoff check test clean

all: signoff

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

setup:
	@scripts/setup

build: setup layout extract

# ------------------------------------------------------------------------------
# Layout and extraction
# ------------------------------------------------------------------------------

DRAWN    := wt_core wt_bank
KLAYOUT  := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py layout/draw.py ip/%.sp
	@mkdir -p build/gds
	$(KLAYOUT) -r layout/$*.py

# Magic's netlist holds one device a finger; the folded one is what the
# whole-circuit benches simulate.
extract: $(DRAWN:%=build/extracted/%_folded.spice)

build/extracted/%_folded.spice: build/gds/%.gds layout/merge_fingers.py
	signoff extract signoff/$*.toml $*
	$(PYTHON) layout/merge_fingers.py build/extracted/$*.spice $@

pictures: layout
	$(KLAYOUT) -r layout/snapshot.py

# ------------------------------------------------------------------------------
# Sign-off
# ------------------------------------------------------------------------------

# Every configuration runs whole. SIGNOFF OPEN exits 0 and lists what is
# pending, so the open rows are printed after the verdicts.
signoff: build
	@status=0; \
	for config in $(CONFIGS); do \
		signoff run $$config || status=1; \
	done; \
	echo "Pending (signoff/pending):"; \
	grep -v '^#' signoff/pending | sed '/^$$/d; s/^/  /'; \
	exit $$status

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

test: setup
	$(PYTHON) -m unittest discover -s tests -t . -v

check: test signoff

clean:
	rm -rf build spec
