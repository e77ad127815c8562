# ==============================================================================
# seslog_logcell_lef.tcl  Log cell abstract from the built GDS
# ==============================================================================

# Read
gds read seslog_logcell.gds
load seslog_logcell
select top cell

# Supply pins
# The drawing script makes plain ports, so the supplies get their use here
# for the level above.
foreach {name use} {VDD power VSS ground} {
    findlabel $name
    select area label
    port use $use
}

# Write
# -hide covers the inside with obstructions and leaves only the pins open.
lef write seslog_logcell.lef -hide
quit -noprompt
