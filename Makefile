# ==============================================================================
# Makefile    foygm benches, tests and sign-off
# ==============================================================================

PYTHON  ?= python3
VENV    := build/venv
CONFIG  := signoff/foygm.toml

.PHONY: setup test filter composite codestep cmstep core signoff clean

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------

$(VENV)/done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

setup: $(VENV)/done

# ------------------------------------------------------------------------------
# Tests of the measurement code
# ------------------------------------------------------------------------------

test: setup
	$(VENV)/bin/python -m pytest -q tests

# ------------------------------------------------------------------------------
# Whole filter at typical
# ------------------------------------------------------------------------------

filter: setup
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim $(CONFIG) ac thd noise power --corner tt --samples 0
	$(VENV)/bin/python scripts/response.py --corner tt --plot doc/response_tt.png

# ------------------------------------------------------------------------------
# Block characterisation, no sign-off rows
# ------------------------------------------------------------------------------

composite: setup
	signoff sim $(CONFIG) composite --corner tt
	signoff sim $(CONFIG) composite --corner ff_hot

codestep: setup
	signoff sim $(CONFIG) codestep --corner ss_cold

cmstep: setup
	signoff sim $(CONFIG) cmstep --corner tt
	signoff sim $(CONFIG) cmstep --corner ss_cold
	signoff sim $(CONFIG) cmstep --corner ff_hot

core: setup
	signoff sim $(CONFIG) core --corner tt --samples 0
	signoff sim $(CONFIG) core --corner ss_cold --samples 0
	signoff sim $(CONFIG) core --corner ff_hot --samples 0

# ------------------------------------------------------------------------------
# Sign-off
# ------------------------------------------------------------------------------

signoff: setup
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run $(CONFIG)

clean:
	rm -rf build
