# =============================================================================
#  mk/netlists.mk    Schematic netlists by the hdl21 path or the fallback
# =============================================================================

# auto takes hdl21 where its venv can be built; hdl21 or fallback forces one
NETLIST_PATH ?= auto
# a Python for the hdl21 venv; empty searches python3.12 and python3.11 on PATH
HDL21_PYTHON ?=

HDL21_VENV     := build/venv-hdl21
HDL21_PACKAGES := hdl21==7.0.0 ihp-hdl21==7.0.0 vlsir==7.0.0 vlsirtools==7.0.0 $(KLAYOUT)

.PHONY: netlists built-netlists

ifeq ($(filter $(NETLIST_PATH),auto hdl21 fallback),)
$(error NETLIST_PATH is $(NETLIST_PATH); it must be auto, hdl21 or fallback)
endif

# -----------------------------------------------------------------------------
#  hdl21 venv
# -----------------------------------------------------------------------------

# A failed attempt is kept in the state file and not retried on every run.
# Remove build/venv-hdl21 to try again.
$(HDL21_VENV)/state: mk/hdl21-venv.sh
	mk/hdl21-venv.sh $(HDL21_VENV) "$(HDL21_PYTHON)" $(HDL21_PACKAGES)

# -----------------------------------------------------------------------------
#  Netlists
# -----------------------------------------------------------------------------

# Written afresh on every run, because signoff's rebuilt check holds cells/
# to build/netlists/ and the path may change between runs.
built-netlists: $(VENV)/.done $(if $(filter fallback,$(NETLIST_PATH)),,$(HDL21_VENV)/state)
	@rm -rf build/netlists
	@if [ "$(NETLIST_PATH)" = fallback ]; then \
	    echo "netlists: klayout.db fallback, as NETLIST_PATH=fallback asks"; \
	    $(VENV_PYTHON) -m crest.netlists.write --path fallback build/netlists; \
	elif [ "$$(cat $(HDL21_VENV)/state)" = ready ]; then \
	    $(HDL21_VENV)/env/bin/python -m crest.netlists.write --path hdl21 build/netlists; \
	elif [ "$(NETLIST_PATH)" = hdl21 ]; then \
	    echo "netlists: NETLIST_PATH=hdl21, but $$(cat $(HDL21_VENV)/state)" >&2; exit 1; \
	else \
	    echo "netlists: klayout.db fallback, because $$(cat $(HDL21_VENV)/state)"; \
	    $(VENV_PYTHON) -m crest.netlists.write --path fallback build/netlists; \
	fi

netlists: built-netlists
	rm -f cells/*.spice
	cp build/netlists/*.spice cells/
