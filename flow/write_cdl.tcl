# Schematic netlist of the routed block for the kit LVS: grpadff cells from
# lib/grpadff.cdl, taps and fillers included (the kit extracts the tap ties).
read_db $::env(GRPADFF_ODB)
write_cdl -include_fillers -masters $::env(GRPADFF_CDL) $::env(GRPADFF_OUT_CDL)
