# ==============================================================================
# report.tcl: OpenSTA slack of the routed sar_trim, one corner
# ==============================================================================
# One corner a session, so no corner's latency mixes into another's.
# Environment: FLOW_CORNER, FLOW_LIBS (its Liberty files), FLOW_RESULTS (the
# flow's results folder), FLOW_SDC and FLOW_OUT (folder of this report).

set corner  $::env(FLOW_CORNER)
set results $::env(FLOW_RESULTS)

# ---- Routed netlist and its extracted parasitics -----------------------------
foreach lib $::env(FLOW_LIBS) {
  read_liberty $lib
}
read_verilog $results/6_final.v
link_design sar_trim
read_spef $results/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# ---- The 5% derate must be in the constraints as read ------------------------
set sdc_out $::env(FLOW_OUT)/sta_$corner.sdc
write_sdc -no_timestamp $sdc_out
set f [open $sdc_out r]
set sdc [read $f]
close $f
foreach {edge value} {early 0.9500 late 1.0500} {
  if {![regexp "set_timing_derate -$edge $value\n" $sdc]} {
    error "no 5% $edge derate in the constraints as read"
  }
}

# ---- Figures, then the paths behind them -------------------------------------
puts "corner $corner"
foreach lib $::env(FLOW_LIBS) {
  puts "liberty [file tail $lib]"
}
puts "derate early 0.95 late 1.05"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 4 -group_path_count 3
report_checks -path_delay min -format full_clock_expanded -digits 4 -group_path_count 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
