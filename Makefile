# ------------------------------------------------------------------------------
# Makefile  guestrail simulation, sign-off and tests
# ------------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
VENV    := .venv
CONFIG  := signoff/guestrail.toml

# The benches' post steps run python3, so the environment's interpreter serves
# them too.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: typ corners test deps pytest clean

# tools
deps: $(VENV)/installed

$(VENV)/installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# whole regulator at typical
typ: deps
	$(SIGNOFF) sim $(CONFIG) regulate --corner tt

# every bench at every corner, with the mismatch samples
corners: deps
	$(SIGNOFF) run $(CONFIG)

# what CI runs
test: deps
	$(SIGNOFF) run $(CONFIG)
	@echo "signoff/pending:"
	@cat signoff/pending
	$(VENV)/bin/python -m pytest -q tests

pytest: deps
	$(VENV)/bin/python -m pytest -q tests

clean:
	rm -rf build spec $(VENV)
