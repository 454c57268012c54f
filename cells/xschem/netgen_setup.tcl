# grpadff netgen setup for schematic (xschem) vs hand-written CDL: the kit's setup, then two changes.
# The kit's npn13G2 symbol does not write le/we (both fixed by rule), so they are not compared here.
# grpadff/xschem.py renames Nx -> nx_, b -> bends and writes ng on both sides before netgen,
# so those sizes (which the kit setup deletes) are compared exactly as plain properties.
source $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl
foreach c {1 2} {
    if {[lsearch [cells list -all -circuit$c] npn13G2] >= 0} {
        property "-circuit$c npn13G2" delete le we
    }
}
