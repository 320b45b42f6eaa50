# ------------------------------------------------------------------------------
# Makefile    Build, sign-off and tests of wigtone
# ------------------------------------------------------------------------------

PYTHON   ?= python3
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

export PYTHONPATH := $(CURDIR)/model

.PHONY: all setup build signoff check test clean

all: signoff

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

setup:
	@scripts/setup

build: setup
	@mkdir -p build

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
