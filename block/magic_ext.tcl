# Magic: LVS netlist of the merged block GDS (env GDS, TOP, OUT); run in a scratch folder, the .ext
# files land in the current folder.  Ports come from the GDS pin labels, so this reads GDS, not LEF.
drc off
gds read $::env(GDS)
load $::env(TOP)
select top cell
extract path .
extract do local
extract no capacitance
extract no coupling
extract no resistance
extract all
ext2spice lvs
ext2spice -o $::env(OUT)
puts "MAGIC_EXT_DONE"
quit -noprompt
