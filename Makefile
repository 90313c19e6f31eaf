# ------------------------------------------------------------------------------
# Makefile  guestrail simulation, layout, sign-off and tests
# ------------------------------------------------------------------------------

PYTHON  ?= python3
PYTHON_EXE ?= python3
SIGNOFF ?= signoff
MAGIC   ?= magic
VENV    := .venv
CONFIG  := signoff/guestrail.toml
CORE    := signoff/core.toml
RC      := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
TYPRUN  := build/signoff/guestrail.sim.regulate/spec/regulate/tt
TESTRUN := build/signoff/guestrail.sim.testmode/spec/testmode/tt
HDVLOG  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
DSRUNS  := build/datasheet
VALUES  ?= build/signoff/guestrail/spec/values.csv
RUN_NAME ?= the last sign-off run in build/signoff/guestrail

# The benches' post steps run python3, so the environment's interpreter serves
# them too.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: typ corners layout layout-png pex crossings flow model testmode datasheet test deps pytest clean

# tools
deps: $(VENV)/installed

$(VENV)/installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# whole regulator at typical, with a plot of VOUT
typ: deps
	$(SIGNOFF) sim $(CONFIG) regulate --corner tt
	$(VENV)/bin/python benches/plot_typ.py $(TYPRUN)/regulate.txt build/typ_vout.png

# every bench at every corner, with the mismatch samples
corners: deps layout flow
	$(SIGNOFF) run $(CONFIG)

# drawn core from the kit's generators, each block in a Magic of its own
layout:
	mkdir -p build/layout
	for block in ea ffwd driver limit core; do \
	    BLOCK=$$block $(MAGIC) -dnull -noconsole -rcfile $(RC) layout/build.tcl </dev/null >build/layout_$$block.log 2>&1 || exit 1; \
	    test -s build/layout/$$block.gds || { echo "layout: no GDS for $$block, see build/layout_$$block.log" >&2; exit 1; }; \
	done

# picture of the drawn core for the documents, with KLayout's Python
layout-png: layout
	$(PYTHON_EXE) layout/plot.py build/layout/core.gds doc/core_layout.png

# extracted core, then the transient and start-up benches on it
pex: deps layout
	$(SIGNOFF) extract $(CORE) core
	$(SIGNOFF) sim $(CONFIG) loadstep
	$(SIGNOFF) sim $(CONFIG) startup

# each block's shortest bench at the crossing corners, outside CI
crossings: deps
	bash crossings/run.sh

# sequencer through the stock OpenROAD flow, and its routed gates compiled
# for the testmode bench's co-simulation
flow:
	bash flow/run.sh build/flow
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s testmode_gates -o build/flow/testmode_gates.vvp \
	    $(HDVLOG)/primitives.v $(HDVLOG)/sky130_fd_sc_hd.v build/flow/guestrail_seq.gates.v benches/testmode_gates.sv

# error and noise model against the extracted core, at every corner
model: deps layout
	for corner in tt slow_cold fast_hot; do $(SIGNOFF) sim $(CONFIG) model --corner $$corner || exit 1; done

# production test on transistors at typical: a good part, then VREF at 1.10 V
# and VIN at 1.65 V. signoff's exit is not used here, because the VREF run is a
# listed miss in signoff/pending; each run's log must hold its SO bits.
testmode: deps layout flow
	-$(SIGNOFF) sim $(CONFIG) testmode --corner tt
	@for run in tt tt_vref_1.1 tt_vdd_1.65; do \
	    log=$(TESTRUN)/../$$run/run.log; \
	    grep -q 'SO bits' $$log && grep -q '^pass = [01]' $$log || { echo "testmode: no SO bits in $$log" >&2; exit 1; }; \
	    echo "$$run: $$(grep -h -o 'SO bits.*' $$log | tr -d '"')"; \
	    grep -h '^pass = ' $$log | sed 's/pass = 1/  verdict: pass/; s/pass = 0/  verdict: fail/'; \
	done
	@grep -q '^pass = 1' $(TESTRUN)/run.log || { echo "testmode: the good part does not read pass" >&2; exit 1; }

# datasheet curves at tt, the load step with and without the feed-forward path
# (schematic, from the study), then the tables of the last sign-off run
datasheet: deps layout
	$(SIGNOFF) sim $(CONFIG) loop psrr dropout startup window --corner tt --samples 0 --out $(DSRUNS)
	bash studies/ffwd_removed.sh
	$(VENV)/bin/python doc/datasheet.py --values $(VALUES) --runs $(DSRUNS)/spec \
	    --runs build/signoff/guestrail.sim.loadstep/spec --study build/studies/ffwd_removed \
	    --run-name "$(RUN_NAME)"

# what CI runs
test: deps layout flow
	$(SIGNOFF) run $(CORE)
	$(SIGNOFF) run $(CONFIG)
	@echo "signoff/pending:"
	@cat signoff/pending
	$(VENV)/bin/python -m pytest -q tests

pytest: deps
	$(VENV)/bin/python -m pytest -q tests

clean:
	rm -rf build spec $(VENV)
