# =============================================================================
#  Makefile    crest library: netlists, layouts, LEF, tests and sign-off
# =============================================================================

PYTHON ?= python3

# cells of this release that have a layout
CELLS := crest_inv_1 crest_inv_2 crest_tap_1 crest_fill_1 crest_fill_2 crest_fill_4 crest_c2_1

VENV          := build/venv
VENV_PYTHON   := $(VENV)/bin/python
KLAYOUT       := klayout==0.30.12
VENV_PACKAGES := $(KLAYOUT) pytest==9.2.0

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)

.PHONY: all layouts lef signoff test unit sizing split clean

all: signoff

include mk/netlists.mk

# ----------------------------------------------------------------------------
# Tool venv
# ----------------------------------------------------------------------------
$(VENV)/.done:
	@$(PYTHON) -c 'import sys; sys.exit(sys.version_info < (3, 11))' || \
	    { echo "make: $(PYTHON) is older than Python 3.11" >&2; exit 1; }
	rm -rf $(VENV)
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check $(VENV_PACKAGES)
	touch $@

# ----------------------------------------------------------------------------
# Layouts and LEF
# ----------------------------------------------------------------------------
build/gds/%.gds: sticks/%.stick cells/%.spice $(wildcard crest/*.py crest/layout/*.py) $(VENV)/.done
	$(VENV_PYTHON) -m crest.layout.generate $*

build/lef/%.lef: build/gds/%.gds
	$(VENV_PYTHON) -m crest.layout.lef $*

layouts: $(GDS)

lef: $(LEF)

# ----------------------------------------------------------------------------
# Sign-off
# ----------------------------------------------------------------------------
signoff: built-netlists layouts lef
	signoff run signoff/crest.toml

unit: $(VENV)/.done built-netlists layouts lef
	$(VENV_PYTHON) -m pytest -q -rxs tests

test: built-netlists unit
	signoff run signoff/crest.toml

# ----------------------------------------------------------------------------
# Sizing study and glitch split (not part of the test run)
# ----------------------------------------------------------------------------
sizing: $(VENV)/.done
	$(VENV_PYTHON) -m crest.sizing c2 --out build/sizing/c2

split: layouts
	signoff extract signoff/crest.toml crest_c2_1 crest_inv_1
	$(VENV_PYTHON) -m crest.sizing split-c2 --out build/sizing/split_c2

clean:
	rm -rf build/gds build/lef build/netlists build/signoff build/extracted build/sizing
