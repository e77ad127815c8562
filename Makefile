# ==============================================================================
# Makefile  Seslog build, tests and sign-off
# ==============================================================================

PDK_ROOT ?= /opt/pdk
export PDK_ROOT

# Python environment of the build; the sign-off's post scripts find it first on PATH
VENV   := build/venv
PYTHON := $(VENV)/bin/python3
PYTHON_DEPS := $(VENV)/requirements.stamp
export PATH := $(abspath $(VENV))/bin:$(PATH)

include mk/ctrl.mk
include mk/xschem.mk
include mk/layout.mk
include mk/records.mk
include mk/plots.mk
include mk/datasheet.mk

.PHONY: all netlists layout model transfer crossings test signoff pending check clean

all: netlists

# Python packages of the measurement code, the model fit, the tests and the plot
$(PYTHON_DEPS): requirements.txt
	@mkdir -p build
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

netlists: ctrl xschem layout model

# Verilog-A model, compiled once here so parallel corners share one file; the
# model bench compiles through the same function when it finds none
model: build/model/seslog_model.osdi
build/model/seslog_model.osdi: model/seslog_model.va model/run_model.py $(PYTHON_DEPS)
	$(PYTHON) model/run_model.py --compile

# main job: transfer curve at typical
transfer: netlists $(PYTHON_DEPS)
	$(PYTHON) scripts/transfer_table.py

# shortest benches at the corner crossings, outside CI; writes doc/crossings_table.rst
crossings: netlists $(PYTHON_DEPS)
	$(PYTHON) scripts/crossings.py

test: netlists $(PYTHON_DEPS)
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# every configuration in signoff/, the drawn log cell first
signoff: netlists $(PYTHON_DEPS)
	signoff run signoff/seslog_logcell.toml
	signoff run signoff/seslog.toml

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# the project's test command: build, unit tests, sign-off, open items
check: test signoff pending

clean:
	rm -rf build
