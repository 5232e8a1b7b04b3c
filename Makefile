# ==============================================================================
# Makefile    foygm benches, tests and sign-off
# ==============================================================================

PYTHON  ?= python3
VENV    := build/venv
CONFIG  := signoff/foygm.toml

.PHONY: setup test model linearity filter composite codestep cmstep sweep drift-plot sequencer layout layout-png core flow signoff clean

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------

$(VENV)/done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

setup: $(VENV)/done

# ------------------------------------------------------------------------------
# Behavioural model
# ------------------------------------------------------------------------------

build/models/foygm.osdi: models/foygm.va
	mkdir -p build/models
	openvaf $< -o $@

model: build/models/foygm.osdi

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
	$(VENV)/bin/python scripts/response.py --corner tt --run "make filter" --plot doc/response_tt.png

# ------------------------------------------------------------------------------
# Block characterisation, no sign-off rows
# ------------------------------------------------------------------------------

composite: setup
	signoff sim $(CONFIG) composite --corner tt
	signoff sim $(CONFIG) composite --corner ff_hot

codestep: setup
	signoff sim $(CONFIG) codestep --corner tt,ss_cold,ff_hot

cmstep: setup
	signoff sim $(CONFIG) cmstep --corner tt
	signoff sim $(CONFIG) cmstep --corner ss_cold
	signoff sim $(CONFIG) cmstep --corner ff_hot

# ------------------------------------------------------------------------------
# Test sequencer: Icarus reset test and the bench around the model
# ------------------------------------------------------------------------------

sequencer: setup model
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim $(CONFIG) sequencer --corner tt

# ------------------------------------------------------------------------------
# Datasheet curves
# ------------------------------------------------------------------------------

# THD and noise at every code on transistors, tt
sweep: setup
	rm -rf build/sweep
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim $(CONFIG) noisesweep --corner tt --out build/sweep/noise
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim $(CONFIG) thdsweep --corner tt --out build/sweep/thd
	$(VENV)/bin/python scripts/code_plot.py --noise build/sweep/noise/spec/noisesweep/tt \
		--thd build/sweep/thd/spec/thdsweep/tt --run "make sweep" --plot doc/thd_noise_code.png

# top-code drift from the last whole sign-off run (make signoff)
drift-plot: setup
	$(VENV)/bin/python scripts/drift_plot.py build/signoff/foygm/spec/values.csv \
		--run "$(RUN)" --plot doc/drift.png

# ------------------------------------------------------------------------------
# Model over input level and code, no sign-off rows
# ------------------------------------------------------------------------------

linearity: setup model
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH $(VENV)/bin/python scripts/linearity.py

# ------------------------------------------------------------------------------
# Drawn core
# ------------------------------------------------------------------------------

MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout:
	rm -rf build/layout
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/core.tcl < /dev/null > build/layout/magic.log 2>&1 || (tail -20 build/layout/magic.log; exit 1)
	test -s build/layout/gm_composite.gds -a -s build/layout/cmfb_detector.gds || (tail -20 build/layout/magic.log; exit 1)
	tail -1 build/layout/magic.log

layout-png: layout
	$(PYTHON_EXE) scripts/core_layout.py build/layout/gm_composite.gds doc/core_layout.png

core: layout
	signoff run signoff/foygm_core.toml --only drc,lvs,pex
	signoff extract signoff/foygm_core.toml gm_composite cmfb_detector

# ------------------------------------------------------------------------------
# Test sequencer through the OpenROAD flow
# ------------------------------------------------------------------------------

flow:
	$(PYTHON) benches/flow.py

# ------------------------------------------------------------------------------
# Sign-off
# ------------------------------------------------------------------------------

signoff: setup model
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run $(CONFIG)

clean:
	rm -rf build
