* grpadff_dfrbp_1: D flip-flop, rising CLK, asynchronous active-low RESET_B, outputs Q and Q_N.
* Hand-written schematic (pin order as the kit). Master-slave with clocked (C2MOS) stages:
*   cb = !CLK, c = !cb (local clock phases)
*   master: m1 = clocked NAND(D, RESET_B) while CLK low (input), = clocked NAND(m2, RESET_B) while CLK high
*           (feedback); an unclocked PMOS on RESET_B in each stage holds m1 high during reset;  m2 = !m1
*   slave:  s1 = !m2 while CLK high (forward), = clocked NAND(sq, RESET_B) while CLK low (feedback),
*           unclocked RESET_B PMOS pulls s1 high; sq = !s1 (the slave's own inverter: no output load
*           on the latch loop)
*   outputs: Q = !s1, Q_N = !sq.   Reset: m1 = 1, m2 = 0, s1 = 1, sq = 0, Q = 0, Q_N = 1 in either clock phase.
* Device order follows the layout columns (chains separated by diffusion breaks).
.subckt grpadff_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
* clock inverters
MN0 cb CLK VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP0 cb CLK VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MN1 c cb VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP1 c cb VDD VDD sg13_lv_pmos W=1.12u L=0.13u
* clock inverters, second fingers
MN0B cb CLK VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP0B cb CLK VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MN1B c cb VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP1B c cb VDD VDD sg13_lv_pmos W=1.12u L=0.13u
* master input stage: clocked NAND(D, RESET_B) -> m1 while CLK low
MN3 VSS RESET_B y VSS sg13_lv_nmos W=0.64u L=0.13u
MP3 m1 RESET_B VDD VDD sg13_lv_pmos W=0.90u L=0.13u
MN4 y D x VSS sg13_lv_nmos W=0.64u L=0.13u
MP4 VDD D a VDD sg13_lv_pmos W=0.90u L=0.13u
MN5 x cb m1 VSS sg13_lv_nmos W=0.64u L=0.13u
MP5 a c m1 VDD sg13_lv_pmos W=0.90u L=0.13u
* master feedback: clocked NAND(m2, RESET_B) -> m1 while CLK high
MN6 m1 c x2 VSS sg13_lv_nmos W=0.64u L=0.13u
MP6 m1 cb a2 VDD sg13_lv_pmos W=0.90u L=0.13u
MN7 x2 m2 z VSS sg13_lv_nmos W=0.64u L=0.13u
MP7 a2 m2 VDD VDD sg13_lv_pmos W=0.90u L=0.13u
MN8 z RESET_B VSS VSS sg13_lv_nmos W=0.64u L=0.13u
MP8 VDD RESET_B m1 VDD sg13_lv_pmos W=0.90u L=0.13u
* m2 = !m1
MN10 m2 m1 VSS VSS sg13_lv_nmos W=0.64u L=0.13u
MP10 m2 m1 VDD VDD sg13_lv_pmos W=0.90u L=0.13u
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
* slave inverter sq = !s1, outputs Q = !s1, Q_N = !sq
MN16 sq s1 VSS VSS sg13_lv_nmos W=0.64u L=0.13u
MP16 sq s1 VDD VDD sg13_lv_pmos W=0.90u L=0.13u
MN17 Q s1 VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP17 Q s1 VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MN20 Q_N sq VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP20 Q_N sq VDD VDD sg13_lv_pmos W=1.12u L=0.13u
.ends grpadff_dfrbp_1

* grpadff_dfrbp_2: grpadff_dfrbp_1 with double-drive outputs (two fingers per Q and Q_N driver).
.subckt grpadff_dfrbp_2 Q Q_N CLK D RESET_B VDD VSS
* clock inverters
MN0 cb CLK VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP0 cb CLK VDD VDD sg13_lv_pmos W=1.12u L=0.13u
* second finger of the CLK -> cb inverter
MN0B cb CLK VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP0B cb CLK VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MN1 c cb VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP1 c cb VDD VDD sg13_lv_pmos W=1.12u L=0.13u
* master input stage: clocked NAND(D, RESET_B) -> m1 while CLK low
MN3 VSS RESET_B y VSS sg13_lv_nmos W=0.64u L=0.13u
MP3 m1 RESET_B VDD VDD sg13_lv_pmos W=0.90u L=0.13u
MN4 y D x VSS sg13_lv_nmos W=0.64u L=0.13u
MP4 VDD D a VDD sg13_lv_pmos W=0.90u L=0.13u
MN5 x cb m1 VSS sg13_lv_nmos W=0.64u L=0.13u
MP5 a c m1 VDD sg13_lv_pmos W=0.90u L=0.13u
* master feedback: clocked NAND(m2, RESET_B) -> m1 while CLK high
MN6 m1 c x2 VSS sg13_lv_nmos W=0.64u L=0.13u
MP6 m1 cb a2 VDD sg13_lv_pmos W=0.90u L=0.13u
MN7 x2 m2 z VSS sg13_lv_nmos W=0.64u L=0.13u
MP7 a2 m2 VDD VDD sg13_lv_pmos W=0.90u L=0.13u
MN8 z RESET_B VSS VSS sg13_lv_nmos W=0.64u L=0.13u
MP8 VDD RESET_B m1 VDD sg13_lv_pmos W=0.90u L=0.13u
* m2 = !m1
MN10 m2 m1 VSS VSS sg13_lv_nmos W=0.64u L=0.13u
MP10 m2 m1 VDD VDD sg13_lv_pmos W=0.90u L=0.13u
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
* slave inverter sq = !s1, outputs Q = !s1, Q_N = !sq, two fingers each (double drive)
MN16 sq s1 VSS VSS sg13_lv_nmos W=0.64u L=0.13u
MP16 sq s1 VDD VDD sg13_lv_pmos W=0.90u L=0.13u
MN17 Q s1 VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP17 Q s1 VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MN18 Q s1 VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP18 Q s1 VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MN20 Q_N sq VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP20 Q_N sq VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MN21 Q_N sq VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP21 Q_N sq VDD VDD sg13_lv_pmos W=1.12u L=0.13u
.ends grpadff_dfrbp_2

* grpadff_dfsbp_1: D flip-flop, rising CLK, asynchronous active-low SET_B, outputs Q and Q_N.
* Hand-written schematic: an input inverter dn = !D before the grpadff_dfrbp_1 core; the core stores
* dn, its clear input is SET_B (storing dn = 0, i.e. Q = 1) and its two outputs swap names:
* Q = !sq (= !dn stored), Q_N = !s1. All comments below name the nets as they are in this cell.
.subckt grpadff_dfsbp_1 Q Q_N CLK D SET_B VDD VSS
* input inverter dn = !D
MN40 dn D VSS VSS sg13_lv_nmos W=0.64u L=0.13u
MP40 dn D VDD VDD sg13_lv_pmos W=0.90u L=0.13u
* clock inverters
MN0 cb CLK VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP0 cb CLK VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MN1 c cb VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP1 c cb VDD VDD sg13_lv_pmos W=1.12u L=0.13u
* master input stage: clocked NAND(dn, SET_B) -> m1 while CLK low
MN3 VSS SET_B y VSS sg13_lv_nmos W=0.64u L=0.13u
MP3 m1 SET_B VDD VDD sg13_lv_pmos W=0.90u L=0.13u
MN4 y dn x VSS sg13_lv_nmos W=0.64u L=0.13u
MP4 VDD dn a VDD sg13_lv_pmos W=0.90u L=0.13u
MN5 x cb m1 VSS sg13_lv_nmos W=0.64u L=0.13u
MP5 a c m1 VDD sg13_lv_pmos W=0.90u L=0.13u
* master feedback: clocked NAND(m2, SET_B) -> m1 while CLK high
MN6 m1 c x2 VSS sg13_lv_nmos W=0.64u L=0.13u
MP6 m1 cb a2 VDD sg13_lv_pmos W=0.90u L=0.13u
MN7 x2 m2 z VSS sg13_lv_nmos W=0.64u L=0.13u
MP7 a2 m2 VDD VDD sg13_lv_pmos W=0.90u L=0.13u
MN8 z SET_B VSS VSS sg13_lv_nmos W=0.64u L=0.13u
MP8 VDD SET_B m1 VDD sg13_lv_pmos W=0.90u L=0.13u
* m2 = !m1
MN10 m2 m1 VSS VSS sg13_lv_nmos W=0.64u L=0.13u
MP10 m2 m1 VDD VDD sg13_lv_pmos W=0.90u L=0.13u
* slave forward: s1 = !m2 while CLK high
MN11 VSS m2 x3 VSS sg13_lv_nmos W=0.74u L=0.13u
MP11 VDD m2 a3 VDD sg13_lv_pmos W=1.12u L=0.13u
MN12 x3 c s1 VSS sg13_lv_nmos W=0.74u L=0.13u
MP12 a3 cb s1 VDD sg13_lv_pmos W=1.12u L=0.13u
* slave feedback: clocked NAND(sq, SET_B) -> s1 while CLK low
MN13 s1 cb x4 VSS sg13_lv_nmos W=0.64u L=0.13u
MP13 s1 c a4 VDD sg13_lv_pmos W=0.90u L=0.13u
MN14 x4 sq y4 VSS sg13_lv_nmos W=0.64u L=0.13u
MP14 a4 sq VDD VDD sg13_lv_pmos W=0.90u L=0.13u
MN15 y4 SET_B VSS VSS sg13_lv_nmos W=0.64u L=0.13u
MP15 VDD SET_B s1 VDD sg13_lv_pmos W=0.90u L=0.13u
* slave inverter sq = !s1, outputs Q_N = !s1, Q = !sq
MN16 sq s1 VSS VSS sg13_lv_nmos W=0.64u L=0.13u
MP16 sq s1 VDD VDD sg13_lv_pmos W=0.90u L=0.13u
MN17 Q_N s1 VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP17 Q_N s1 VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MN20 Q sq VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP20 Q sq VDD VDD sg13_lv_pmos W=1.12u L=0.13u
.ends grpadff_dfsbp_1
