# Plain OpenROAD flow for the blocks (kit-notes B.2 outline): the register bank on SITE obcore, the
# register file on rows of obcore with hs rows on the same lines (HYBRID_SITE), its hs variant on
# hs's site.  Our library has no buffer, so there is no CTS, no repair_design and no hold repair:
# the clock trees are the RTL's, and OpenSTA times them (block/sta_checks.tcl).
# Run in the block run folder: openroad -exit -no_init -threads 1 pnr.tcl
# env: TOP TECH_LEF SC_LEFS LIBS (lists) NETLIST SDC OR_SEED, RAIL_WIDTH and TAP_DISTANCE
# (obtrace/rules.py), SITE HYBRID_SITE TAP_CELL FILLS PHYSICAL (the masters left out of the LVS
# netlist), BUFFER_CELL and CTS_BUFFERS ("" for none), UTILIZATION ASPECT_RATIO CORE_MARGIN PLACE_DENSITY (block/spec.toml), and PNR_STOP=pdn
# to stop after the power grid.  make_tracks.tcl, setRC.tcl and pdn.tcl are copied from
# $FLOW_HOME/platforms/sky130hs into the run folder by run_block.py.
set top $::env(TOP)
set_thread_count 1

read_lef $::env(TECH_LEF)
foreach lef $::env(SC_LEFS) { read_lef $lef }
foreach lib $::env(LIBS) { read_liberty $lib }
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

initialize_floorplan -site $::env(SITE) -utilization $::env(UTILIZATION) \
  -aspect_ratio $::env(ASPECT_RATIO) -core_space $::env(CORE_MARGIN)
source make_tracks.tcl
# taps every TAP_DISTANCE um in each row, staggered row to row: no diffusion farther than LU.2/LU.3
tapcell -distance $::env(TAP_DISTANCE) -tapcell_master $::env(TAP_CELL)
# Rows of the other site on the same lines, made after the taps (tapcell staggers its taps by the
# rows' order, and rows of two sites interleaved would leave every other line without a tap): the
# detailed placer then puts each cell in a row of its own site, side by side in one line.
if {$::env(HYBRID_SITE) ne ""} {
  set block [ord::get_db_block]
  set site NULL
  foreach lib [[ord::get_db] getLibs] {
    if {[set s [$lib findSite $::env(HYBRID_SITE)]] ne "NULL"} { set site $s }
  }
  if {$site eq "NULL"} { error "no site $::env(HYBRID_SITE) in the LEFs read" }
  foreach r [$block getRows] {
    set o [$r getOrigin]
    odb::dbRow_create $block [$r getName]_$::env(HYBRID_SITE) $site [lindex $o 0] [lindex $o 1] \
      [$r getOrient] HORIZONTAL [$r getSiteCount] [$r getSpacing]
  }
}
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
# With hs cells at hand (the register file), their buffers repair the loads and slews the SDC
# limits (an address bit drives a select of every read multiplexer) and build the clock trees
# behind the gates; our library has no buffer, so the bank has neither.
if {$::env(BUFFER_CELL) ne ""} {
  estimate_parasitics -placement
  buffer_ports -inputs -buffer_cell $::env(BUFFER_CELL)
  repair_design -cap_margin 20 -slew_margin 20
}
detailed_placement
if {$::env(CTS_BUFFERS) ne ""} {
  clock_tree_synthesis -buf_list $::env(CTS_BUFFERS) -root_buf [lindex $::env(CTS_BUFFERS) 0] \
    -sink_clustering_enable
  set_propagated_clock [all_clocks]
  estimate_parasitics -placement
  repair_timing -hold
  detailed_placement
}
check_placement -verbose

global_route
detailed_route -or_seed $::env(OR_SEED) -output_drc drt_violations.rpt
# no antenna diode in the library: violations are only reported
check_antennas
filler_placement $::env(FILLS)
check_placement -verbose
# cells placed after pdngen (fill) need their power pins connected again (kit-notes B pitfall 7)
global_connect

write_db $top.odb
write_def $top.def
write_verilog $top.v
write_verilog -include_pwr_gnd -remove_cells $::env(PHYSICAL) ${top}_lvs.v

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
  if {[$m getName] ni $::env(PHYSICAL)} {
    set logic [expr {$logic + [$m getWidth] * [$m getHeight] / double($dbu) / $dbu}]
  }
}
dict for {m n} $masters { puts "PNR master $m $n" }
puts "PNR logic_area_um2 $logic"
