# Keep the structural netlist as written: no resizing, buffering or removal of its cells.
foreach inst [[ord::get_db_block] getInsts] {
  $inst setDoNotTouch 1
}
puts "grpadff: dont_touch set on [llength [[ord::get_db_block] getInsts]] instances"
