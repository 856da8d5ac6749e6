# OpenROAD reads the hs tech LEF, the hs cell LEF and our LEF, our Liberty (two corners) and hs's,
# links tests/cases/mixed_read.v, places our cells and hs cells abutting in two rows (the second
# mirrored) on hs's SITE, connects VPWR/VPB and VGND/VNB, builds a met1 follow-pin grid with met4
# straps, checks that every power pin of every instance reaches its grid (check_power_grid: a pin
# without geometry gives ODB-0034), and writes the DEF.  tests/test_mixed_read.py fails on any warning.
# Environment: FLOW_HOME, OBTRACE_LIBDIR (our views: lib/obtrace_sc), MIXED_NETLIST.
set hs $::env(FLOW_HOME)/platforms/sky130hs
set ours $::env(OBTRACE_LIBDIR)
read_lef $hs/lef/sky130_fd_sc_hs.tlef
# hs's cell LEF states NAMESCASESENSITIVE, which the LEF parser calls obsolete (ODB-0220 wrapping
# LEFPARS-2007).  ODB-0220 is muted for that one kit file only (the test shows the file says nothing
# else) and is on again when our LEF is read.
suppress_message ODB 220
read_lef $hs/lef/sky130_fd_sc_hs_merged.lef
unsuppress_message ODB 220
read_lef $ours/obtrace_sc.lef
read_liberty $hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib
read_liberty $ours/obtrace_sc__tt_025C_1v80.lib
read_liberty $ours/obtrace_sc__ss_125C_1v60.lib
read_verilog $::env(MIXED_NETLIST)
link_design mixed_read

set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
initialize_floorplan -die_area {0 0 48.00 13.32} -core_area {2.88 3.33 45.12 9.99} -site unit
# each row abuts its cells from the core's left edge, whatever their widths
proc place_row {y orient names} {
  global block dbu
  set x 2.88
  foreach name $names {
    place_inst -name $name -location [list $x $y] -orientation $orient -status PLACED
    set x [expr {$x + double([[[$block findInst $name] getMaster] getWidth]) / $dbu}]
  }
}
place_row 3.33 R0 {u_hs_inv u_ob_lat u_ob_inv u_hs_lat}
place_row 6.66 MX {u_ob_latn u_hs_inv2}
make_tracks
place_pins -hor_layers met3 -ver_layers met2
check_placement -verbose

add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -pin_pattern {^VPB$}
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -pin_pattern {^VNB$}
global_connect
foreach inst [$block getInsts] {
  foreach pg {VPWR VPB VGND VNB} {
    set iterm [$inst findITerm $pg]
    set net [expr {$iterm eq "NULL" || [$iterm getNet] eq "NULL" ? "-" : [[$iterm getNet] getName]}]
    puts "PG [$inst getName] $pg $net"
  }
}
set_voltage_domain -power VPWR -ground VGND
define_pdn_grid -name grid
add_pdn_stripe -grid grid -layer met1 -width 0.48 -followpins
add_pdn_stripe -grid grid -layer met4 -width 1.6 -pitch 9.6 -offset 2.4
add_pdn_connect -grid grid -layers {met1 met4}
pdngen
check_power_grid -net VPWR -dont_require_terminals
check_power_grid -net VGND -dont_require_terminals
write_def mixed_read.def
puts "DONE"
