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
