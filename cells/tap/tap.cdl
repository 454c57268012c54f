* grpadff_tap: substrate tie to VSS, NWell tie to VDD (plain ties: the kit extracts them as connections)
.subckt grpadff_tap VDD VSS
.ends grpadff_tap
