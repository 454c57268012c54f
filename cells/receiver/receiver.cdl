* grpadff receiver family: hand-written schematics (kit LVS device lines)
* Supplies: VCC_RX = receiver supply on its own Metal3 strap (cells/receiver/receiver.yaml: vcc_rx),
* VSS = ground/substrate, VDD = core 1.2 V (converter only). VCS = tail bias (from the bias cell).
*
* grpadff_drecl: dynamic-reference single-ended ECL receiver (DRECL Fig. 3, Eqs. (1)-(3)).
*  Q1 input (inverter) with R1 (common, VCC_RX-A) and R3 (A-C1); Q2 level shift C1 -> REF (pull-down R2);
*  Q3 (base = dynamic reference REF) paired with Q1, tail current source Q4 (VCS, RE);
*  Q5 output follower on C1 -> Q;  Q6 follower on C3 -> QB (R4 = complementary load of Q3).
*  QC1/QC3: cascodes (base at A = VCC_RX - R1*I) keeping every Vce below BVCEO with a 1.2-1.4 V-class HBT.
.subckt grpadff_drecl VIN Q QB VCS VCC_RX VSS
R1 VCC_RX A VSS rppd w=1u l=2.15u b=0 m=1
R3 A C1 VSS rppd w=1u l=2.65u b=0 m=1
R4 A C3 VSS rppd w=1u l=2.65u b=0 m=1
R2 REF VSS VSS rhigh w=0.5u l=11u b=0 m=1
RE ET VSS VSS rppd w=0.5u l=1.6u b=0 m=1
Q1 X1 VIN EC VSS npn13G2 we=0.07u le=0.9u Nx=1
QC1 C1 A X1 VSS npn13G2 we=0.07u le=0.9u Nx=1
Q3 X3 REF EC VSS npn13G2 we=0.07u le=0.9u Nx=1
QC3 C3 A X3 VSS npn13G2 we=0.07u le=0.9u Nx=1
Q2 VCC_RX C1 REF VSS npn13G2 we=0.07u le=0.9u Nx=1
Q4 EC VCS ET VSS npn13G2 we=0.07u le=0.9u Nx=1
Q5 VCC_RX C1 Q VSS npn13G2 we=0.07u le=0.9u Nx=1
Q6 VCC_RX C3 QB VSS npn13G2 we=0.07u le=0.9u Nx=1
.ends grpadff_drecl

* grpadff_vbb: the conventional single-ended receiver, same devices, Q2 driven from a fixed divider
* (RB1/RB2) instead of C1: the reference VBB = V(VBN) - VBE(Q2) does not move with the input.
.subckt grpadff_vbb VIN Q QB VCS VCC_RX VSS
R1 VCC_RX A VSS rppd w=1u l=2.15u b=0 m=1
R3 A C1 VSS rppd w=1u l=2.65u b=0 m=1
R4 A C3 VSS rppd w=1u l=2.65u b=0 m=1
R2 REF VSS VSS rhigh w=0.5u l=11u b=0 m=1
RE ET VSS VSS rppd w=0.5u l=1.6u b=0 m=1
RB1 VCC_RX VBN VSS rppd w=0.5u l=6u b=0 m=1
RB2 VBN VSS VSS rhigh w=0.5u l=16u b=0 m=1
Q1 X1 VIN EC VSS npn13G2 we=0.07u le=0.9u Nx=1
QC1 C1 A X1 VSS npn13G2 we=0.07u le=0.9u Nx=1
Q3 X3 REF EC VSS npn13G2 we=0.07u le=0.9u Nx=1
QC3 C3 A X3 VSS npn13G2 we=0.07u le=0.9u Nx=1
Q2 VCC_RX VBN REF VSS npn13G2 we=0.07u le=0.9u Nx=1
Q4 EC VCS ET VSS npn13G2 we=0.07u le=0.9u Nx=1
Q5 VCC_RX C1 Q VSS npn13G2 we=0.07u le=0.9u Nx=1
Q6 VCC_RX C3 QB VSS npn13G2 we=0.07u le=0.9u Nx=1
.ends grpadff_vbb

* grpadff_ecl2cmos: current-mode ECL-to-CMOS converter (BiCMOS PHY paper Fig. 2 style).
*  Input dividers (RL/RB) shift the ECL levels into the 1.2 V domain; QA/QB pair with resistor tail RT;
*  PMOS diodes MP1/MP2 take the collector currents; MP3 mirrors QA's current into X, MP4 -> MN5 -> MN6
*  mirrors QB's current out of X: both edges are driven by the same mirrored current (symmetric delays).
*  Mirrors 1:1 (MP1/MP2 = MP3/MP4); MN6 10 % wider than MN5 offsets the slower second mirror stage (fall edge).
*  MN8 3.8u (wider than the 3u of a 1.5:1 inverter) balances the output edges at ss after extraction.
*  INV1 (MN7/MP7) with feedback RF holds X at its trip point (current input, symmetric edges);
*  the output inverter restores full swing. OUT follows INP.
*  RT 1.3u (tail about 0.3 mA at tt) and RF 1.8u: error-free to 5 Gb/s at ss after extraction with the
*  two-row layout (PMOS beside QA/QB), rise/fall matched within 5 % at tt and ss.
.subckt grpadff_ecl2cmos INP INN OUT VDD VSS
RLP INP P VSS rhigh w=0.5u l=1.7u b=0 m=1
RBP P VSS VSS rhigh w=0.5u l=3u b=0 m=1
RLN INN N VSS rhigh w=0.5u l=1.7u b=0 m=1
RBN N VSS VSS rhigh w=0.5u l=3u b=0 m=1
RT ET VSS VSS rppd w=0.5u l=1.3u b=0 m=1
QA DA P ET VSS npn13G2 we=0.07u le=0.9u Nx=1
QB DB N ET VSS npn13G2 we=0.07u le=0.9u Nx=1
MP1 DA DA VDD VDD sg13_lv_pmos W=4u L=0.13u
MP2 DB DB VDD VDD sg13_lv_pmos W=4u L=0.13u
MP3 X DA VDD VDD sg13_lv_pmos W=4u L=0.13u
MP4 Y DB VDD VDD sg13_lv_pmos W=4u L=0.13u
MN5 Y Y VSS VSS sg13_lv_nmos W=2u L=0.13u
MN6 X Y VSS VSS sg13_lv_nmos W=2.2u L=0.13u
RF XB X VSS rhigh w=0.5u l=1.8u b=0 m=1
MN7 XB X VSS VSS sg13_lv_nmos W=4u L=0.13u
MP7 XB X VDD VDD sg13_lv_pmos W=6u L=0.13u
MN8 OUT XB VSS VSS sg13_lv_nmos W=3.8u L=0.13u
MP8 OUT XB VDD VDD sg13_lv_pmos W=4.5u L=0.13u
.ends grpadff_ecl2cmos
