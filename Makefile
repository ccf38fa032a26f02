# ----------------------------------------------------------------------------
# Makefile  Builds the su130 library and runs its sign-off
# ----------------------------------------------------------------------------

PYTHON_BASE ?= python3.11
VENV        ?= .venv
PYTHON      := $(VENV)/bin/python
INSTALLED   := $(VENV)/installed

# The copy's own sources come first, so that a fault planted in a copy of
# the project is built from the copy and not from the editable install.
RUN         := PYTHONPATH=$(CURDIR)/src $(PYTHON)
SIGNOFF     ?= signoff

CELLS       := su_inv_1 su_dlxtp_1 su_dlclkp_1 su_sdlclkp_1
SOURCES     := $(wildcard src/su130/*.py src/su130/cells/*.py)
GDS         := $(CELLS:%=build/gds/%.gds)
LEF         := $(CELLS:%=build/lef/%.lef)

.PHONY: all gds lef views primitives check signoff test pending clean

all: gds lef primitives

# ----------------------------------------------------------------------------
# environment
# ----------------------------------------------------------------------------

$(INSTALLED): pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --no-cache-dir --quiet -e .
	touch $@

# ----------------------------------------------------------------------------
# cells and views
# ----------------------------------------------------------------------------

gds: $(GDS)

$(GDS) &: $(SOURCES) $(INSTALLED)
	$(RUN) -m su130.build build/gds $(CELLS)

lef: $(LEF)

$(LEF) &: $(GDS) src/su130/lef.py
	$(RUN) -m su130.lef build/gds build/lef

# Refresh the committed views after a layout change.
views: lef
	cp $(LEF) lef/

primitives: build/primitives/prim_inverter.gds

build/primitives/prim_inverter.gds: src/su130/primitives.py $(INSTALLED)
	$(RUN) -m su130.primitives build/primitives

# ----------------------------------------------------------------------------
# checks
# ----------------------------------------------------------------------------

check: all test signoff pending

signoff: all
	$(SIGNOFF) run signoff/primitives.toml
	$(SIGNOFF) run signoff/su130.toml

test: $(INSTALLED)
	$(RUN) -m pytest -q

pending:
	@echo "signoff/pending:"
	@grep -v -E '^\s*(#|$$)' signoff/pending

clean:
	rm -rf build
