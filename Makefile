# ==============================================================================
# Makefile  Seslog build, tests and sign-off
# ==============================================================================

PDK_ROOT ?= /opt/pdk
export PDK_ROOT

include mk/ctrl.mk
include mk/xschem.mk

.PHONY: all netlists model transfer test signoff pending check clean

all: netlists

# Python packages of the measurement code, the tests and the plot
PYTHON_DEPS := build/python-deps.stamp
$(PYTHON_DEPS): requirements.txt
	@mkdir -p build
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

netlists: ctrl xschem model

# Verilog-A model, compiled once here so parallel corners share one file; the
# model bench compiles through the same function when it finds none
model: build/model/seslog_model.osdi
build/model/seslog_model.osdi: model/seslog_model.va model/run_model.py
	python3 model/run_model.py --compile

# main job: transfer curve at typical
transfer: netlists $(PYTHON_DEPS)
	python3 scripts/transfer_table.py

test: netlists $(PYTHON_DEPS)
	python3 -m pytest -q -p no:cacheprovider tests

signoff: netlists $(PYTHON_DEPS)
	signoff run signoff/seslog.toml

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# the project's test command: build, unit tests, sign-off, open items
check: test signoff pending

clean:
	rm -rf build
