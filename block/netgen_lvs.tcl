# Netgen: Magic's extraction of the merged GDS against the routed netlist plus our cells' SPICE.
# Run: netgen -batch source block/netgen_lvs.tcl   (env LAYOUT, CELLS, VERILOG, TOP, SETUP, REPORT)
set lay [readnet spice $::env(LAYOUT)]
set sch [readnet spice $::env(CELLS)]
readnet verilog $::env(VERILOG) $sch
lvs "$lay $::env(TOP)" "$sch $::env(TOP)" $::env(SETUP) $::env(REPORT) -json
