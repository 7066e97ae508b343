# =============================================================================
# Makefile  Build, test and sign off vco_adc
# =============================================================================

PYTHON   ?= python3
PACKAGES := numpy scipy matplotlib pytest

.PHONY: all deps build test signoff convert-late budget margins check clean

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

# The circuits are hand-written SPICE and need no compiling. The build draws
# the core and checks that every block and bench deck is in place.
build: layout
	@for file in spice/bias.spice spice/regulator.spice spice/v2i.spice spice/ring.spice \
	    spice/taps.spice spice/core.spice spice/vco_adc.spice; do \
	    test -s $$file || { echo "missing $$file"; exit 1; }; done
	@echo "build: netlists in place"

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q

# The core's configuration runs beside the converter's on one core of its
# own, in the time the converter's long transients leave the other cores idle.
CORES ?= $(shell nproc)

signoff: build
	@mkdir -p build
	@signoff run signoff/core.toml -j 1 > build/core.signoff.log 2>&1 & core=$$!; \
	    signoff run signoff/vco_adc.toml -j $$(( $(CORES) > 2 ? $(CORES) - 1 : 1 )) \
	        | tee build/vco_adc.signoff.log; \
	    wait $$core; cat build/core.signoff.log; status=0; \
	    for config in core vco_adc; do \
	        tail -n 1 build/$$config.signoff.log | grep -qE '^SIGNOFF (PASS|OPEN)( |$$)' || status=1; \
	    done; exit $$status

# The whole-converter bench with every window opened twice as late, at the
# slowest corner, about 100 CPU-minutes.
convert-late: build
	signoff sim records/vco_adc.toml convert --corner slow_cold --out build/signoff/convert_late

# Saturation margins of the mirror devices at every corner.
margins: build
	signoff sim records/margins.toml margins --out build/signoff/margins

# Offset budget from the kit's mismatch coefficients, written into doc/.
budget: build
	signoff sim records/budget.toml budget --corner typ --out build/signoff/budget
	cp build/signoff/budget/spec/budget/typ/budget.rst doc/offset_budget.rst

check: deps build test
	@mkdir -p build
	@$(MAKE) --no-print-directory signoff; status=$$?; \
	    echo "== signoff/pending"; cat signoff/pending; \
	    echo "== CPU time of each bench"; $(PYTHON) -m measure.runtime build/signoff; \
	    exit $$status

clean:
	rm -rf build

# -----------------------------------------------------------------------------
# Records outside the sign-off
# -----------------------------------------------------------------------------

.PHONY: mismatch coupling crossings settled

RECORD_CORES ?= 2

# offset samples at slow_cold and fast_hot, about an hour of CPU
mismatch: build
	signoff sim records/mismatch.toml offset -j $(RECORD_CORES) --out build/signoff/mismatch

# ring pull at typ, about 15 CPU-minutes
coupling: build
	signoff sim records/coupling.toml coupling --out build/signoff/coupling

# DC windows opened twice as late (late = 2) against the sign-off's own: tuning,
# supply and core at slow_cold and typ, offset at typ on its first
# SETTLED_SAMPLES mismatch samples, about 75 CPU-minutes
SETTLED_SAMPLES ?= 5
SETTLED_LIMITS  := signoff/vco_adc.limits.toml signoff/core.limits.toml
SETTLED_OUT     ?= build/signoff/settled

settled: build
	signoff sim records/settled.toml tuning supply --corner slow_cold,typ -j $(RECORD_CORES) \
	    --out $(SETTLED_OUT)/dc
	signoff sim records/settled.toml tuning supply --corner slow_cold,typ --at late=2 \
	    -j $(RECORD_CORES) --out $(SETTLED_OUT)/dc_late
	signoff sim records/settled.toml offset --corner typ --samples $(SETTLED_SAMPLES) \
	    -j $(RECORD_CORES) --out $(SETTLED_OUT)/offset
	signoff sim records/settled.toml offset --corner typ --samples $(SETTLED_SAMPLES) --at late=2 \
	    -j $(RECORD_CORES) --out $(SETTLED_OUT)/offset_late
	signoff sim records/settled_core.toml core --corner slow_cold,typ -j $(RECORD_CORES) \
	    --out $(SETTLED_OUT)/core
	signoff sim records/settled_core.toml core --corner slow_cold,typ --at late=2 \
	    -j $(RECORD_CORES) --out $(SETTLED_OUT)/core_late
	@status=0; for part in dc offset core; do \
	    $(PYTHON) -m measure.moved $(SETTLED_OUT)/$$part $(SETTLED_OUT)/$${part}_late $(SETTLED_LIMITS) || status=1; \
	done; exit $$status

# shortest bench of each block at the four crossings, about 75 CPU-minutes
crossings: build
	signoff sim records/crossings.toml startup stability tuning supply powerdown \
	    -j $(RECORD_CORES) --out build/signoff/crossings

# -----------------------------------------------------------------------------
# Logic
# -----------------------------------------------------------------------------

.PHONY: logic logic-gates

MODEL   ?= model/vco_model.sv
LIBERTY := $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# decimator bench around the VCO model and the reset test, in Icarus
logic:
	$(PYTHON) -m measure.logic --model $(MODEL) --out build/rtl

# the same on a Yosys netlist of kit cells, with the kit's cell models
logic-gates:
	@mkdir -p build/gates
	yosys -q -l build/gates/yosys.log -p "read_liberty -lib $(LIBERTY); read_slang rtl/decimator.sv; \
	    synth -top decimator -flatten; dfflibmap -liberty $(LIBERTY); abc -liberty $(LIBERTY); \
	    opt_clean; write_verilog -noattr build/gates/decimator.v"
	$(PYTHON) -m measure.logic --model $(MODEL) --decimator build/gates/decimator.v --out build/gates

# -----------------------------------------------------------------------------
# Decimator flow
# -----------------------------------------------------------------------------

.PHONY: flow netlist

# OpenROAD flow of rtl/decimator.sv in build/flow, slack, violations and power
flow:
	$(PYTHON) flow/run.py build/flow

# gate netlist of the routed decimator and its typical power, both committed
netlist: flow
	cp build/flow/decimator.spice spice/decimator.spice
	cp build/flow/decimator_power.toml flow/decimator_power.toml

# -----------------------------------------------------------------------------
# Layout
# -----------------------------------------------------------------------------

.PHONY: layout

MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

# Magic runs in build/layout, where it may leave its own files, and reads no
# console, so that a script error ends the run instead of waiting for input.
layout:
	@mkdir -p build/layout
	@rm -f build/layout/core.gds
	cd build/layout && PYTHON_EXE=$(PYTHON_EXE) magic -dnull -noconsole -rcfile $(MAGICRC) \
	    $(CURDIR)/layout/core.tcl < /dev/null > magic.log 2>&1
	@test -s build/layout/core.gds || { tail -n 20 build/layout/magic.log; exit 1; }
	@grep '^core:' build/layout/magic.log

# PNG of the drawn core for the documents (doc/core_layout.png)
.PHONY: plot
plot: layout
	$(PYTHON_EXE) layout/plot.py build/layout/core.gds doc/core_layout.png
