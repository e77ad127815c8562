# ==============================================================================
# plots.mk  Datasheet plots from sign-off bench runs
# ==============================================================================

.PHONY: plots

# runs transfer and ac at the three corners and wakeup at tt into build/plots
plots: netlists $(PYTHON_DEPS)
	$(PYTHON) scripts/plots.py
