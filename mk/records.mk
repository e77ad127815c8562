# ==============================================================================
# records.mk  Long records, run outside CI
# ==============================================================================

RECORDS_JOBS ?= 3

.PHONY: wide envelope

# transfer from 1 nA to 10 uA at the corners and crossings; writes doc/wide_table.rst
wide: netlists $(PYTHON_DEPS)
	$(PYTHON) scripts/wide_record.py --jobs $(RECORDS_JOBS)

# one second of a stepped envelope on the model fitted at tt; writes doc/envelope_table.rst
envelope: netlists $(PYTHON_DEPS)
	$(PYTHON) scripts/envelope_record.py --jobs $(RECORDS_JOBS)
