# grpadff project xschem rcfile: the kit's rcfile first, then the project's schematic folders.
# Needs PDK_ROOT and PDK=ihp-sg13g2 in the environment (make exports PDK).
if {![info exists ::env(PDK)] || $::env(PDK) ne {ihp-sg13g2}} { set ::env(PDK) ihp-sg13g2 }
source $::env(PDK_ROOT)/$::env(PDK)/libs.tech/xschem/xschemrc
set grpadff_root [file normalize [file dirname [info script]]/../..]
append XSCHEM_LIBRARY_PATH :$grpadff_root/cells/inv/xschem
append XSCHEM_LIBRARY_PATH :$grpadff_root/cells/buf/xschem
append XSCHEM_LIBRARY_PATH :$grpadff_root/cells/dff/xschem
append XSCHEM_LIBRARY_PATH :$grpadff_root/cells/dff_h/xschem
append XSCHEM_LIBRARY_PATH :$grpadff_root/cells/receiver/xschem
# netlist a schematic as a .subckt with the pin order of its .sym (the CDL order)
set top_is_subckt 1
set spiceprefix 1
set lvs_netlist 0
