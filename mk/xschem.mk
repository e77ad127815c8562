# ==============================================================================
# xschem.mk  Analog leaf cell netlists from the xschem schematics
# ==============================================================================

XSCHEM_OUT   ?= build/xschem
XSCHEM_CELLS := seslog_logcell seslog_inmirror seslog_outstage seslog_bias seslog_start seslog_por seslog_hold
XSCHEM_RC    := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM_TCL   := set undo_type memory; set top_is_subckt 1; set lvs_netlist 0

.PHONY: xschem
xschem: $(XSCHEM_CELLS:%=$(XSCHEM_OUT)/%.spice)

# Subcircuit netlists
# $HOME/.xschem is made first because xschem exits with status 1 and writes
# nothing when HOME names a folder that does not exist. A missing symbol still
# exits with 0 and only leaves an "IS MISSING" comment, so that is checked.
$(XSCHEM_OUT)/%.spice: xschem/%.sch xschem/%.sym $(XSCHEM_RC)
	@mkdir -p $(HOME)/.xschem $(XSCHEM_OUT)
	@rm -f $@
	xschem -n -s -q -x --tcl '$(XSCHEM_TCL)' --rcfile $(XSCHEM_RC) \
		-o $(XSCHEM_OUT) -N $*.spice $<
	@test -s $@ || { echo "xschem wrote no netlist for $*" >&2; exit 1; }
	@! grep -n 'IS MISSING' $@ >&2 || { rm -f $@; exit 1; }
