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

* ---- cells/dff/dff.cdl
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

* ---- cells/dff/edff.cdl
* grpadff_dfrbpe_1: D flip-flop with enable (DE = 1 loads D, DE = 0 keeps Q), rising CLK, asynchronous
* active-low RESET_B, outputs Q and Q_N.
* Hand-written schematic: the 2:1 multiplexer of grpadff_sdfrbp_1 with DE as its select: the DE = 0 stage
* takes sq (the slave's own inverter, = Q, no output load), the DE = 1 stage takes D; dm = !ym, then
* the grpadff_dfrbp_1 core with dm on its data gate. In the layout sq reaches the multiplexer on Metal3.
.subckt grpadff_dfrbpe_1 Q Q_N CLK D DE RESET_B VDD VSS
* select inverter sb = !DE
MN30 sb DE VSS VSS sg13_lv_nmos W=0.64u L=0.13u
MP30 sb DE VDD VDD sg13_lv_pmos W=0.90u L=0.13u
* hold stage: ym = !sq while DE = 0
MN31 VSS sq n0 VSS sg13_lv_nmos W=0.64u L=0.13u
MP31 VDD sq p0 VDD sg13_lv_pmos W=0.90u L=0.13u
MN32 n0 sb ym VSS sg13_lv_nmos W=0.64u L=0.13u
MP32 p0 DE ym VDD sg13_lv_pmos W=0.90u L=0.13u
* load stage: ym = !D while DE = 1
MN33 ym DE n1 VSS sg13_lv_nmos W=0.64u L=0.13u
MP33 ym sb p1 VDD sg13_lv_pmos W=0.90u L=0.13u
MN34 n1 D VSS VSS sg13_lv_nmos W=0.64u L=0.13u
MP34 p1 D VDD VDD sg13_lv_pmos W=0.90u L=0.13u
* dm = !ym
MN35 dm ym VSS VSS sg13_lv_nmos W=0.64u L=0.13u
MP35 dm ym VDD VDD sg13_lv_pmos W=0.90u L=0.13u
* clock inverters
MN0 cb CLK VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP0 cb CLK VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MN1 c cb VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP1 c cb VDD VDD sg13_lv_pmos W=1.12u L=0.13u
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
.ends grpadff_dfrbpe_1

* ---- cells/dff/sdff.cdl
* grpadff_sdfrbp_1: scan D flip-flop (SCE = 1 selects SCD), rising CLK, asynchronous active-low RESET_B.
* Hand-written schematic: a 2:1 multiplexer of two clocked-inverter stages sharing ym (D while SCE = 0,
* SCD while SCE = 1), dm = !ym, then the grpadff_dfrbp_1 core with dm on its data gate.
.subckt grpadff_sdfrbp_1 Q Q_N CLK D RESET_B SCD SCE VDD VSS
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
* second finger of the CLK -> cb pull-down (cb falls on the rising CLK edge)
MN0B cb CLK VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MN1 c cb VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP1 c cb VDD VDD sg13_lv_pmos W=1.12u L=0.13u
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
.ends grpadff_sdfrbp_1

* grpadff_sdfrbp_2: grpadff_sdfrbp_1 with double-drive outputs (two fingers per Q and Q_N driver).
.subckt grpadff_sdfrbp_2 Q Q_N CLK D RESET_B SCD SCE VDD VSS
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
* second finger of the CLK -> cb pull-down (cb falls on the rising CLK edge)
MN0B cb CLK VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MN1 c cb VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP1 c cb VDD VDD sg13_lv_pmos W=1.12u L=0.13u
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
* slave inverter sq = !s1, outputs Q = !s1, Q_N = !sq, each driver two fingers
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
.ends grpadff_sdfrbp_2

* ---- cells/dff/sdfrs.cdl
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

* ---- cells/dff_h/dice.cdl
* grpadff_dfrbp_1_h: hardened D flip-flop, rising CLK, asynchronous active-low RESET_B, outputs Q and Q_N
* (the pins, function and Liberty ff group of grpadff_dfrbp_1).
* Hand-written schematic. Master and slave are each a DICE latch: four storage nodes k1..k4 in a ring,
* node k driven by a PMOS gated by node k-1 and an NMOS gated by node k+1 (k1 = k3, k2 = k4 = !k1 when
* settled). A strike on one node turns on only a device of a neighbour that the other two nodes keep
* restoring: one node alone cannot flip the latch; two nodes of the same value (k1 and k3, or k2 and k4)
* struck together can, so those pairs are drawn apart. Each latch is written through all four nodes by four
* clocked inverters (C2MOS), so that every write pulls one node of each pair down through NMOS (a PMOS
* writer alone does not overcome a DICE NMOS); each slave node from its own master node.
*   cb = !CLK, c = !cb; rst = !RESET_B
*   input: dn = NAND(D, RESET_B), da = !dn (D while RESET_B is high, 0 during a reset)
*   master, written while CLK low, holding while CLK high: m1 = m3 = !da, m2 = m4 = !dn
*   slave, written while CLK high, holding while CLK low: s1 = !m2, s2 = !m1, s3 = !m4, s4 = !m3
*   reset: m1, m3, s1, s3 pulled up by RESET_B PMOS, m2, m4, s2, s4 pulled down by rst NMOS, in either clock phase
*   outputs: Q = NOR(s3, rst), Q_N = !Q (s3 = s1 settled; s3 is the slave node nearest the output stage in the
*   layout; Q_N from Q leaves the other slave nodes without a lane to it).  Reset: Q = 0, Q_N = 1.
.subckt grpadff_dfrbp_1_h Q Q_N CLK D RESET_B VDD VSS
* clock inverters, two fingers each (c and cb reach sixteen writer gates across the cell)
MN0 cb CLK VSS VSS sg13_lv_nmos W=0.90u L=0.13u
MN0B cb CLK VSS VSS sg13_lv_nmos W=0.46u L=0.13u
MP0 cb CLK VDD VDD sg13_lv_pmos W=1.50u L=0.13u
MP0B cb CLK VDD VDD sg13_lv_pmos W=0.46u L=0.13u
MN1 c cb VSS VSS sg13_lv_nmos W=0.90u L=0.13u
MN1B c cb VSS VSS sg13_lv_nmos W=0.46u L=0.13u
MP1 c cb VDD VDD sg13_lv_pmos W=1.50u L=0.13u
MP1B c cb VDD VDD sg13_lv_pmos W=0.46u L=0.13u
* reset inverter rst = !RESET_B
MN2 rst RESET_B VSS VSS sg13_lv_nmos W=0.64u L=0.13u
MP2 rst RESET_B VDD VDD sg13_lv_pmos W=0.90u L=0.13u
* input: dn = NAND(D, RESET_B), da = !dn
MN3 dn D y VSS sg13_lv_nmos W=0.64u L=0.13u
MN4 y RESET_B VSS VSS sg13_lv_nmos W=0.64u L=0.13u
MP3 dn D VDD VDD sg13_lv_pmos W=0.90u L=0.13u
MP4 dn RESET_B VDD VDD sg13_lv_pmos W=0.90u L=0.13u
MN5 da dn VSS VSS sg13_lv_nmos W=0.64u L=0.13u
MP5 da dn VDD VDD sg13_lv_pmos W=0.90u L=0.13u
* master writers, while CLK low: m1 = !da, m3 = !da, m2 = !dn, m4 = !dn
MN6 VSS da x1 VSS sg13_lv_nmos W=0.46u L=0.13u
MN7 x1 cb m1 VSS sg13_lv_nmos W=0.46u L=0.13u
MP6 VDD da a1 VDD sg13_lv_pmos W=0.46u L=0.13u
MP7 a1 c m1 VDD sg13_lv_pmos W=0.46u L=0.13u
MN8 VSS da x3 VSS sg13_lv_nmos W=0.46u L=0.13u
MN9 x3 cb m3 VSS sg13_lv_nmos W=0.46u L=0.13u
MP8 VDD da a3 VDD sg13_lv_pmos W=0.46u L=0.13u
MP9 a3 c m3 VDD sg13_lv_pmos W=0.46u L=0.13u
MN17 VSS dn x2 VSS sg13_lv_nmos W=0.46u L=0.13u
MN18 x2 cb m2 VSS sg13_lv_nmos W=0.46u L=0.13u
MP17 VDD dn a2 VDD sg13_lv_pmos W=0.46u L=0.13u
MP18 a2 c m2 VDD sg13_lv_pmos W=0.46u L=0.13u
MN19 VSS dn x4 VSS sg13_lv_nmos W=0.46u L=0.13u
MN20 x4 cb m4 VSS sg13_lv_nmos W=0.46u L=0.13u
MP19 VDD dn a4 VDD sg13_lv_pmos W=0.46u L=0.13u
MP20 a4 c m4 VDD sg13_lv_pmos W=0.46u L=0.13u
* master DICE: mk up by m(k-1), down by m(k+1)
MP11 m1 m4 VDD VDD sg13_lv_pmos W=0.42u L=0.13u
MN11 m1 m2 VSS VSS sg13_lv_nmos W=0.42u L=0.13u
MP12 m2 m1 VDD VDD sg13_lv_pmos W=0.42u L=0.13u
MN12 m2 m3 VSS VSS sg13_lv_nmos W=0.42u L=0.13u
MP13 m3 m2 VDD VDD sg13_lv_pmos W=0.42u L=0.13u
MN13 m3 m4 VSS VSS sg13_lv_nmos W=0.42u L=0.13u
MP14 m4 m3 VDD VDD sg13_lv_pmos W=0.42u L=0.13u
MN14 m4 m1 VSS VSS sg13_lv_nmos W=0.42u L=0.13u
* master reset: m1, m3 up, m2, m4 down
MP15 m1 RESET_B VDD VDD sg13_lv_pmos W=0.46u L=0.13u
MP16 m3 RESET_B VDD VDD sg13_lv_pmos W=0.46u L=0.13u
MN15 m2 rst VSS VSS sg13_lv_nmos W=0.46u L=0.13u
MN16 m4 rst VSS VSS sg13_lv_nmos W=0.46u L=0.13u
* slave writers, while CLK high: s1 = !m2, s3 = !m4, s2 = !m1, s4 = !m3
MN21 VSS m2 x5 VSS sg13_lv_nmos W=0.46u L=0.13u
MN22 x5 c s1 VSS sg13_lv_nmos W=0.46u L=0.13u
MP21 VDD m2 a5 VDD sg13_lv_pmos W=0.46u L=0.13u
MP22 a5 cb s1 VDD sg13_lv_pmos W=0.46u L=0.13u
MN23 VSS m4 x7 VSS sg13_lv_nmos W=0.46u L=0.13u
MN24 x7 c s3 VSS sg13_lv_nmos W=0.46u L=0.13u
MP23 VDD m4 a7 VDD sg13_lv_pmos W=0.46u L=0.13u
MP24 a7 cb s3 VDD sg13_lv_pmos W=0.46u L=0.13u
MN25 VSS m1 x6 VSS sg13_lv_nmos W=0.46u L=0.13u
MN26 x6 c s2 VSS sg13_lv_nmos W=0.46u L=0.13u
MP25 VDD m1 a6 VDD sg13_lv_pmos W=0.46u L=0.13u
MP26 a6 cb s2 VDD sg13_lv_pmos W=0.46u L=0.13u
MN27 VSS m3 x8 VSS sg13_lv_nmos W=0.46u L=0.13u
MN28 x8 c s4 VSS sg13_lv_nmos W=0.46u L=0.13u
MP27 VDD m3 a8 VDD sg13_lv_pmos W=0.46u L=0.13u
MP28 a8 cb s4 VDD sg13_lv_pmos W=0.46u L=0.13u
* slave DICE: sk up by s(k-1), down by s(k+1)
MP31 s1 s4 VDD VDD sg13_lv_pmos W=0.42u L=0.13u
MN31 s1 s2 VSS VSS sg13_lv_nmos W=0.42u L=0.13u
MP32 s2 s1 VDD VDD sg13_lv_pmos W=0.42u L=0.13u
MN32 s2 s3 VSS VSS sg13_lv_nmos W=0.42u L=0.13u
MP33 s3 s2 VDD VDD sg13_lv_pmos W=0.42u L=0.13u
MN33 s3 s4 VSS VSS sg13_lv_nmos W=0.42u L=0.13u
MP34 s4 s3 VDD VDD sg13_lv_pmos W=0.42u L=0.13u
MN34 s4 s1 VSS VSS sg13_lv_nmos W=0.42u L=0.13u
* slave reset: s1, s3 up, s2, s4 down
MP35 s1 RESET_B VDD VDD sg13_lv_pmos W=0.46u L=0.13u
MP36 s3 RESET_B VDD VDD sg13_lv_pmos W=0.46u L=0.13u
MN35 s2 rst VSS VSS sg13_lv_nmos W=0.46u L=0.13u
MN36 s4 rst VSS VSS sg13_lv_nmos W=0.46u L=0.13u
* outputs Q = NOR(s3, rst) (= !s3 outside a reset; a reset clears Q at once, before the DICE latches settle),
* Q_N = !Q
MN40 Q s3 VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MN42 Q rst VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP42 nq rst VDD VDD sg13_lv_pmos W=2.00u L=0.13u
MP40 Q s3 nq VDD sg13_lv_pmos W=2.00u L=0.13u
MN41 Q_N Q VSS VSS sg13_lv_nmos W=0.90u L=0.13u
MP41 Q_N Q VDD VDD sg13_lv_pmos W=1.12u L=0.13u
.ends grpadff_dfrbp_1_h

* ---- cells/dff_h/dice_scan.cdl
* grpadff_sdfrbp_1_h: hardened scan D flip-flop (SCE = 1 selects SCD), rising CLK, asynchronous active-low
* RESET_B (the pins, function, Liberty ff group and test_cell of grpadff_sdfrbp_1).
* Hand-written schematic: the scan multiplexer of grpadff_sdfrbp_1 (two clocked-inverter stages sharing ym,
* dm = !ym), then the grpadff_dfrbp_1_h core (cells/dff_h/dice.cdl, where the DICE master and slave are
* described) with dm in place of D.
.subckt grpadff_sdfrbp_1_h Q Q_N CLK D RESET_B SCD SCE VDD VSS
* select inverter sb = !SCE
MN50 sb SCE VSS VSS sg13_lv_nmos W=0.64u L=0.13u
MP50 sb SCE VDD VDD sg13_lv_pmos W=0.90u L=0.13u
* D stage: ym = !D while SCE = 0
MN51 VSS D n0 VSS sg13_lv_nmos W=0.64u L=0.13u
MP51 VDD D p0 VDD sg13_lv_pmos W=0.90u L=0.13u
MN52 n0 sb ym VSS sg13_lv_nmos W=0.64u L=0.13u
MP52 p0 SCE ym VDD sg13_lv_pmos W=0.90u L=0.13u
* SCD stage: ym = !SCD while SCE = 1
MN53 ym SCE n1 VSS sg13_lv_nmos W=0.64u L=0.13u
MP53 ym sb p1 VDD sg13_lv_pmos W=0.90u L=0.13u
MN54 n1 SCD VSS VSS sg13_lv_nmos W=0.64u L=0.13u
MP54 p1 SCD VDD VDD sg13_lv_pmos W=0.90u L=0.13u
* dm = !ym
MN55 dm ym VSS VSS sg13_lv_nmos W=0.64u L=0.13u
MP55 dm ym VDD VDD sg13_lv_pmos W=0.90u L=0.13u
* clock inverters, two fingers each (c and cb reach sixteen writer gates across the cell)
MN0 cb CLK VSS VSS sg13_lv_nmos W=0.90u L=0.13u
MN0B cb CLK VSS VSS sg13_lv_nmos W=0.46u L=0.13u
MP0 cb CLK VDD VDD sg13_lv_pmos W=1.50u L=0.13u
MP0B cb CLK VDD VDD sg13_lv_pmos W=0.46u L=0.13u
MN1 c cb VSS VSS sg13_lv_nmos W=0.90u L=0.13u
MN1B c cb VSS VSS sg13_lv_nmos W=0.46u L=0.13u
MP1 c cb VDD VDD sg13_lv_pmos W=1.50u L=0.13u
MP1B c cb VDD VDD sg13_lv_pmos W=0.46u L=0.13u
* reset inverter rst = !RESET_B
MN2 rst RESET_B VSS VSS sg13_lv_nmos W=0.64u L=0.13u
MP2 rst RESET_B VDD VDD sg13_lv_pmos W=0.90u L=0.13u
* input: dn = NAND(dm, RESET_B), da = !dn
MN3 dn dm y VSS sg13_lv_nmos W=0.64u L=0.13u
MN4 y RESET_B VSS VSS sg13_lv_nmos W=0.64u L=0.13u
MP3 dn dm VDD VDD sg13_lv_pmos W=0.90u L=0.13u
MP4 dn RESET_B VDD VDD sg13_lv_pmos W=0.90u L=0.13u
MN5 da dn VSS VSS sg13_lv_nmos W=0.64u L=0.13u
MP5 da dn VDD VDD sg13_lv_pmos W=0.90u L=0.13u
* master writers, while CLK low: m1 = !da, m3 = !da, m2 = !dn, m4 = !dn
MN6 VSS da x1 VSS sg13_lv_nmos W=0.46u L=0.13u
MN7 x1 cb m1 VSS sg13_lv_nmos W=0.46u L=0.13u
MP6 VDD da a1 VDD sg13_lv_pmos W=0.46u L=0.13u
MP7 a1 c m1 VDD sg13_lv_pmos W=0.46u L=0.13u
MN8 VSS da x3 VSS sg13_lv_nmos W=0.46u L=0.13u
MN9 x3 cb m3 VSS sg13_lv_nmos W=0.46u L=0.13u
MP8 VDD da a3 VDD sg13_lv_pmos W=0.46u L=0.13u
MP9 a3 c m3 VDD sg13_lv_pmos W=0.46u L=0.13u
MN17 VSS dn x2 VSS sg13_lv_nmos W=0.46u L=0.13u
MN18 x2 cb m2 VSS sg13_lv_nmos W=0.46u L=0.13u
MP17 VDD dn a2 VDD sg13_lv_pmos W=0.46u L=0.13u
MP18 a2 c m2 VDD sg13_lv_pmos W=0.46u L=0.13u
MN19 VSS dn x4 VSS sg13_lv_nmos W=0.46u L=0.13u
MN20 x4 cb m4 VSS sg13_lv_nmos W=0.46u L=0.13u
MP19 VDD dn a4 VDD sg13_lv_pmos W=0.46u L=0.13u
MP20 a4 c m4 VDD sg13_lv_pmos W=0.46u L=0.13u
* master DICE: mk up by m(k-1), down by m(k+1)
MP11 m1 m4 VDD VDD sg13_lv_pmos W=0.42u L=0.13u
MN11 m1 m2 VSS VSS sg13_lv_nmos W=0.42u L=0.13u
MP12 m2 m1 VDD VDD sg13_lv_pmos W=0.42u L=0.13u
MN12 m2 m3 VSS VSS sg13_lv_nmos W=0.42u L=0.13u
MP13 m3 m2 VDD VDD sg13_lv_pmos W=0.42u L=0.13u
MN13 m3 m4 VSS VSS sg13_lv_nmos W=0.42u L=0.13u
MP14 m4 m3 VDD VDD sg13_lv_pmos W=0.42u L=0.13u
MN14 m4 m1 VSS VSS sg13_lv_nmos W=0.42u L=0.13u
* master reset: m1, m3 up, m2, m4 down
MP15 m1 RESET_B VDD VDD sg13_lv_pmos W=0.46u L=0.13u
MP16 m3 RESET_B VDD VDD sg13_lv_pmos W=0.46u L=0.13u
MN15 m2 rst VSS VSS sg13_lv_nmos W=0.46u L=0.13u
MN16 m4 rst VSS VSS sg13_lv_nmos W=0.46u L=0.13u
* slave writers, while CLK high: s1 = !m2, s3 = !m4, s2 = !m1, s4 = !m3
MN21 VSS m2 x5 VSS sg13_lv_nmos W=0.46u L=0.13u
MN22 x5 c s1 VSS sg13_lv_nmos W=0.46u L=0.13u
MP21 VDD m2 a5 VDD sg13_lv_pmos W=0.46u L=0.13u
MP22 a5 cb s1 VDD sg13_lv_pmos W=0.46u L=0.13u
MN23 VSS m4 x7 VSS sg13_lv_nmos W=0.46u L=0.13u
MN24 x7 c s3 VSS sg13_lv_nmos W=0.46u L=0.13u
MP23 VDD m4 a7 VDD sg13_lv_pmos W=0.46u L=0.13u
MP24 a7 cb s3 VDD sg13_lv_pmos W=0.46u L=0.13u
MN25 VSS m1 x6 VSS sg13_lv_nmos W=0.46u L=0.13u
MN26 x6 c s2 VSS sg13_lv_nmos W=0.46u L=0.13u
MP25 VDD m1 a6 VDD sg13_lv_pmos W=0.46u L=0.13u
MP26 a6 cb s2 VDD sg13_lv_pmos W=0.46u L=0.13u
MN27 VSS m3 x8 VSS sg13_lv_nmos W=0.46u L=0.13u
MN28 x8 c s4 VSS sg13_lv_nmos W=0.46u L=0.13u
MP27 VDD m3 a8 VDD sg13_lv_pmos W=0.46u L=0.13u
MP28 a8 cb s4 VDD sg13_lv_pmos W=0.46u L=0.13u
* slave DICE: sk up by s(k-1), down by s(k+1)
MP31 s1 s4 VDD VDD sg13_lv_pmos W=0.42u L=0.13u
MN31 s1 s2 VSS VSS sg13_lv_nmos W=0.42u L=0.13u
MP32 s2 s1 VDD VDD sg13_lv_pmos W=0.42u L=0.13u
MN32 s2 s3 VSS VSS sg13_lv_nmos W=0.42u L=0.13u
MP33 s3 s2 VDD VDD sg13_lv_pmos W=0.42u L=0.13u
MN33 s3 s4 VSS VSS sg13_lv_nmos W=0.42u L=0.13u
MP34 s4 s3 VDD VDD sg13_lv_pmos W=0.42u L=0.13u
MN34 s4 s1 VSS VSS sg13_lv_nmos W=0.42u L=0.13u
* slave reset: s1, s3 up, s2, s4 down
MP35 s1 RESET_B VDD VDD sg13_lv_pmos W=0.46u L=0.13u
MP36 s3 RESET_B VDD VDD sg13_lv_pmos W=0.46u L=0.13u
MN35 s2 rst VSS VSS sg13_lv_nmos W=0.46u L=0.13u
MN36 s4 rst VSS VSS sg13_lv_nmos W=0.46u L=0.13u
* outputs Q = NOR(s3, rst) (= !s3 outside a reset; a reset clears Q at once, before the DICE latches settle),
* Q_N = !Q
MN40 Q s3 VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MN42 Q rst VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP42 nq rst VDD VDD sg13_lv_pmos W=2.00u L=0.13u
MP40 Q s3 nq VDD sg13_lv_pmos W=2.00u L=0.13u
MN41 Q_N Q VSS VSS sg13_lv_nmos W=0.90u L=0.13u
MP41 Q_N Q VDD VDD sg13_lv_pmos W=1.12u L=0.13u
.ends grpadff_sdfrbp_1_h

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

.subckt grpadff_inv_4 Y A VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos W=1.48u L=0.13u
MP0 Y A VDD VDD sg13_lv_pmos W=2.24u L=0.13u
MN1 Y A VSS VSS sg13_lv_nmos W=1.48u L=0.13u
MP1 Y A VDD VDD sg13_lv_pmos W=2.24u L=0.13u
.ends grpadff_inv_4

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
