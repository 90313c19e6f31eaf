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

# The benches' post steps run python3, so the environment's interpreter serves
# them too.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: typ corners layout layout-png pex crossings model testmode datasheet test deps pytest clean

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
corners: deps layout
	$(SIGNOFF) run $(CONFIG)

# drawn core from the kit's generators, each block in a Magic of its own
layout:
	mkdir -p build/layout
	for block in ea ffwd driver core; do \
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

model testmode datasheet:
	@echo "make $@: not built yet, listed in signoff/pending" >&2
	@exit 1

# what CI runs
test: deps layout
	$(SIGNOFF) run $(CORE)
	$(SIGNOFF) run $(CONFIG)
	@echo "signoff/pending:"
	@cat signoff/pending
	$(VENV)/bin/python -m pytest -q tests

pytest: deps
	$(VENV)/bin/python -m pytest -q tests

clean:
	rm -rf build spec $(VENV)
