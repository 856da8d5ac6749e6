# OpenSTA checks of the register bank, sourced by the per-corner scripts block/spec.py writes (they
# read the corner's Liberty, the netlist, the SDC and, after route, the corner's SPEF).
# One 'STA <kind> <name> <setup|hold|limit> <slack> <endpoint>' line per check, for run_block.py;
# the full paths of the worst checks follow for a reader.
#
# gating: every clock gate's enable against its clock (ours, or hs's in the register file built
#   with the kit's cells for comparison).  Its setup_rising / hold_rising arcs are the
#   clock-gating check of an integrated gate, reported in the clock's path group with the endpoint
#   'clock gating-check end-point' (kit-notes B.3); report_check_types -clock_gating_* lists only
#   checks inferred on plain AND/OR gates, which the bank has none of.
# latch: the D pins of each latch master in the netlist, setup and hold against the closing edge
#   (worst of each).
# output: the output ports against the output delays.
# limit: max transition and max capacitance, the worst pin of each.

proc worst_end {pins min_max} {
  set worst ""
  foreach pe [find_timing_paths -to $pins -path_delay $min_max -group_path_count 1 \
                -endpoint_path_count 1] {
    if {$worst eq "" || [get_property $pe slack] < [get_property $worst slack]} { set worst $pe }
  }
  return $worst
}

proc say {kind name check pe} {
  if {$pe eq ""} {
    puts "STA $kind $name $check none -"
  } else {
    puts [format "STA %s %s %s %.4f %s" $kind $name $check [get_property $pe slack] \
            [get_full_name [$pe pin]]]
  }
}

# every endpoint timed, every clock reaching its pins: check_setup lists what is not
puts "STA_CHECK_SETUP_BEGIN"
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops \
  -generated_clocks
puts "STA_CHECK_SETUP_END"

set icgs {}
foreach ref {ob_dlclkp_1 sky130_fd_sc_hs__dlclkp_1} {
  set icgs [concat $icgs [get_cells -quiet -filter "ref_name == $ref"]]
}
foreach icg $icgs {
  set pin [get_pins [get_full_name $icg]/GATE]
  say gating [get_full_name $icg] setup [worst_end $pin max]
  say gating [get_full_name $icg] hold [worst_end $pin min]
}
foreach ref {ob_dlxtp_1 ob_dlxtn_1 sky130_fd_sc_hs__dlxtp_1} {
  set pins {}
  foreach c [get_cells -quiet -filter "ref_name == $ref"] {
    lappend pins [get_pins [get_full_name $c]/D]
  }
  if {$pins eq {}} { continue }
  say latch $ref setup [worst_end $pins max]
  say latch $ref hold [worst_end $pins min]
}
say output outputs setup [worst_end [all_outputs] max]
say output outputs hold [worst_end [all_outputs] min]

# limits: report_check_types names the worst pin of each kind, with its slack
foreach {kind opt} {max_transition -max_slew max_capacitance -max_capacitance} {
  sta::redirect_string_begin
  report_check_types $opt -digits 4
  set text [sta::redirect_string_end]
  if {[regexp -line {^(\S+)\s+[-\d.]+\s+[-\d.]+\s+([-\d.]+) \((MET|VIOLATED)\)} $text -> pin slack]} {
    puts [format "STA limit %s limit %.4f %s" $kind $slack $pin]
  } else {
    puts "STA limit $kind limit none -"
  }
}

puts "STA_PATHS_BEGIN"
foreach icg [lrange $icgs 0 0] {
  report_checks -to [get_pins [get_full_name $icg]/GATE] -path_delay min_max \
    -format full_clock_expanded -digits 3
}
report_checks -path_delay min_max -format full_clock_expanded -digits 3 -group_path_count 1
puts "STA_PATHS_END"
puts "STA_DONE"
