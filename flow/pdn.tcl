# Power grid for rows of grpadff_site.
# Metal1 follow-pin rails on the row edges (the site height, 7.56 um, is the
# rail pitch), width from the template table (rails.width, via config.mk);
# Metal4 vertical and Metal5 horizontal straps, Metal4/Metal5 core ring.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
# global_connect skips do-not-touch instances (dont_touch.tcl keeps the netlist
# as written): lift the flag for the supply connection only, then restore it.
set grpadff_touched {}
foreach inst [[ord::get_db_block] getInsts] {
  if { [$inst isDoNotTouch] } {
    lappend grpadff_touched $inst
    $inst setDoNotTouch 0
  }
}
global_connect
foreach inst $grpadff_touched {
  $inst setDoNotTouch 1
}

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal5}
add_pdn_ring -grid {grid} -layers {Metal4 Metal5} -widths {2.0} -spacings {1.0} \
  -core_offsets {1.0}
add_pdn_stripe -grid {grid} -layer $::env(GRPADFF_RAIL_LAYER) \
  -width $::env(GRPADFF_RAIL_WIDTH) -followpins -extend_to_core_ring
add_pdn_stripe -grid {grid} -layer {Metal4} -width {1.2} -pitch {20.16} -offset {5.04} \
  -extend_to_core_ring
add_pdn_stripe -grid {grid} -layer {Metal5} -width {1.2} -pitch {15.12} -offset {3.78} \
  -extend_to_core_ring
add_pdn_connect -grid {grid} -layers [list $::env(GRPADFF_RAIL_LAYER) Metal4]
add_pdn_connect -grid {grid} -layers {Metal4 Metal5}
