# ==============================================================================
# Makefile  Seslog build, tests and sign-off
# ==============================================================================

PDK_ROOT ?= /opt/pdk
export PDK_ROOT

include mk/ctrl.mk
include mk/xschem.mk

.PHONY: all netlists transfer test signoff pending check clean

all: netlists

netlists: ctrl xschem

# main job: transfer curve at typical
transfer: netlists
	python3 scripts/transfer_table.py

test: netlists
	python3 -m pytest -q -p no:cacheprovider tests

signoff: netlists
	signoff run signoff/seslog.toml

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# the project's test command: build, unit tests, sign-off, open items
check: test signoff pending

clean:
	rm -rf build
