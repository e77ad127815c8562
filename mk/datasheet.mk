# ==============================================================================
# datasheet.mk  Worst-figure table of the datasheet
# ==============================================================================

.PHONY: datasheet-rows

# reads the reports of the last sign-off runs and runs nothing itself
datasheet-rows: $(PYTHON_DEPS)
	$(PYTHON) scripts/datasheet_rows.py
