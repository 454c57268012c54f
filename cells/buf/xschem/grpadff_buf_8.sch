v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {grpadff_buf_8: buffer, A -> n1 -> X (LVS reference cells/buf/buf.cdl)} -400 -560 0 0 0.5 0.5 {}
T {MOS L = 0.13u, ng = 1, m = 1; one instance per layout finger} -400 -510 0 0 0.3 0.3 {}
C {opin.sym} -400 -350 0 0 {name=p1 lab=X}
C {ipin.sym} -400 -310 0 0 {name=p2 lab=A}
C {iopin.sym} -400 -270 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 -230 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN0 l=0.13u w=1.11u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 170 20 140 {lab=n1}
C {lab_pin.sym} 20 140 0 1 {name=l2 sig_type=std_logic lab=n1}
N 20 230 20 260 {lab=VSS}
C {lab_pin.sym} 20 260 0 1 {name=l3 sig_type=std_logic lab=VSS}
N -20 200 -60 200 {lab=A}
C {lab_pin.sym} -60 200 0 0 {name=l4 sig_type=std_logic lab=A}
N 20 200 100 200 {lab=VSS}
C {lab_pin.sym} 100 200 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MP0 l=0.13u w=1.68u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -330 20 -360 {lab=VDD}
C {lab_pin.sym} 20 -360 0 1 {name=l6 sig_type=std_logic lab=VDD}
N 20 -270 20 -240 {lab=n1}
C {lab_pin.sym} 20 -240 0 1 {name=l7 sig_type=std_logic lab=n1}
N -20 -300 -60 -300 {lab=A}
C {lab_pin.sym} -60 -300 0 0 {name=l8 sig_type=std_logic lab=A}
N 20 -300 100 -300 {lab=VDD}
C {lab_pin.sym} 100 -300 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 200 0 0 {name=MN1 l=0.13u w=1.11u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 270 170 270 140 {lab=n1}
C {lab_pin.sym} 270 140 0 1 {name=l10 sig_type=std_logic lab=n1}
N 270 230 270 260 {lab=VSS}
C {lab_pin.sym} 270 260 0 1 {name=l11 sig_type=std_logic lab=VSS}
N 230 200 190 200 {lab=A}
C {lab_pin.sym} 190 200 0 0 {name=l12 sig_type=std_logic lab=A}
N 270 200 350 200 {lab=VSS}
C {lab_pin.sym} 350 200 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -300 0 0 {name=MP1 l=0.13u w=1.68u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 270 -330 270 -360 {lab=VDD}
C {lab_pin.sym} 270 -360 0 1 {name=l14 sig_type=std_logic lab=VDD}
N 270 -270 270 -240 {lab=n1}
C {lab_pin.sym} 270 -240 0 1 {name=l15 sig_type=std_logic lab=n1}
N 230 -300 190 -300 {lab=A}
C {lab_pin.sym} 190 -300 0 0 {name=l16 sig_type=std_logic lab=A}
N 270 -300 350 -300 {lab=VDD}
C {lab_pin.sym} 350 -300 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=MN2 l=0.13u w=1.48u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 520 170 520 140 {lab=X}
C {lab_pin.sym} 520 140 0 1 {name=l18 sig_type=std_logic lab=X}
N 520 230 520 260 {lab=VSS}
C {lab_pin.sym} 520 260 0 1 {name=l19 sig_type=std_logic lab=VSS}
N 480 200 440 200 {lab=n1}
C {lab_pin.sym} 440 200 0 0 {name=l20 sig_type=std_logic lab=n1}
N 520 200 600 200 {lab=VSS}
C {lab_pin.sym} 600 200 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -300 0 0 {name=MP2 l=0.13u w=2.24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 520 -330 520 -360 {lab=VDD}
C {lab_pin.sym} 520 -360 0 1 {name=l22 sig_type=std_logic lab=VDD}
N 520 -270 520 -240 {lab=X}
C {lab_pin.sym} 520 -240 0 1 {name=l23 sig_type=std_logic lab=X}
N 480 -300 440 -300 {lab=n1}
C {lab_pin.sym} 440 -300 0 0 {name=l24 sig_type=std_logic lab=n1}
N 520 -300 600 -300 {lab=VDD}
C {lab_pin.sym} 600 -300 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 200 0 0 {name=MN3 l=0.13u w=1.48u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 770 170 770 140 {lab=X}
C {lab_pin.sym} 770 140 0 1 {name=l26 sig_type=std_logic lab=X}
N 770 230 770 260 {lab=VSS}
C {lab_pin.sym} 770 260 0 1 {name=l27 sig_type=std_logic lab=VSS}
N 730 200 690 200 {lab=n1}
C {lab_pin.sym} 690 200 0 0 {name=l28 sig_type=std_logic lab=n1}
N 770 200 850 200 {lab=VSS}
C {lab_pin.sym} 850 200 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 -300 0 0 {name=MP3 l=0.13u w=2.24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 770 -330 770 -360 {lab=VDD}
C {lab_pin.sym} 770 -360 0 1 {name=l30 sig_type=std_logic lab=VDD}
N 770 -270 770 -240 {lab=X}
C {lab_pin.sym} 770 -240 0 1 {name=l31 sig_type=std_logic lab=X}
N 730 -300 690 -300 {lab=n1}
C {lab_pin.sym} 690 -300 0 0 {name=l32 sig_type=std_logic lab=n1}
N 770 -300 850 -300 {lab=VDD}
C {lab_pin.sym} 850 -300 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MN4 l=0.13u w=1.48u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1020 170 1020 140 {lab=X}
C {lab_pin.sym} 1020 140 0 1 {name=l34 sig_type=std_logic lab=X}
N 1020 230 1020 260 {lab=VSS}
C {lab_pin.sym} 1020 260 0 1 {name=l35 sig_type=std_logic lab=VSS}
N 980 200 940 200 {lab=n1}
C {lab_pin.sym} 940 200 0 0 {name=l36 sig_type=std_logic lab=n1}
N 1020 200 1100 200 {lab=VSS}
C {lab_pin.sym} 1100 200 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=MP4 l=0.13u w=2.24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1020 -330 1020 -360 {lab=VDD}
C {lab_pin.sym} 1020 -360 0 1 {name=l38 sig_type=std_logic lab=VDD}
N 1020 -270 1020 -240 {lab=X}
C {lab_pin.sym} 1020 -240 0 1 {name=l39 sig_type=std_logic lab=X}
N 980 -300 940 -300 {lab=n1}
C {lab_pin.sym} 940 -300 0 0 {name=l40 sig_type=std_logic lab=n1}
N 1020 -300 1100 -300 {lab=VDD}
C {lab_pin.sym} 1100 -300 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 200 0 0 {name=MN5 l=0.13u w=1.48u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1270 170 1270 140 {lab=X}
C {lab_pin.sym} 1270 140 0 1 {name=l42 sig_type=std_logic lab=X}
N 1270 230 1270 260 {lab=VSS}
C {lab_pin.sym} 1270 260 0 1 {name=l43 sig_type=std_logic lab=VSS}
N 1230 200 1190 200 {lab=n1}
C {lab_pin.sym} 1190 200 0 0 {name=l44 sig_type=std_logic lab=n1}
N 1270 200 1350 200 {lab=VSS}
C {lab_pin.sym} 1350 200 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 -300 0 0 {name=MP5 l=0.13u w=2.24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1270 -330 1270 -360 {lab=VDD}
C {lab_pin.sym} 1270 -360 0 1 {name=l46 sig_type=std_logic lab=VDD}
N 1270 -270 1270 -240 {lab=X}
C {lab_pin.sym} 1270 -240 0 1 {name=l47 sig_type=std_logic lab=X}
N 1230 -300 1190 -300 {lab=n1}
C {lab_pin.sym} 1190 -300 0 0 {name=l48 sig_type=std_logic lab=n1}
N 1270 -300 1350 -300 {lab=VDD}
C {lab_pin.sym} 1350 -300 0 1 {name=l49 sig_type=std_logic lab=VDD}
