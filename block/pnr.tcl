# Plain OpenROAD flow for the register bank on SITE obcore (kit-notes B.2 outline).  The library has
# no buffer, so there is no CTS, no repair_design and no hold repair: the clock trees are the RTL's
# inverters, and OpenSTA times them (block/sta_checks.tcl).
# Run in the block run folder: openroad -exit -no_init -threads 1 pnr.tcl
# env: TOP TECH_LEF SC_LEF LIB NETLIST SDC OR_SEED, RAIL_WIDTH and TAP_DISTANCE (obtrace/rules.py),
# UTILIZATION ASPECT_RATIO CORE_MARGIN PLACE_DENSITY (block/spec.toml), and PNR_STOP=pdn to stop
# after the power grid.  make_tracks.tcl, setRC.tcl and pdn.tcl are copied from
# $FLOW_HOME/platforms/sky130hs into the run folder by run_block.py.
set top $::env(TOP)
set_thread_count 1

read_lef $::env(TECH_LEF)
read_lef $::env(SC_LEF)
read_liberty $::env(LIB)
read_verilog $::env(NETLIST)
link_design $top
read_sdc $::env(SDC)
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

initialize_floorplan -site obcore -utilization $::env(UTILIZATION) \
  -aspect_ratio $::env(ASPECT_RATIO) -core_space $::env(CORE_MARGIN)
source make_tracks.tcl
# taps every TAP_DISTANCE um in each row, staggered row to row: no diffusion farther than LU.2/LU.3
tapcell -distance $::env(TAP_DISTANCE) -tapcell_master ob_tapvpwrvgnd_1
source pdn.tcl
pdngen
if {[info exists ::env(PNR_STOP)] && $::env(PNR_STOP) eq "pdn"} {
  write_def ${top}_pdn.def
  puts "PNR stopped after pdn"
  exit
}

# cells first with the pins anywhere, then the pins beside their cells, then the cells again
global_placement -skip_io -density $::env(PLACE_DENSITY)
place_pins -hor_layers met3 -ver_layers met2
global_placement -density $::env(PLACE_DENSITY)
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

write_db $top.odb
write_def $top.def
write_verilog $top.v
write_verilog -include_pwr_gnd -remove_cells {ob_fill_1 ob_tapvpwrvgnd_1} ${top}_lvs.v

# figures for the report, one 'PNR key value' line each
set block [ord::get_db_block]
set die [$block getDieArea]
set core [$block getCoreArea]
set dbu [$block getDbUnitsPerMicron]
puts "PNR die_um [expr {[$die dx] / double($dbu)}] [expr {[$die dy] / double($dbu)}]"
puts "PNR core_um [expr {[$core dx] / double($dbu)}] [expr {[$core dy] / double($dbu)}]"
set logic 0.0
foreach inst [$block getInsts] {
  set m [$inst getMaster]
  dict incr masters [$m getName]
  if {[$m getName] ni {ob_fill_1 ob_tapvpwrvgnd_1}} {
    set logic [expr {$logic + [$m getWidth] * [$m getHeight] / double($dbu) / $dbu}]
  }
}
dict for {m n} $masters { puts "PNR master $m $n" }
puts "PNR logic_area_um2 $logic"
