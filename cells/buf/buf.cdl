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

.subckt grpadff_buf_8 X A VDD VSS
MN0 n1 A VSS VSS sg13_lv_nmos W=1.11u L=0.13u
MP0 n1 A VDD VDD sg13_lv_pmos W=1.68u L=0.13u
MN1 n1 A VSS VSS sg13_lv_nmos W=1.11u L=0.13u
MP1 n1 A VDD VDD sg13_lv_pmos W=1.68u L=0.13u
MN2 X n1 VSS VSS sg13_lv_nmos W=1.48u L=0.13u
MP2 X n1 VDD VDD sg13_lv_pmos W=2.24u L=0.13u
MN3 X n1 VSS VSS sg13_lv_nmos W=1.48u L=0.13u
MP3 X n1 VDD VDD sg13_lv_pmos W=2.24u L=0.13u
MN4 X n1 VSS VSS sg13_lv_nmos W=1.48u L=0.13u
MP4 X n1 VDD VDD sg13_lv_pmos W=2.24u L=0.13u
MN5 X n1 VSS VSS sg13_lv_nmos W=1.48u L=0.13u
MP5 X n1 VDD VDD sg13_lv_pmos W=2.24u L=0.13u
.ends grpadff_buf_8
