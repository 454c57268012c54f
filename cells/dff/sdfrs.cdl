* grpadff_sdfrsbp_1: scan D flip-flop (SCE = 1 selects SCD), rising CLK, asynchronous active-low SET_B and
* RESET_B (both low: reset wins, Q = 0, Q_N = 1), outputs Q and Q_N.
* Hand-written schematic: a set chain se = NAND(!SET_B, RESET_B) (se = SET_B unless RESET_B is low), the
* multiplexer and core of grpadff_sdfrbp_1, with the core's m2 and sq inverters made NAND2 gates with se:
* se low forces m2 = 1 and sq = 1 (Q = 1, Q_N = 0) in either clock phase. In the layout se reaches the
* two core gates on Metal3.
.subckt grpadff_sdfrsbp_1 Q Q_N CLK D RESET_B SCD SCE SET_B VDD VSS
* set chain: sn = !SET_B, se = NAND(sn, RESET_B)
MN40 sn SET_B VSS VSS sg13_lv_nmos W=0.64u L=0.13u
MP40 sn SET_B VDD VDD sg13_lv_pmos W=0.90u L=0.13u
MN41 VSS RESET_B k3 VSS sg13_lv_nmos W=0.64u L=0.13u
MP41 VDD RESET_B se VDD sg13_lv_pmos W=0.90u L=0.13u
MN42 k3 sn se VSS sg13_lv_nmos W=0.64u L=0.13u
MP42 se sn VDD VDD sg13_lv_pmos W=0.90u L=0.13u
* select inverter sb = !SCE
MN30 sb SCE VSS VSS sg13_lv_nmos W=0.64u L=0.13u
MP30 sb SCE VDD VDD sg13_lv_pmos W=0.90u L=0.13u
* D stage: ym = !D while SCE = 0
MN31 VSS D n0 VSS sg13_lv_nmos W=0.64u L=0.13u
MP31 VDD D p0 VDD sg13_lv_pmos W=0.90u L=0.13u
MN32 n0 sb ym VSS sg13_lv_nmos W=0.64u L=0.13u
MP32 p0 SCE ym VDD sg13_lv_pmos W=0.90u L=0.13u
* SCD stage: ym = !SCD while SCE = 1
MN33 ym SCE n1 VSS sg13_lv_nmos W=0.64u L=0.13u
MP33 ym sb p1 VDD sg13_lv_pmos W=0.90u L=0.13u
MN34 n1 SCD VSS VSS sg13_lv_nmos W=0.64u L=0.13u
MP34 p1 SCD VDD VDD sg13_lv_pmos W=0.90u L=0.13u
* dm = !ym
MN35 dm ym VSS VSS sg13_lv_nmos W=0.64u L=0.13u
MP35 dm ym VDD VDD sg13_lv_pmos W=0.90u L=0.13u
* clock inverters
MN0 cb CLK VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP0 cb CLK VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MN1 c cb VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP1 c cb VDD VDD sg13_lv_pmos W=1.12u L=0.13u
* second finger of the CLK -> cb pull-down (cb falls on the rising CLK edge)
MN0B cb CLK VSS VSS sg13_lv_nmos W=0.74u L=0.13u
* master input stage: clocked NAND(D, RESET_B) -> m1 while CLK low
MN3 VSS RESET_B y VSS sg13_lv_nmos W=0.64u L=0.13u
MP3 m1 RESET_B VDD VDD sg13_lv_pmos W=0.90u L=0.13u
MN4 y dm x VSS sg13_lv_nmos W=0.64u L=0.13u
MP4 VDD dm a VDD sg13_lv_pmos W=0.90u L=0.13u
MN5 x cb m1 VSS sg13_lv_nmos W=0.64u L=0.13u
MP5 a c m1 VDD sg13_lv_pmos W=0.90u L=0.13u
* master feedback: clocked NAND(m2, RESET_B) -> m1 while CLK high
MN6 m1 c x2 VSS sg13_lv_nmos W=0.64u L=0.13u
MP6 m1 cb a2 VDD sg13_lv_pmos W=0.90u L=0.13u
MN7 x2 m2 z VSS sg13_lv_nmos W=0.64u L=0.13u
MP7 a2 m2 VDD VDD sg13_lv_pmos W=0.90u L=0.13u
MN8 z RESET_B VSS VSS sg13_lv_nmos W=0.64u L=0.13u
MP8 VDD RESET_B m1 VDD sg13_lv_pmos W=0.90u L=0.13u
* m2 = NAND(m1, se)
MN10 m2 m1 k1 VSS sg13_lv_nmos W=0.64u L=0.13u
MP10 VDD m1 m2 VDD sg13_lv_pmos W=0.90u L=0.13u
MN18 k1 se VSS VSS sg13_lv_nmos W=0.64u L=0.13u
MP18 m2 se VDD VDD sg13_lv_pmos W=0.90u L=0.13u
* slave forward: s1 = !m2 while CLK high
MN11 VSS m2 x3 VSS sg13_lv_nmos W=0.74u L=0.13u
MP11 VDD m2 a3 VDD sg13_lv_pmos W=1.12u L=0.13u
MN12 x3 c s1 VSS sg13_lv_nmos W=0.74u L=0.13u
MP12 a3 cb s1 VDD sg13_lv_pmos W=1.12u L=0.13u
* slave feedback: clocked NAND(sq, RESET_B) -> s1 while CLK low
MN13 s1 cb x4 VSS sg13_lv_nmos W=0.64u L=0.13u
MP13 s1 c a4 VDD sg13_lv_pmos W=0.90u L=0.13u
MN14 x4 sq y4 VSS sg13_lv_nmos W=0.64u L=0.13u
MP14 a4 sq VDD VDD sg13_lv_pmos W=0.90u L=0.13u
MN15 y4 RESET_B VSS VSS sg13_lv_nmos W=0.64u L=0.13u
MP15 VDD RESET_B s1 VDD sg13_lv_pmos W=0.90u L=0.13u
* sq = NAND(s1, se) (the slave's own gate), outputs Q = !s1, Q_N = !sq
MN16 sq s1 k2 VSS sg13_lv_nmos W=0.64u L=0.13u
MP16 VDD s1 sq VDD sg13_lv_pmos W=0.90u L=0.13u
MN19 k2 se VSS VSS sg13_lv_nmos W=0.64u L=0.13u
MP19 sq se VDD VDD sg13_lv_pmos W=0.90u L=0.13u
MN17 Q s1 VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP17 Q s1 VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MN20 Q_N sq VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP20 Q_N sq VDD VDD sg13_lv_pmos W=1.12u L=0.13u
.ends grpadff_sdfrsbp_1
