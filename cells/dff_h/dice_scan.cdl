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
