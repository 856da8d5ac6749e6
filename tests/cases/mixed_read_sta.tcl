# OpenSTA reads two corners of our Liberty beside the hs Liberty, one scene per corner, and times
# tests/cases/mixed_read.v in each (tests/test_mixed_read.py; it fails on any warning).
# Environment: FLOW_HOME (OpenROAD-flow-scripts), OBTRACE_LIBDIR (our views: lib/obtrace_sc),
# MIXED_NETLIST (tests/cases/mixed_read.v).  The kit's files are read where they lie.
set hs $::env(FLOW_HOME)/platforms/sky130hs
set ours $::env(OBTRACE_LIBDIR)
read_liberty $hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib
read_liberty $ours/obtrace_sc__tt_025C_1v80.lib
read_liberty $ours/obtrace_sc__ss_125C_1v60.lib
foreach lib [get_libs *] { puts "LIB [get_name $lib]" }
read_verilog $::env(MIXED_NETLIST)
link_design mixed_read
# The flow holds hs Liberty at tt only: both scenes time the hs cells at tt, ours at the scene's corner.
define_scene tt -liberty {sky130_fd_sc_hs__tt_025C_1v80 obtrace_sc__tt_025C_1v80}
define_scene ss -liberty {sky130_fd_sc_hs__tt_025C_1v80 obtrace_sc__ss_125C_1v60}
create_clock -name g -period 10 [get_ports g]
create_clock -name gn -period 10 -waveform {5 10} [get_ports gn]
set_input_delay 1 -clock g [get_ports d]
set_output_delay 1 -clock g [get_ports {q1 q2}]
set_input_transition 0.15 [all_inputs]
set_load 0.005 [all_outputs]
foreach scene {tt ss} {
  puts "SCENE $scene"
  # the operating point each arc is read at (P, V, T of its library): ours, then hs's
  report_dcalc -from u_ob_inv/A -to u_ob_inv/Y -scene $scene -digits 4
  report_dcalc -from u_hs_inv2/A -to u_hs_inv2/Y -scene $scene -digits 4
  report_checks -scenes $scene -through u_ob_inv/Y -format end
}
report_check_types -max_slew -max_capacitance -violators
puts "DONE"
