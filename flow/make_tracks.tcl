# Routing tracks for rows of the grpadff site.
# Pitches come from the tech LEF. Vertical layers whose pitch equals the site
# width put their tracks on the site centres (where the grpadff Metal2 pins sit);
# horizontal layers whose pitch divides the row height start on the row edge,
# so the follow-pin rails lie on tracks.
set block [ord::get_db_block]
set tech  [ord::get_db_tech]
set dbu   [$tech getDbUnitsPerMicron]
set die   [$block getDieArea]
set row   [lindex [$block getRows] 0]
set site  [$row getSite]
set sw    [$site getWidth]
set sh    [$site getHeight]
lassign [$row getOrigin] rx ry
set rx [expr {$rx - [$die xMin]}]
set ry [expr {$ry - [$die yMin]}]
foreach layer [$tech getLayers] {
  if { [$layer getType] != "ROUTING" } { continue }
  set p [$layer getPitch]
  if { $p <= 0 } { continue }
  if { $p == $sw } {
    set xo [expr {($rx + $sw / 2) % $p}]
  } elseif { $sw % $p == 0 || $p % $sw == 0 } {
    set xo [expr {$rx % $p}]
  } else {
    set xo [$layer getOffset]
  }
  if { $sh % $p == 0 } {
    set yo [expr {$ry % $p}]
  } else {
    set yo [$layer getOffset]
  }
  make_tracks [$layer getName] \
    -x_offset [expr {double($xo) / $dbu}] -x_pitch [expr {double($p) / $dbu}] \
    -y_offset [expr {double($yo) / $dbu}] -y_pitch [expr {double($p) / $dbu}]
}
