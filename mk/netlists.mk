# =============================================================================
#  mk/netlists.mk    Schematic netlists and the hdl21 venv
# =============================================================================

PYTHON ?= python3

HDL21_VENV   := build/venv-hdl21
HDL21_PYTHON := $(HDL21_VENV)/bin/python

# vlsir and vlsirtools are pinned with hdl21 because they write the SPICE text,
# and cells/*.spice must stay byte for byte the same
HDL21_PACKAGES := hdl21==7.0.0 ihp-hdl21==7.0.0 vlsir==7.0.0 vlsirtools==7.0.0

.PHONY: netlists check-netlists

# -----------------------------------------------------------------------------
#  Venv
# -----------------------------------------------------------------------------

$(HDL21_VENV)/.done:
	rm -rf $(HDL21_VENV)
	$(PYTHON) -m venv $(HDL21_VENV)
	$(HDL21_VENV)/bin/pip install --quiet --disable-pip-version-check $(HDL21_PACKAGES)
	touch $@

# -----------------------------------------------------------------------------
#  Netlists
# -----------------------------------------------------------------------------

netlists: $(HDL21_VENV)/.done
	$(HDL21_PYTHON) -m crest.netlists.write cells/

check-netlists: $(HDL21_VENV)/.done
	rm -rf build/netlists
	$(HDL21_PYTHON) -m crest.netlists.write build/netlists/
	diff -r cells build/netlists
