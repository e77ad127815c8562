# ==============================================================================
# ctrl.mk  Control decoder netlist and SPICE view
# ==============================================================================

CTRL_OUT       ?= build/ctrl
PYTHON         ?= python3
CTRL_RTL       := rtl/seslog_ctrl.sv
CTRL_SYNTH     := scripts/ctrl/synth.tcl
CTRL_DONT_USE  := scripts/ctrl/dont_use.txt
CTRL_GENERATOR := scripts/ctrl/spice_view.py
CTRL_LIBERTY   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CTRL_KIT_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: ctrl
ctrl: $(CTRL_OUT)/seslog_ctrl.spice

# Synthesis
# TMPDIR is set to /tmp for yosys because abc hangs when TERM is unset or
# dumb and TMPDIR is a long path.
$(CTRL_OUT)/seslog_ctrl.v $(CTRL_OUT)/seslog_ctrl.json &: $(CTRL_RTL) $(CTRL_SYNTH) $(CTRL_DONT_USE) $(CTRL_LIBERTY)
	@mkdir -p $(CTRL_OUT)
	TMPDIR=/tmp CTRL_OUT=$(CTRL_OUT) yosys -q -l $(CTRL_OUT)/synth.log -c $(CTRL_SYNTH)

# SPICE view
$(CTRL_OUT)/seslog_ctrl.spice: $(CTRL_OUT)/seslog_ctrl.json $(CTRL_GENERATOR) $(CTRL_KIT_SPICE) $(PYTHON_DEPS)
	$(PYTHON) $(CTRL_GENERATOR) --json $< --kit-spice $(CTRL_KIT_SPICE) --output $@
