v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {grpadff_ecl2cmos: current-mode ECL-to-CMOS converter (LVS reference cells/receiver/receiver.cdl)} -400 -560 0 0 0.5 0.5 {}
T {MOS L = 0.13u, ng = 1, m = 1; resistor bodies on VSS; OUT follows INP} -400 -510 0 0 0.3 0.3 {}
C {ipin.sym} -400 -350 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -310 0 0 {name=p2 lab=INN}
C {opin.sym} -400 -270 0 0 {name=p3 lab=OUT}
C {iopin.sym} -400 -230 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -190 0 0 {name=p5 lab=VSS}
T {input level-shift dividers} -80 -440 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 0 -300 0 0 {name=RLP w=0.5u l=1.7u model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 0 -330 0 -360 {lab=INP}
C {lab_pin.sym} 0 -360 0 1 {name=l6 sig_type=std_logic lab=INP}
N 0 -270 0 -240 {lab=P}
C {lab_pin.sym} 0 -240 0 1 {name=l7 sig_type=std_logic lab=P}
C {sg13g2_pr/rhigh.sym} 0 -50 0 0 {name=RBP w=0.5u l=3u model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 0 -80 0 -110 {lab=P}
C {lab_pin.sym} 0 -110 0 1 {name=l8 sig_type=std_logic lab=P}
N 0 -20 0 10 {lab=VSS}
C {lab_pin.sym} 0 10 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 200 -300 0 0 {name=RLN w=0.5u l=1.7u model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 200 -330 200 -360 {lab=INN}
C {lab_pin.sym} 200 -360 0 1 {name=l10 sig_type=std_logic lab=INN}
N 200 -270 200 -240 {lab=N}
C {lab_pin.sym} 200 -240 0 1 {name=l11 sig_type=std_logic lab=N}
C {sg13g2_pr/rhigh.sym} 200 -50 0 0 {name=RBN w=0.5u l=3u model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 200 -80 200 -110 {lab=N}
C {lab_pin.sym} 200 -110 0 1 {name=l12 sig_type=std_logic lab=N}
N 200 -20 200 10 {lab=VSS}
C {lab_pin.sym} 200 10 0 1 {name=l13 sig_type=std_logic lab=VSS}
T {pair with resistor tail} 320 80 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 400 200 0 0 {name=QA model=npn13G2 spiceprefix=X Nx=1}
N 420 170 420 140 {lab=DA}
C {lab_pin.sym} 420 140 0 1 {name=l14 sig_type=std_logic lab=DA}
N 420 230 420 260 {lab=ET}
C {lab_pin.sym} 420 260 0 1 {name=l15 sig_type=std_logic lab=ET}
N 380 200 340 200 {lab=P}
C {lab_pin.sym} 340 200 0 0 {name=l16 sig_type=std_logic lab=P}
N 420 200 500 200 {lab=VSS}
C {lab_pin.sym} 500 200 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 650 200 0 0 {name=QB model=npn13G2 spiceprefix=X Nx=1}
N 670 170 670 140 {lab=DB}
C {lab_pin.sym} 670 140 0 1 {name=l18 sig_type=std_logic lab=DB}
N 670 230 670 260 {lab=ET}
C {lab_pin.sym} 670 260 0 1 {name=l19 sig_type=std_logic lab=ET}
N 630 200 590 200 {lab=N}
C {lab_pin.sym} 590 200 0 0 {name=l20 sig_type=std_logic lab=N}
N 670 200 750 200 {lab=VSS}
C {lab_pin.sym} 750 200 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 520 450 0 0 {name=RT w=0.5u l=1.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 520 420 520 390 {lab=ET}
C {lab_pin.sym} 520 390 0 1 {name=l22 sig_type=std_logic lab=ET}
N 520 480 520 510 {lab=VSS}
C {lab_pin.sym} 520 510 0 1 {name=l23 sig_type=std_logic lab=VSS}
T {PMOS diode loads and mirrors} 320 -440 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MP1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 420 -330 420 -360 {lab=VDD}
C {lab_pin.sym} 420 -360 0 1 {name=l24 sig_type=std_logic lab=VDD}
N 420 -270 420 -240 {lab=DA}
C {lab_pin.sym} 420 -240 0 1 {name=l25 sig_type=std_logic lab=DA}
N 380 -300 340 -300 {lab=DA}
C {lab_pin.sym} 340 -300 0 0 {name=l26 sig_type=std_logic lab=DA}
N 420 -300 500 -300 {lab=VDD}
C {lab_pin.sym} 500 -300 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 -300 0 0 {name=MP2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 670 -330 670 -360 {lab=VDD}
C {lab_pin.sym} 670 -360 0 1 {name=l28 sig_type=std_logic lab=VDD}
N 670 -270 670 -240 {lab=DB}
C {lab_pin.sym} 670 -240 0 1 {name=l29 sig_type=std_logic lab=DB}
N 630 -300 590 -300 {lab=DB}
C {lab_pin.sym} 590 -300 0 0 {name=l30 sig_type=std_logic lab=DB}
N 670 -300 750 -300 {lab=VDD}
C {lab_pin.sym} 750 -300 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=MP3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 920 -330 920 -360 {lab=VDD}
C {lab_pin.sym} 920 -360 0 1 {name=l32 sig_type=std_logic lab=VDD}
N 920 -270 920 -240 {lab=X}
C {lab_pin.sym} 920 -240 0 1 {name=l33 sig_type=std_logic lab=X}
N 880 -300 840 -300 {lab=DA}
C {lab_pin.sym} 840 -300 0 0 {name=l34 sig_type=std_logic lab=DA}
N 920 -300 1000 -300 {lab=VDD}
C {lab_pin.sym} 1000 -300 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 -300 0 0 {name=MP4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1170 -330 1170 -360 {lab=VDD}
C {lab_pin.sym} 1170 -360 0 1 {name=l36 sig_type=std_logic lab=VDD}
N 1170 -270 1170 -240 {lab=Y}
C {lab_pin.sym} 1170 -240 0 1 {name=l37 sig_type=std_logic lab=Y}
N 1130 -300 1090 -300 {lab=DB}
C {lab_pin.sym} 1090 -300 0 0 {name=l38 sig_type=std_logic lab=DB}
N 1170 -300 1250 -300 {lab=VDD}
C {lab_pin.sym} 1250 -300 0 1 {name=l39 sig_type=std_logic lab=VDD}
T {NMOS mirror (Y -> X)} 880 80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 200 0 0 {name=MN5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1170 170 1170 140 {lab=Y}
C {lab_pin.sym} 1170 140 0 1 {name=l40 sig_type=std_logic lab=Y}
N 1170 230 1170 260 {lab=VSS}
C {lab_pin.sym} 1170 260 0 1 {name=l41 sig_type=std_logic lab=VSS}
N 1130 200 1090 200 {lab=Y}
C {lab_pin.sym} 1090 200 0 0 {name=l42 sig_type=std_logic lab=Y}
N 1170 200 1250 200 {lab=VSS}
C {lab_pin.sym} 1250 200 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=MN6 l=0.13u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 920 170 920 140 {lab=X}
C {lab_pin.sym} 920 140 0 1 {name=l44 sig_type=std_logic lab=X}
N 920 230 920 260 {lab=VSS}
C {lab_pin.sym} 920 260 0 1 {name=l45 sig_type=std_logic lab=VSS}
N 880 200 840 200 {lab=Y}
C {lab_pin.sym} 840 200 0 0 {name=l46 sig_type=std_logic lab=Y}
N 920 200 1000 200 {lab=VSS}
C {lab_pin.sym} 1000 200 0 1 {name=l47 sig_type=std_logic lab=VSS}
T {INV1 with feedback RF, output inverter} 1380 -440 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1450 -300 0 0 {name=MP7 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1470 -330 1470 -360 {lab=VDD}
C {lab_pin.sym} 1470 -360 0 1 {name=l48 sig_type=std_logic lab=VDD}
N 1470 -270 1470 -240 {lab=XB}
C {lab_pin.sym} 1470 -240 0 1 {name=l49 sig_type=std_logic lab=XB}
N 1430 -300 1390 -300 {lab=X}
C {lab_pin.sym} 1390 -300 0 0 {name=l50 sig_type=std_logic lab=X}
N 1470 -300 1550 -300 {lab=VDD}
C {lab_pin.sym} 1550 -300 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 200 0 0 {name=MN7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1470 170 1470 140 {lab=XB}
C {lab_pin.sym} 1470 140 0 1 {name=l52 sig_type=std_logic lab=XB}
N 1470 230 1470 260 {lab=VSS}
C {lab_pin.sym} 1470 260 0 1 {name=l53 sig_type=std_logic lab=VSS}
N 1430 200 1390 200 {lab=X}
C {lab_pin.sym} 1390 200 0 0 {name=l54 sig_type=std_logic lab=X}
N 1470 200 1550 200 {lab=VSS}
C {lab_pin.sym} 1550 200 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 1450 450 0 0 {name=RF w=0.5u l=1.8u model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 1450 420 1450 390 {lab=XB}
C {lab_pin.sym} 1450 390 0 1 {name=l56 sig_type=std_logic lab=XB}
N 1450 480 1450 510 {lab=X}
C {lab_pin.sym} 1450 510 0 1 {name=l57 sig_type=std_logic lab=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -300 0 0 {name=MP8 l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1720 -330 1720 -360 {lab=VDD}
C {lab_pin.sym} 1720 -360 0 1 {name=l58 sig_type=std_logic lab=VDD}
N 1720 -270 1720 -240 {lab=OUT}
C {lab_pin.sym} 1720 -240 0 1 {name=l59 sig_type=std_logic lab=OUT}
N 1680 -300 1640 -300 {lab=XB}
C {lab_pin.sym} 1640 -300 0 0 {name=l60 sig_type=std_logic lab=XB}
N 1720 -300 1800 -300 {lab=VDD}
C {lab_pin.sym} 1800 -300 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 200 0 0 {name=MN8 l=0.13u w=3.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1720 170 1720 140 {lab=OUT}
C {lab_pin.sym} 1720 140 0 1 {name=l62 sig_type=std_logic lab=OUT}
N 1720 230 1720 260 {lab=VSS}
C {lab_pin.sym} 1720 260 0 1 {name=l63 sig_type=std_logic lab=VSS}
N 1680 200 1640 200 {lab=XB}
C {lab_pin.sym} 1640 200 0 0 {name=l64 sig_type=std_logic lab=XB}
N 1720 200 1800 200 {lab=VSS}
C {lab_pin.sym} 1800 200 0 1 {name=l65 sig_type=std_logic lab=VSS}
