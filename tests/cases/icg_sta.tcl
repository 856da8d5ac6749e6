# OpenSTA times the enable of our clock gate ob_dlclkp_1 against its clock (tests/test_icg_tools.py):
# the gate's GATE setup_rising / hold_rising arcs against CLK are its clock-gating check, reported
# in the clock's path group with the endpoint 'rising clock gating-check end-point'.
# Environment: OBTRACE_LIBDIR (our views: lib/obtrace_sc), ICG_NETLIST (tests/cases/icg_sta.v),
# ICG_EN_MAX and ICG_EN_MIN (the input delay of en against clk, ns, for the setup and the hold check).
# The input transitions are points of the constraint tables' indices, en's (0.01 ns) another than the
# clock's (0.15 ns), so that the library times of u_icg are entries off the tables' diagonal; the clock
# is propagated, so u_icg/CLK sees the clock's slew and no other delay.
read_liberty $::env(OBTRACE_LIBDIR)/obtrace_sc__tt_025C_1v80.lib
read_verilog $::env(ICG_NETLIST)
link_design icg_sta
create_clock -name clk -period 10 [get_ports clk]
set_propagated_clock [all_clocks]
set_input_transition 0.15 [all_inputs]
set_input_transition 0.01 [get_ports en]
set_input_delay -max $::env(ICG_EN_MAX) -clock clk [get_ports en]
set_input_delay -min $::env(ICG_EN_MIN) -clock clk [get_ports en]
set_input_delay -max 2 -clock clk [get_ports {en_n d}]
set_input_delay -min 0 -clock clk [get_ports {en_n d}]
set_load 0.005 [all_outputs]
foreach icg {u_icg u_icg2} {
  foreach edge {rise fall} {
    foreach type {min max} {
      puts "CHECK $icg $edge $type"
      report_checks -${edge}_to $icg/GATE -path_delay $type -format full_clock_expanded \
        -fields slew -digits 6
    }
  }
}
# the gated clock reaches the latch through the gate's CLK -> GCLK arc
puts "LATCH u_lat"
report_checks -to u_lat/D -path_delay min -format full_clock_expanded -fields slew -digits 6
puts "DONE"
