# Magic parasitic extraction of one cell, alone, from GDS (kit-notes A.4).
#   GDS=cell.gds TOP=cell OUT=cell_C.spice  MODE=C  magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc magic_ext_pex.tcl
#   GDS=cell.gds TOP=cell OUT=cell_RC.spice MODE=RC magic ... magic_ext_pex.tcl
# Run it in a scratch run folder (.ext, .sim and .res.ext files land there).
# Extraction defaults (adjust, capacitance, coupling, length, lumped R) are kept: `extract no all`
# also turns off adjust and gave ~70x the capacitance.  Prints MAGIC_PEX_DONE when written.

set gds $env(GDS)
set top $env(TOP)
set out $env(OUT)
set mode $env(MODE)
if {$mode ne "C" && $mode ne "RC"} {
    puts "MAGIC_PEX_ERROR MODE must be C or RC, not $mode"
    quit -noprompt
}

# Only cells read from the GDS: never a kit .mag (see magic_ext_lvs.tcl)
path search .
gds flatglob *_CDNS_*
gds read $gds
if {[lsearch [cellname list allcells] $top] < 0} {
    puts "MAGIC_PEX_ERROR no cell $top in $gds"
    quit -noprompt
}
load $top
select top cell
extract path .
extract do local
if {$mode eq "RC"} {
    extract do resistance
}
extract all
if {$mode eq "RC"} {
    # extresist works from the .sim/.nodes view of the extraction
    ext2sim labels on
    ext2sim
    extresist tolerance 10
    extresist all
    ext2spice extresist on
}
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice subcircuit top on
ext2spice -o $out

# Magic tags substrate caps '**FLOATING'; ngspice with ngbehavior=hsa rejects such lines
set fh [open $out r]
set text [read $fh]
close $fh
set n [regsub -all {\s*\*\*FLOATING} $text "" text]
set fh [open $out w]
puts -nonewline $fh $text
close $fh
puts "MAGIC_PEX_FLOATING_STRIPPED $n"
puts "MAGIC_PEX_DONE $out"
quit -noprompt
