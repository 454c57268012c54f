* grpadff_inv_<n>: hand-written schematic (pin order as the kit: outputs, inputs, VDD, VSS)
.subckt grpadff_inv_1 Y A VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP0 Y A VDD VDD sg13_lv_pmos W=1.12u L=0.13u
.ends grpadff_inv_1

.subckt grpadff_inv_2 Y A VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos W=1.48u L=0.13u
MP0 Y A VDD VDD sg13_lv_pmos W=2.24u L=0.13u
.ends grpadff_inv_2

.subckt grpadff_inv_4 Y A VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos W=1.48u L=0.13u
MP0 Y A VDD VDD sg13_lv_pmos W=2.24u L=0.13u
MN1 Y A VSS VSS sg13_lv_nmos W=1.48u L=0.13u
MP1 Y A VDD VDD sg13_lv_pmos W=2.24u L=0.13u
.ends grpadff_inv_4
