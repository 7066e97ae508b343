# =============================================================================
# Makefile  Build, test and sign off vco_adc
# =============================================================================

PYTHON   ?= python3
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PACKAGES := numpy scipy matplotlib pytest

.PHONY: all deps build test signoff convert convert-typ check clean

all: build

# -----------------------------------------------------------------------------
# Tools and packages
# -----------------------------------------------------------------------------

deps:
	apt-get update -qq
	DEBIAN_FRONTEND=noninteractive apt-get install -y -qq make patch rsync
	$(PYTHON) -m pip install --no-cache-dir --disable-pip-version-check -q $(PACKAGES)

# -----------------------------------------------------------------------------
# Build
# -----------------------------------------------------------------------------

# The circuits are hand-written SPICE and need no compiling; the build checks
# that every block and bench deck is in place.
build:
	@for file in spice/bias.spice spice/regulator.spice spice/v2i.spice spice/ring.spice \
	    spice/taps.spice spice/core.spice spice/vco_adc.spice; do \
	    test -s $$file || { echo "missing $$file"; exit 1; }; done
	@echo "build: netlists in place"

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q

signoff: build
	@mkdir -p build
	@status=0; for config in $(CONFIGS); do \
	    signoff run $$config | tee build/$$(basename $$config .toml).signoff.log; \
	    tail -n 1 build/$$(basename $$config .toml).signoff.log | grep -qE '^SIGNOFF (PASS|OPEN)( |$$)' || status=1; \
	done; exit $$status

# The whole-converter transient, outside the sign-off because its three
# corners do not fit the CPU budget. convert runs every corner of its rows,
# convert-typ the typical corner alone.
convert: build
	signoff sim records/vco_adc.toml convert --out build/signoff/convert

convert-typ: build
	signoff sim records/vco_adc.toml convert --corner typ --out build/signoff/convert_typ

check: deps build test
	@mkdir -p build
	@$(MAKE) --no-print-directory signoff; status=$$?; \
	    echo "== signoff/pending"; cat signoff/pending; \
	    echo "== CPU time of each bench"; $(PYTHON) -m measure.runtime build/signoff; \
	    exit $$status

clean:
	rm -rf build
