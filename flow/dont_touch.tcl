# Keep the structural netlist as written: no resizing, buffering or removal of its cells. The flops
# stay touchable so that clock tree synthesis can connect their CLK pins to the tree it builds.
set kept 0
foreach inst [[ord::get_db_block] getInsts] {
  if {![[$inst getMaster] isSequential]} {
    $inst setDoNotTouch 1
    incr kept
  }
}
puts "grpadff: dont_touch set on $kept of [llength [[ord::get_db_block] getInsts]] instances (flops left to CTS)"
