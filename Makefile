# ------------------------------------------------------------------------------
# Makefile    Build, sign-off and tests of wigtone
# ------------------------------------------------------------------------------

PYTHON   ?= python3
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

export PYTHONPATH := $(CURDIR)/model

.PHONY: all main setup build layout extract pictures signoff check test seeds vref power forms crossings plots results rfmode clean

all: main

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

# Magic's netlist holds one device a finger; the folded one is what every
# configuration simulates. The drawn blocks' configurations name the folded
# netlist, so Magic's own is asked for with -D netlist= and kept apart.
extract: $(DRAWN:%=build/extracted/%_folded.spice)

build/extracted/%_folded.spice: build/gds/%.gds layout/merge_fingers.py
	signoff extract signoff/$*.toml $* -D netlist= --to build/extracted/fingers
	$(PYTHON) layout/merge_fingers.py build/extracted/fingers/$*.spice $@

pictures: layout
	$(KLAYOUT) -r layout/snapshot.py

# ------------------------------------------------------------------------------
# Main job
# ------------------------------------------------------------------------------

# the whole circuit at typical on its balance point: amplitude (amp_mv),
# frequency (f_mhz), LO swing (lo_mv) and power (power_mw)
main: build
	signoff sim signoff/wigtone.toml amp --corner tt --samples 0 --out build/signoff/main

# ------------------------------------------------------------------------------
# Sign-off
# ------------------------------------------------------------------------------

# Every configuration runs whole. SIGNOFF OPEN exits 0 and lists what is
# pending, so the open rows are printed after the verdicts. scripts/cputime.py
# samples the CPU time of every process of the run for the README's run table.
signoff: build
	@rm -f build/cputime.stop; \
	$(PYTHON) scripts/cputime.py build/cputime.csv build/cputime.stop & \
	status=0; \
	for config in $(CONFIGS); do \
		signoff run $$config || status=1; \
	done; \
	touch build/cputime.stop; wait; \
	echo "Pending (signoff/pending):"; \
	grep -v '^#' signoff/pending | sed '/^$$/d; s/^/  /'; \
	exit $$status

# ------------------------------------------------------------------------------
# Runs outside CI, recorded in the datasheet
# ------------------------------------------------------------------------------

SIM := signoff sim signoff/wigtone.toml

# the README's tables from the last whole sign-off run
results:
	$(PYTHON) scripts/results.py build/signoff/wigtone build/cputime.csv "$(RUN)"

# start-up with the seeded noise at 0.1, 1 and 10 times its level
seeds: build
	$(SIM) startup --corner tt --at seed_level=1n,10n,100n --out build/signoff/seeds

# amp at ff_hot behind a vref source of 1 mohm and of the harness's 50 ohm
vref: build
	$(SIM) amp --corner ff_hot --samples 0 --at vref_ohms=1m,50 --out build/signoff/vref

# supply power of each block at the balance point, at the three corners
power: build
	$(SIM) power --corner tt,ss_cold,ff_hot --samples 0 --out build/signoff/power

# load benches of the core and the bank on Magic's netlist of one device a
# finger and on the folded one, side by side
FORMS_OUT := build/forms

forms: build
	@for cell in $(DRAWN); do \
		signoff sim signoff/$$cell.toml load -j 2 --corner tt,ss_cold,ff_hot \
			--out $(FORMS_OUT)/$${cell}_folded || exit 1; \
		signoff sim signoff/$$cell.toml load -j 2 --corner tt,ss_cold,ff_hot -D netlist= \
			--out $(FORMS_OUT)/$${cell}_fingers || exit 1; \
	done
	$(PYTHON) scripts/forms.py $(FORMS_OUT)

# each block's shortest bench, amp and startup at the crossings
# (crossings/corners.toml); every run goes ahead after a failed one, and the
# target fails at the end
CROSSINGS := cold_high,hot_low,slow_hot,ss_bcs,ff_wcs
XSIM      := signoff sim -j 2 --corner $(CROSSINGS)

crossings: build
	@status=0; \
	$(XSIM) crossings/wt_core.toml load --out build/crossings/wt_core || status=1; \
	$(XSIM) crossings/wt_bank.toml load --out build/crossings/wt_bank || status=1; \
	$(XSIM) crossings/wigtone.toml bias buffer detector ota tank taps --out build/crossings/blocks || status=1; \
	$(XSIM) crossings/wigtone.toml amp --samples 0 --out build/crossings/amp || status=1; \
	$(XSIM) crossings/wigtone.toml startup --out build/crossings/startup || status=1; \
	exit $$status

# the datasheet's curves from the last whole sign-off run (doc/plots.py)
plots:
	$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) doc/plots.py build/signoff/wigtone

# one varactor slice, quasi-static against rfmode=1 in both instance forms
rfmode:
	$(PYTHON) scripts/tank_rf.py build/tank_rf

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

test: setup
	$(PYTHON) -m unittest discover -s tests -t . -v

check: test signoff

clean:
	rm -rf build spec
