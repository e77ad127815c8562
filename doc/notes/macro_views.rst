Macro symbol and log cell abstract
==================================

The first xschem symbol of the macro, netlisted from a scratch schematic that places it, gave the
right instance line but also an empty ``.subckt seslog`` with the eight pins and no devices, because
xschem writes a subcircuit for every symbol of type subcircuit, from its schematic or, with no
seslog.sch beside it, from the pins alone. A netlist that also reads
spice/seslog.spice would then hold two definitions of seslog. The symbol now carries
``default_schematic=ignore``, so only the instance line is written and the subcircuit comes from the
hand-written top level. The same scratch schematic exited with status 10 while its nets were bare
labels, since xschem counts an undriven net as an error. With port symbols on the nets it exits with 0.

The LEF of the log cell is written by a second Magic run that reads the built GDS back. The layout
script makes plain ports, so the supplies are given their use there. ``port use power`` alone
printed "Box must be present" and left VDD without a use, because the port command acts on the
selected label. Each supply's label is found and selected first (``findlabel``, ``select area
label``), and the make rule fails on that message.
