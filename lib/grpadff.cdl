* grpadff schematic netlist: the hand-written cells/<family>/*.cdl, concatenated

* ---- cells/buf/buf.cdl
* grpadff_buf_<n>: A -> inverter -> n1 -> inverter -> X
.subckt grpadff_buf_2 X A VDD VSS
MN0 n1 A VSS VSS sg13_lv_nmos W=0.64u L=0.13u
MP0 n1 A VDD VDD sg13_lv_pmos W=1.00u L=0.13u
MN1 X n1 VSS VSS sg13_lv_nmos W=1.48u L=0.13u
MP1 X n1 VDD VDD sg13_lv_pmos W=2.24u L=0.13u
.ends grpadff_buf_2

.subckt grpadff_buf_4 X A VDD VSS
MN0 n1 A VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP0 n1 A VDD VDD sg13_lv_pmos W=1.68u L=0.13u
MN1 X n1 VSS VSS sg13_lv_nmos W=1.48u L=0.13u
MP1 X n1 VDD VDD sg13_lv_pmos W=2.24u L=0.13u
MN2 X n1 VSS VSS sg13_lv_nmos W=1.48u L=0.13u
MP2 X n1 VDD VDD sg13_lv_pmos W=2.24u L=0.13u
.ends grpadff_buf_4

* ---- cells/fill/fill.cdl
* grpadff_fill_<n>: rails only
.subckt grpadff_fill_1 VDD VSS
.ends grpadff_fill_1

.subckt grpadff_fill_2 VDD VSS
.ends grpadff_fill_2

.subckt grpadff_fill_4 VDD VSS
.ends grpadff_fill_4

* ---- cells/inv/inv.cdl
* grpadff_inv_<n>: hand-written schematic (pin order as the kit: outputs, inputs, VDD, VSS)
.subckt grpadff_inv_1 Y A VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP0 Y A VDD VDD sg13_lv_pmos W=1.12u L=0.13u
.ends grpadff_inv_1

.subckt grpadff_inv_2 Y A VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos W=1.48u L=0.13u
MP0 Y A VDD VDD sg13_lv_pmos W=2.24u L=0.13u
.ends grpadff_inv_2

* ---- cells/tap/tap.cdl
* grpadff_tap: substrate tie to VSS, NWell tie to VDD (plain ties: the kit extracts them as connections)
.subckt grpadff_tap VDD VSS
.ends grpadff_tap

* ---- cells/tie/tie.cdl
* grpadff_tiehi: diode-connected NMOS holds n1 low, the PMOS ties L_HI to VDD
.subckt grpadff_tiehi L_HI VDD VSS
MN0 n1 n1 VSS VSS sg13_lv_nmos W=0.30u L=0.13u
MP0 L_HI n1 VDD VDD sg13_lv_pmos W=1.12u L=0.13u
.ends grpadff_tiehi

* grpadff_tielo: diode-connected PMOS holds n1 high, the NMOS ties L_LO to VSS
.subckt grpadff_tielo L_LO VDD VSS
MN0 L_LO n1 VSS VSS sg13_lv_nmos W=0.88u L=0.13u
MP0 n1 n1 VDD VDD sg13_lv_pmos W=0.30u L=0.13u
.ends grpadff_tielo
