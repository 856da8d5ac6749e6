# Plain OpenROAD flow for ob_chain on SITE obcore (kit-notes B.2 outline; no clock, no buffers).
# Run in the block run folder: openroad -exit -no_init -threads 1 pnr.tcl
# env: TECH_LEF SC_LEF LIB NETLIST OR_SEED, RAIL_WIDTH (rules.py); make_tracks.tcl, setRC.tcl and
# pdn.tcl are copied from $FLOW_HOME/platforms/sky130hs into the run folder by run_block.py.
set top ob_chain
set_thread_count 1

read_lef $::env(TECH_LEF)
read_lef $::env(SC_LEF)
read_liberty $::env(LIB)
read_verilog $::env(NETLIST)
link_design $top
source setRC.tcl

# the pdn followpins run on our VPWR/VGND rails: no wider than the cell rails, they lie on them (hs's
# pdn.tcl puts 0.48 um followpins on the 0.49 um rails of hs cells, and on ours)
set fh [open pdn.tcl]; set pdn [read $fh]; close $fh
if {![regexp -- {-layer \{met1\} -width \{([0-9.]+)\}[^\n]*-followpins} $pdn -> fw]} {
  error "pdn.tcl: no met1 followpins stripe found"
}
if {$fw > $::env(RAIL_WIDTH) + 1e-6} {
  error "pdn.tcl followpins width $fw is wider than the cell rail width $::env(RAIL_WIDTH)"
}

# Fixed core of 76 sites x 10 rows (36.48 x 33.30 um; about 13 % used by 50 ob_inv_1) with 7 sites /
# one row of margin: hs pdn.tcl's met4/met5 straps (offset 13.6, pitch 27.1) need a core wider than
# about 29 um, else PDN-0185 "Insufficient width".
initialize_floorplan -site obcore -die_area {0 0 43.20 39.96} -core_area {3.36 3.33 39.84 36.63}
source make_tracks.tcl
place_pins -hor_layers met3 -ver_layers met2
tapcell -distance 14 -tapcell_master ob_tapvpwrvgnd_1
source pdn.tcl
pdngen

global_placement -density 0.6
detailed_placement
check_placement -verbose

global_route
detailed_route -or_seed $::env(OR_SEED) -output_drc drt_violations.rpt
# no antenna diode in the library: violations are only reported
check_antennas
filler_placement ob_fill_1
check_placement -verbose
# cells placed after pdngen (fill) need their power pins connected again (kit-notes B pitfall 7)
global_connect

write_def $top.def
write_verilog $top.v
write_verilog -include_pwr_gnd -remove_cells {ob_fill_1 ob_tapvpwrvgnd_1} ${top}_lvs.v

# figures for the report, one 'PNR key value' line each
set block [ord::get_db_block]
set die [$block getDieArea]
puts "PNR die_um [expr {[$die dx] / 1000.0}] [expr {[$die dy] / 1000.0}]"
foreach inst [$block getInsts] { dict incr masters [[$inst getMaster] getName] }
dict for {m n} $masters { puts "PNR master $m $n" }
