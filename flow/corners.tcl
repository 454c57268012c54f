# ORFS POST_FINAL_REPORT_TCL (set by grpadff.flowspec in build/flow/flowspec.mk): the routed block is
# extracted once per corner with that corner's kit OpenRCX rules (GRPADFF_RCX_CORNERS: corner rules ...),
# each SPEF is read for its own corner, then what OpenROAD holds per corner (RC rules, layer and wire RC,
# worst slack, limit violations) is written to reports/.../6_corners.rpt for flow/check_flow.py and the
# tests (tests/test_flow_spec.py). Layer RC in ohm/m and F/m, via resistance in ohm, times in ns.
# OpenSTA times the clear/preset arcs (RESET_B -> Q, Q_N) only with this set; the Liberty gives them all
set sta_preset_clear_arcs_enabled 1
set grpadff_rpt [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach {corner rules} $::env(GRPADFF_RCX_CORNERS) {
  puts "grpadff: corner $corner: extract_parasitics -ext_model_file $rules"
  extract_parasitics -ext_model_file $rules
  set spef $::env(RESULTS_DIR)/6_final_$corner.spef
  write_spef $spef
  file delete $::env(DESIGN_NAME).totCap
  read_spef -corner $corner $spef
  puts $grpadff_rpt "corner $corner rcx_rules $rules"
  puts $grpadff_rpt "corner $corner spef [file tail $spef]"
}
foreach {corner rules} $::env(GRPADFF_RCX_CORNERS) {
  set scene [sta::find_scene $corner]
  foreach layer [[ord::get_db_tech] getLayers] {
    if {[lsearch {ROUTING CUT} [$layer getType]] < 0} { continue }
    puts $grpadff_rpt "corner $corner layer_rc [$layer getName] [est::layer_resistance $layer $scene]\
      [est::layer_capacitance $layer $scene]"
  }
  puts $grpadff_rpt "corner $corner wire_rc signal [est::wire_signal_resistance $scene]\
    [est::wire_signal_capacitance $scene]"
  puts $grpadff_rpt "corner $corner wire_rc clock [est::wire_clk_resistance $scene] [est::wire_clk_capacitance $scene]"
  foreach delay {max min} {
    puts $grpadff_rpt "corner $corner worst_slack_$delay [worst_slack -$delay -scene $corner]"
    puts $grpadff_rpt "corner $corner tns_$delay [total_negative_slack -$delay -scene $corner]"
    set worst [lindex [find_timing_paths -path_delay $delay -scenes $corner -sort_by_slack] 0]
    if {$worst != ""} {
      puts $grpadff_rpt "corner $corner worst_endpoint_$delay [get_full_name [$worst pin]] [$worst check_role]"
    }
  }
  sta::redirect_string_begin
  report_check_types -scenes $corner -max_slew -max_capacitance -max_fanout -violators
  set violators [regexp -all {\(VIOLATED\)} [sta::redirect_string_end]]
  puts $grpadff_rpt "corner $corner limit_violations $violators"
  puts "grpadff: corner $corner: worst slack setup [format %.3f [worst_slack -max -scene $corner]] ns,\
    hold [format %.3f [worst_slack -min -scene $corner]] ns, $violators slew/cap/fanout violations"
  puts "grpadff: corner $corner: the worst hold path"
  report_checks -path_delay min -scenes $corner -format full_clock_expanded -fields {slew cap}
}
close $grpadff_rpt
