# ==============================================================================
# layout.mk  Log cell GDS and LEF from the Magic scripts
# ==============================================================================

LAYOUT_OUT  ?= build/layout
LAYOUT_RC   := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_TCL  := layout/seslog_logcell.tcl
LAYOUT_LEF  := layout/seslog_logcell_lef.tcl

.PHONY: layout layout-png
layout: $(LAYOUT_OUT)/seslog_logcell.gds $(LAYOUT_OUT)/seslog_logcell.lef

# Magic runs inside the output folder, so that nothing it leaves behind lands
# in the tree. It exits with 0 after a script error, so the GDS is checked.
$(LAYOUT_OUT)/seslog_logcell.gds: $(LAYOUT_TCL) mk/layout.mk
	@mkdir -p $(LAYOUT_OUT)
	@rm -f $@
	cd $(LAYOUT_OUT) && magic -dnull -noconsole -rcfile $(LAYOUT_RC) \
		$(CURDIR)/$(LAYOUT_TCL) > magic.log 2>&1 < /dev/null
	@test -s $@ || { echo "Magic wrote no GDS; see $(LAYOUT_OUT)/magic.log" >&2; exit 1; }
	@! grep -n '^Error\|invalid command\|can.t read' $(LAYOUT_OUT)/magic.log >&2 || { rm -f $@; exit 1; }

# Abstract, read back from the GDS so that it is true of what was written
$(LAYOUT_OUT)/seslog_logcell.lef: $(LAYOUT_OUT)/seslog_logcell.gds $(LAYOUT_LEF) mk/layout.mk
	@rm -f $@
	cd $(LAYOUT_OUT) && magic -dnull -noconsole -rcfile $(LAYOUT_RC) \
		$(CURDIR)/$(LAYOUT_LEF) > magic_lef.log 2>&1 < /dev/null
	@test -s $@ || { echo "Magic wrote no LEF; see $(LAYOUT_OUT)/magic_lef.log" >&2; exit 1; }
	@! grep -n '^Error\|invalid command\|can.t read\|must be present' $(LAYOUT_OUT)/magic_lef.log >&2 || { rm -f $@; exit 1; }
	@grep -q '^END seslog_logcell' $@ || { echo "$@ is cut short" >&2; rm -f $@; exit 1; }

# picture for the documentation, from the built GDS
layout-png: $(LAYOUT_OUT)/seslog_logcell.gds layout/plot_layout.py
	klayout -zz -r layout/plot_layout.py \
		-rd gds=$(LAYOUT_OUT)/seslog_logcell.gds -rd png=doc/layout_logcell.png
