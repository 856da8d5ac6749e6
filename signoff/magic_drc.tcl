# Magic DRC, full style, of one top cell read from GDS (kit-notes A.1).
#   GDS=file.gds TOP=cell magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc magic_drc.tcl
# Prints MAGIC_DRC_RULE <n> <why>, MAGIC_DRC_AT <x> <y> <why> (first box of each rule, um), a
# MAGIC_DRC_BOX <x> <y> line for every box (where signoff/drc.py --regions places it), and
# MAGIC_DRC_TOTAL <n>; the run is clean only if the total line says 0.  Magic exits 0 either way.

set gds $env(GDS)
set top $env(TOP)

# Cells come from the GDS only: no kit .mag may be opened (a same-named kit cell would be checked instead)
path search .
drc off
gds flatglob *_CDNS_*
gds read $gds
if {[lsearch [cellname list allcells] $top] < 0} {
    puts "MAGIC_DRC_ERROR no cell $top in $gds"
    quit -noprompt
}
load $top
select top cell
# The default after the rcfile is drc(fast), which skips the tap and latch-up rules
drc style drc(full)
drc euclidean on
drc on
drc check
# drc check only queues the check in batch mode
drc catchup

# drc listall why walks the hierarchy; boxes are in internal units, scaled to um here
set scale [expr {[cif scale out] * 1.0}]
set total 0
foreach {why boxes} [drc listall why] {
    set n [llength $boxes]
    incr total $n
    puts "MAGIC_DRC_RULE $n $why"
    set b [lindex $boxes 0]
    puts [format "MAGIC_DRC_AT %.3f %.3f %s" [expr {[lindex $b 0] * $scale}] [expr {[lindex $b 1] * $scale}] $why]
    foreach b $boxes {
        puts [format "MAGIC_DRC_BOX %.3f %.3f" [expr {[lindex $b 0] * $scale}] [expr {[lindex $b 1] * $scale}]]
    }
}
puts "MAGIC_DRC_TOTAL $total"
quit -noprompt
