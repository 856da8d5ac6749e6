# Magic extraction of one cell, alone, from GDS, for LVS (kit-notes A.3).
#   GDS=cell.gds TOP=cell OUT=cell.spice magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc magic_ext_lvs.tcl
# Run it in a scratch run folder: the .ext files land in the current folder.  Ports come from labels
# on pin purposes (xx/16) only.  Prints MAGIC_EXT_DONE when the netlist was written.

set gds $env(GDS)
set top $env(TOP)
set out $env(OUT)

# Never open a kit .mag: with the kit on the search path a same-named cell would be extracted and its
# .ext written into the PDK tree.  Only cells read from the GDS exist here.
path search .
gds flatglob *_CDNS_*
gds read $gds
if {[lsearch [cellname list allcells] $top] < 0} {
    puts "MAGIC_EXT_ERROR no cell $top in $gds"
    quit -noprompt
}
load $top
select top cell
extract path .
extract do local
extract all
ext2spice lvs
ext2spice -o $out
puts "MAGIC_EXT_DONE $out"
quit -noprompt
