v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {grpadff_dfrbp_2: D flip-flop, double-drive outputs (two fingers per Q and Q_N driver), rising CLK, async active-low RESET_B (hand-drawn; LVS reference cells/dff/dff.cdl)} -400 -500 0 0 0.5 0.5 {}
T {PMOS row above NMOS row; each column one P/N pair; all L = 0.13u, ng = 1, m = 1} -400 -450 0 0 0.3 0.3 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=CLK}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=D}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=RESET_B}
C {opin.sym} -400 -180 0 0 {name=p4 lab=Q}
C {opin.sym} -400 -140 0 0 {name=p5 lab=Q_N}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=VSS}
T {clock: cb = !CLK} -80 -330 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MP0 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -180 20 -210 {lab=VDD}
C {lab_pin.sym} 20 -210 0 1 {name=l8 sig_type=std_logic lab=VDD}
N 20 -120 20 -90 {lab=cb}
C {lab_pin.sym} 20 -90 0 1 {name=l9 sig_type=std_logic lab=cb}
N -20 -150 -60 -150 {lab=CLK}
C {lab_pin.sym} -60 -150 0 0 {name=l10 sig_type=std_logic lab=CLK}
N 20 -150 100 -150 {lab=VDD}
C {lab_pin.sym} 100 -150 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MN0 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 120 20 90 {lab=cb}
C {lab_pin.sym} 20 90 0 1 {name=l12 sig_type=std_logic lab=cb}
N 20 180 20 210 {lab=VSS}
C {lab_pin.sym} 20 210 0 1 {name=l13 sig_type=std_logic lab=VSS}
N -20 150 -60 150 {lab=CLK}
C {lab_pin.sym} -60 150 0 0 {name=l14 sig_type=std_logic lab=CLK}
N 20 150 100 150 {lab=VSS}
C {lab_pin.sym} 100 150 0 1 {name=l15 sig_type=std_logic lab=VSS}
T {c = !cb} 200 -330 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -150 0 0 {name=MP1 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 300 -180 300 -210 {lab=VDD}
C {lab_pin.sym} 300 -210 0 1 {name=l16 sig_type=std_logic lab=VDD}
N 300 -120 300 -90 {lab=c}
C {lab_pin.sym} 300 -90 0 1 {name=l17 sig_type=std_logic lab=c}
N 260 -150 220 -150 {lab=cb}
C {lab_pin.sym} 220 -150 0 0 {name=l18 sig_type=std_logic lab=cb}
N 300 -150 380 -150 {lab=VDD}
C {lab_pin.sym} 380 -150 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 150 0 0 {name=MN1 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 300 120 300 90 {lab=c}
C {lab_pin.sym} 300 90 0 1 {name=l20 sig_type=std_logic lab=c}
N 300 180 300 210 {lab=VSS}
C {lab_pin.sym} 300 210 0 1 {name=l21 sig_type=std_logic lab=VSS}
N 260 150 220 150 {lab=cb}
C {lab_pin.sym} 220 150 0 0 {name=l22 sig_type=std_logic lab=cb}
N 300 150 380 150 {lab=VSS}
C {lab_pin.sym} 380 150 0 1 {name=l23 sig_type=std_logic lab=VSS}
T {master input: NAND(D,RESET_B) -> m1, CLK low} 480 -330 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -150 0 0 {name=MP3 l=0.13u w=0.90u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 580 -180 580 -210 {lab=VDD}
C {lab_pin.sym} 580 -210 0 1 {name=l24 sig_type=std_logic lab=VDD}
N 580 -120 580 -90 {lab=m1}
C {lab_pin.sym} 580 -90 0 1 {name=l25 sig_type=std_logic lab=m1}
N 540 -150 500 -150 {lab=RESET_B}
C {lab_pin.sym} 500 -150 0 0 {name=l26 sig_type=std_logic lab=RESET_B}
N 580 -150 660 -150 {lab=VDD}
C {lab_pin.sym} 660 -150 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 150 0 0 {name=MN3 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 580 120 580 90 {lab=VSS}
C {lab_pin.sym} 580 90 0 1 {name=l28 sig_type=std_logic lab=VSS}
N 580 180 580 210 {lab=y}
C {lab_pin.sym} 580 210 0 1 {name=l29 sig_type=std_logic lab=y}
N 540 150 500 150 {lab=RESET_B}
C {lab_pin.sym} 500 150 0 0 {name=l30 sig_type=std_logic lab=RESET_B}
N 580 150 660 150 {lab=VSS}
C {lab_pin.sym} 660 150 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -150 0 0 {name=MP4 l=0.13u w=0.90u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 860 -180 860 -210 {lab=a}
C {lab_pin.sym} 860 -210 0 1 {name=l32 sig_type=std_logic lab=a}
N 860 -120 860 -90 {lab=VDD}
C {lab_pin.sym} 860 -90 0 1 {name=l33 sig_type=std_logic lab=VDD}
N 820 -150 780 -150 {lab=D}
C {lab_pin.sym} 780 -150 0 0 {name=l34 sig_type=std_logic lab=D}
N 860 -150 940 -150 {lab=VDD}
C {lab_pin.sym} 940 -150 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 150 0 0 {name=MN4 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 860 120 860 90 {lab=y}
C {lab_pin.sym} 860 90 0 1 {name=l36 sig_type=std_logic lab=y}
N 860 180 860 210 {lab=x}
C {lab_pin.sym} 860 210 0 1 {name=l37 sig_type=std_logic lab=x}
N 820 150 780 150 {lab=D}
C {lab_pin.sym} 780 150 0 0 {name=l38 sig_type=std_logic lab=D}
N 860 150 940 150 {lab=VSS}
C {lab_pin.sym} 940 150 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -150 0 0 {name=MP5 l=0.13u w=0.90u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1140 -180 1140 -210 {lab=m1}
C {lab_pin.sym} 1140 -210 0 1 {name=l40 sig_type=std_logic lab=m1}
N 1140 -120 1140 -90 {lab=a}
C {lab_pin.sym} 1140 -90 0 1 {name=l41 sig_type=std_logic lab=a}
N 1100 -150 1060 -150 {lab=c}
C {lab_pin.sym} 1060 -150 0 0 {name=l42 sig_type=std_logic lab=c}
N 1140 -150 1220 -150 {lab=VDD}
C {lab_pin.sym} 1220 -150 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 150 0 0 {name=MN5 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1140 120 1140 90 {lab=x}
C {lab_pin.sym} 1140 90 0 1 {name=l44 sig_type=std_logic lab=x}
N 1140 180 1140 210 {lab=m1}
C {lab_pin.sym} 1140 210 0 1 {name=l45 sig_type=std_logic lab=m1}
N 1100 150 1060 150 {lab=cb}
C {lab_pin.sym} 1060 150 0 0 {name=l46 sig_type=std_logic lab=cb}
N 1140 150 1220 150 {lab=VSS}
C {lab_pin.sym} 1220 150 0 1 {name=l47 sig_type=std_logic lab=VSS}
T {master feedback: NAND(m2,RESET_B) -> m1, CLK high} 1320 -330 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -150 0 0 {name=MP6 l=0.13u w=0.90u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1420 -180 1420 -210 {lab=a2}
C {lab_pin.sym} 1420 -210 0 1 {name=l48 sig_type=std_logic lab=a2}
N 1420 -120 1420 -90 {lab=m1}
C {lab_pin.sym} 1420 -90 0 1 {name=l49 sig_type=std_logic lab=m1}
N 1380 -150 1340 -150 {lab=cb}
C {lab_pin.sym} 1340 -150 0 0 {name=l50 sig_type=std_logic lab=cb}
N 1420 -150 1500 -150 {lab=VDD}
C {lab_pin.sym} 1500 -150 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 150 0 0 {name=MN6 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1420 120 1420 90 {lab=m1}
C {lab_pin.sym} 1420 90 0 1 {name=l52 sig_type=std_logic lab=m1}
N 1420 180 1420 210 {lab=x2}
C {lab_pin.sym} 1420 210 0 1 {name=l53 sig_type=std_logic lab=x2}
N 1380 150 1340 150 {lab=c}
C {lab_pin.sym} 1340 150 0 0 {name=l54 sig_type=std_logic lab=c}
N 1420 150 1500 150 {lab=VSS}
C {lab_pin.sym} 1500 150 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -150 0 0 {name=MP7 l=0.13u w=0.90u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1700 -180 1700 -210 {lab=VDD}
C {lab_pin.sym} 1700 -210 0 1 {name=l56 sig_type=std_logic lab=VDD}
N 1700 -120 1700 -90 {lab=a2}
C {lab_pin.sym} 1700 -90 0 1 {name=l57 sig_type=std_logic lab=a2}
N 1660 -150 1620 -150 {lab=m2}
C {lab_pin.sym} 1620 -150 0 0 {name=l58 sig_type=std_logic lab=m2}
N 1700 -150 1780 -150 {lab=VDD}
C {lab_pin.sym} 1780 -150 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 150 0 0 {name=MN7 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1700 120 1700 90 {lab=x2}
C {lab_pin.sym} 1700 90 0 1 {name=l60 sig_type=std_logic lab=x2}
N 1700 180 1700 210 {lab=z}
C {lab_pin.sym} 1700 210 0 1 {name=l61 sig_type=std_logic lab=z}
N 1660 150 1620 150 {lab=m2}
C {lab_pin.sym} 1620 150 0 0 {name=l62 sig_type=std_logic lab=m2}
N 1700 150 1780 150 {lab=VSS}
C {lab_pin.sym} 1780 150 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 -150 0 0 {name=MP8 l=0.13u w=0.90u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1980 -180 1980 -210 {lab=m1}
C {lab_pin.sym} 1980 -210 0 1 {name=l64 sig_type=std_logic lab=m1}
N 1980 -120 1980 -90 {lab=VDD}
C {lab_pin.sym} 1980 -90 0 1 {name=l65 sig_type=std_logic lab=VDD}
N 1940 -150 1900 -150 {lab=RESET_B}
C {lab_pin.sym} 1900 -150 0 0 {name=l66 sig_type=std_logic lab=RESET_B}
N 1980 -150 2060 -150 {lab=VDD}
C {lab_pin.sym} 2060 -150 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 150 0 0 {name=MN8 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1980 120 1980 90 {lab=z}
C {lab_pin.sym} 1980 90 0 1 {name=l68 sig_type=std_logic lab=z}
N 1980 180 1980 210 {lab=VSS}
C {lab_pin.sym} 1980 210 0 1 {name=l69 sig_type=std_logic lab=VSS}
N 1940 150 1900 150 {lab=RESET_B}
C {lab_pin.sym} 1900 150 0 0 {name=l70 sig_type=std_logic lab=RESET_B}
N 1980 150 2060 150 {lab=VSS}
C {lab_pin.sym} 2060 150 0 1 {name=l71 sig_type=std_logic lab=VSS}
T {m2 = !m1} -80 370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 550 0 0 {name=MP10 l=0.13u w=0.90u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 520 20 490 {lab=VDD}
C {lab_pin.sym} 20 490 0 1 {name=l72 sig_type=std_logic lab=VDD}
N 20 580 20 610 {lab=m2}
C {lab_pin.sym} 20 610 0 1 {name=l73 sig_type=std_logic lab=m2}
N -20 550 -60 550 {lab=m1}
C {lab_pin.sym} -60 550 0 0 {name=l74 sig_type=std_logic lab=m1}
N 20 550 100 550 {lab=VDD}
C {lab_pin.sym} 100 550 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 850 0 0 {name=MN10 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 820 20 790 {lab=m2}
C {lab_pin.sym} 20 790 0 1 {name=l76 sig_type=std_logic lab=m2}
N 20 880 20 910 {lab=VSS}
C {lab_pin.sym} 20 910 0 1 {name=l77 sig_type=std_logic lab=VSS}
N -20 850 -60 850 {lab=m1}
C {lab_pin.sym} -60 850 0 0 {name=l78 sig_type=std_logic lab=m1}
N 20 850 100 850 {lab=VSS}
C {lab_pin.sym} 100 850 0 1 {name=l79 sig_type=std_logic lab=VSS}
T {slave forward: s1 = !m2, CLK high} 200 370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 550 0 0 {name=MP11 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 300 520 300 490 {lab=a3}
C {lab_pin.sym} 300 490 0 1 {name=l80 sig_type=std_logic lab=a3}
N 300 580 300 610 {lab=VDD}
C {lab_pin.sym} 300 610 0 1 {name=l81 sig_type=std_logic lab=VDD}
N 260 550 220 550 {lab=m2}
C {lab_pin.sym} 220 550 0 0 {name=l82 sig_type=std_logic lab=m2}
N 300 550 380 550 {lab=VDD}
C {lab_pin.sym} 380 550 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 850 0 0 {name=MN11 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 300 820 300 790 {lab=VSS}
C {lab_pin.sym} 300 790 0 1 {name=l84 sig_type=std_logic lab=VSS}
N 300 880 300 910 {lab=x3}
C {lab_pin.sym} 300 910 0 1 {name=l85 sig_type=std_logic lab=x3}
N 260 850 220 850 {lab=m2}
C {lab_pin.sym} 220 850 0 0 {name=l86 sig_type=std_logic lab=m2}
N 300 850 380 850 {lab=VSS}
C {lab_pin.sym} 380 850 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 550 0 0 {name=MP12 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 580 520 580 490 {lab=s1}
C {lab_pin.sym} 580 490 0 1 {name=l88 sig_type=std_logic lab=s1}
N 580 580 580 610 {lab=a3}
C {lab_pin.sym} 580 610 0 1 {name=l89 sig_type=std_logic lab=a3}
N 540 550 500 550 {lab=cb}
C {lab_pin.sym} 500 550 0 0 {name=l90 sig_type=std_logic lab=cb}
N 580 550 660 550 {lab=VDD}
C {lab_pin.sym} 660 550 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 850 0 0 {name=MN12 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 580 820 580 790 {lab=x3}
C {lab_pin.sym} 580 790 0 1 {name=l92 sig_type=std_logic lab=x3}
N 580 880 580 910 {lab=s1}
C {lab_pin.sym} 580 910 0 1 {name=l93 sig_type=std_logic lab=s1}
N 540 850 500 850 {lab=c}
C {lab_pin.sym} 500 850 0 0 {name=l94 sig_type=std_logic lab=c}
N 580 850 660 850 {lab=VSS}
C {lab_pin.sym} 660 850 0 1 {name=l95 sig_type=std_logic lab=VSS}
T {slave feedback: NAND(sq,RESET_B) -> s1, CLK low} 760 370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 550 0 0 {name=MP13 l=0.13u w=0.90u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 860 520 860 490 {lab=a4}
C {lab_pin.sym} 860 490 0 1 {name=l96 sig_type=std_logic lab=a4}
N 860 580 860 610 {lab=s1}
C {lab_pin.sym} 860 610 0 1 {name=l97 sig_type=std_logic lab=s1}
N 820 550 780 550 {lab=c}
C {lab_pin.sym} 780 550 0 0 {name=l98 sig_type=std_logic lab=c}
N 860 550 940 550 {lab=VDD}
C {lab_pin.sym} 940 550 0 1 {name=l99 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 850 0 0 {name=MN13 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 860 820 860 790 {lab=s1}
C {lab_pin.sym} 860 790 0 1 {name=l100 sig_type=std_logic lab=s1}
N 860 880 860 910 {lab=x4}
C {lab_pin.sym} 860 910 0 1 {name=l101 sig_type=std_logic lab=x4}
N 820 850 780 850 {lab=cb}
C {lab_pin.sym} 780 850 0 0 {name=l102 sig_type=std_logic lab=cb}
N 860 850 940 850 {lab=VSS}
C {lab_pin.sym} 940 850 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 550 0 0 {name=MP14 l=0.13u w=0.90u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1140 520 1140 490 {lab=VDD}
C {lab_pin.sym} 1140 490 0 1 {name=l104 sig_type=std_logic lab=VDD}
N 1140 580 1140 610 {lab=a4}
C {lab_pin.sym} 1140 610 0 1 {name=l105 sig_type=std_logic lab=a4}
N 1100 550 1060 550 {lab=sq}
C {lab_pin.sym} 1060 550 0 0 {name=l106 sig_type=std_logic lab=sq}
N 1140 550 1220 550 {lab=VDD}
C {lab_pin.sym} 1220 550 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 850 0 0 {name=MN14 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1140 820 1140 790 {lab=x4}
C {lab_pin.sym} 1140 790 0 1 {name=l108 sig_type=std_logic lab=x4}
N 1140 880 1140 910 {lab=y4}
C {lab_pin.sym} 1140 910 0 1 {name=l109 sig_type=std_logic lab=y4}
N 1100 850 1060 850 {lab=sq}
C {lab_pin.sym} 1060 850 0 0 {name=l110 sig_type=std_logic lab=sq}
N 1140 850 1220 850 {lab=VSS}
C {lab_pin.sym} 1220 850 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 550 0 0 {name=MP15 l=0.13u w=0.90u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1420 520 1420 490 {lab=s1}
C {lab_pin.sym} 1420 490 0 1 {name=l112 sig_type=std_logic lab=s1}
N 1420 580 1420 610 {lab=VDD}
C {lab_pin.sym} 1420 610 0 1 {name=l113 sig_type=std_logic lab=VDD}
N 1380 550 1340 550 {lab=RESET_B}
C {lab_pin.sym} 1340 550 0 0 {name=l114 sig_type=std_logic lab=RESET_B}
N 1420 550 1500 550 {lab=VDD}
C {lab_pin.sym} 1500 550 0 1 {name=l115 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 850 0 0 {name=MN15 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1420 820 1420 790 {lab=y4}
C {lab_pin.sym} 1420 790 0 1 {name=l116 sig_type=std_logic lab=y4}
N 1420 880 1420 910 {lab=VSS}
C {lab_pin.sym} 1420 910 0 1 {name=l117 sig_type=std_logic lab=VSS}
N 1380 850 1340 850 {lab=RESET_B}
C {lab_pin.sym} 1340 850 0 0 {name=l118 sig_type=std_logic lab=RESET_B}
N 1420 850 1500 850 {lab=VSS}
C {lab_pin.sym} 1500 850 0 1 {name=l119 sig_type=std_logic lab=VSS}
T {Q = !s1} 1600 370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 550 0 0 {name=MP17 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1700 520 1700 490 {lab=VDD}
C {lab_pin.sym} 1700 490 0 1 {name=l120 sig_type=std_logic lab=VDD}
N 1700 580 1700 610 {lab=Q}
C {lab_pin.sym} 1700 610 0 1 {name=l121 sig_type=std_logic lab=Q}
N 1660 550 1620 550 {lab=s1}
C {lab_pin.sym} 1620 550 0 0 {name=l122 sig_type=std_logic lab=s1}
N 1700 550 1780 550 {lab=VDD}
C {lab_pin.sym} 1780 550 0 1 {name=l123 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 850 0 0 {name=MN17 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1700 820 1700 790 {lab=Q}
C {lab_pin.sym} 1700 790 0 1 {name=l124 sig_type=std_logic lab=Q}
N 1700 880 1700 910 {lab=VSS}
C {lab_pin.sym} 1700 910 0 1 {name=l125 sig_type=std_logic lab=VSS}
N 1660 850 1620 850 {lab=s1}
C {lab_pin.sym} 1620 850 0 0 {name=l126 sig_type=std_logic lab=s1}
N 1700 850 1780 850 {lab=VSS}
C {lab_pin.sym} 1780 850 0 1 {name=l127 sig_type=std_logic lab=VSS}
T {Q_N = !sq} 1880 370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 550 0 0 {name=MP20 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1980 520 1980 490 {lab=VDD}
C {lab_pin.sym} 1980 490 0 1 {name=l128 sig_type=std_logic lab=VDD}
N 1980 580 1980 610 {lab=Q_N}
C {lab_pin.sym} 1980 610 0 1 {name=l129 sig_type=std_logic lab=Q_N}
N 1940 550 1900 550 {lab=sq}
C {lab_pin.sym} 1900 550 0 0 {name=l130 sig_type=std_logic lab=sq}
N 1980 550 2060 550 {lab=VDD}
C {lab_pin.sym} 2060 550 0 1 {name=l131 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 850 0 0 {name=MN20 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1980 820 1980 790 {lab=Q_N}
C {lab_pin.sym} 1980 790 0 1 {name=l132 sig_type=std_logic lab=Q_N}
N 1980 880 1980 910 {lab=VSS}
C {lab_pin.sym} 1980 910 0 1 {name=l133 sig_type=std_logic lab=VSS}
N 1940 850 1900 850 {lab=sq}
C {lab_pin.sym} 1900 850 0 0 {name=l134 sig_type=std_logic lab=sq}
N 1980 850 2060 850 {lab=VSS}
C {lab_pin.sym} 2060 850 0 1 {name=l135 sig_type=std_logic lab=VSS}
T {sq = !s1 (slave inverter)} 2160 370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 550 0 0 {name=MP16 l=0.13u w=0.90u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2260 520 2260 490 {lab=VDD}
C {lab_pin.sym} 2260 490 0 1 {name=l136 sig_type=std_logic lab=VDD}
N 2260 580 2260 610 {lab=sq}
C {lab_pin.sym} 2260 610 0 1 {name=l137 sig_type=std_logic lab=sq}
N 2220 550 2180 550 {lab=s1}
C {lab_pin.sym} 2180 550 0 0 {name=l138 sig_type=std_logic lab=s1}
N 2260 550 2340 550 {lab=VDD}
C {lab_pin.sym} 2340 550 0 1 {name=l139 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 850 0 0 {name=MN16 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2260 820 2260 790 {lab=sq}
C {lab_pin.sym} 2260 790 0 1 {name=l140 sig_type=std_logic lab=sq}
N 2260 880 2260 910 {lab=VSS}
C {lab_pin.sym} 2260 910 0 1 {name=l141 sig_type=std_logic lab=VSS}
N 2220 850 2180 850 {lab=s1}
C {lab_pin.sym} 2180 850 0 0 {name=l142 sig_type=std_logic lab=s1}
N 2260 850 2340 850 {lab=VSS}
C {lab_pin.sym} 2340 850 0 1 {name=l143 sig_type=std_logic lab=VSS}
T {Q = !s1, second finger} 2440 370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 550 0 0 {name=MP18 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2540 520 2540 490 {lab=VDD}
C {lab_pin.sym} 2540 490 0 1 {name=l300 sig_type=std_logic lab=VDD}
N 2540 580 2540 610 {lab=Q}
C {lab_pin.sym} 2540 610 0 1 {name=l301 sig_type=std_logic lab=Q}
N 2500 550 2460 550 {lab=s1}
C {lab_pin.sym} 2460 550 0 0 {name=l302 sig_type=std_logic lab=s1}
N 2540 550 2620 550 {lab=VDD}
C {lab_pin.sym} 2620 550 0 1 {name=l303 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 850 0 0 {name=MN18 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2540 820 2540 790 {lab=Q}
C {lab_pin.sym} 2540 790 0 1 {name=l304 sig_type=std_logic lab=Q}
N 2540 880 2540 910 {lab=VSS}
C {lab_pin.sym} 2540 910 0 1 {name=l305 sig_type=std_logic lab=VSS}
N 2500 850 2460 850 {lab=s1}
C {lab_pin.sym} 2460 850 0 0 {name=l306 sig_type=std_logic lab=s1}
N 2540 850 2620 850 {lab=VSS}
C {lab_pin.sym} 2620 850 0 1 {name=l307 sig_type=std_logic lab=VSS}
T {Q_N = !sq, second finger} 2720 370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 550 0 0 {name=MP21 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2820 520 2820 490 {lab=VDD}
C {lab_pin.sym} 2820 490 0 1 {name=l310 sig_type=std_logic lab=VDD}
N 2820 580 2820 610 {lab=Q_N}
C {lab_pin.sym} 2820 610 0 1 {name=l311 sig_type=std_logic lab=Q_N}
N 2780 550 2740 550 {lab=sq}
C {lab_pin.sym} 2740 550 0 0 {name=l312 sig_type=std_logic lab=sq}
N 2820 550 2900 550 {lab=VDD}
C {lab_pin.sym} 2900 550 0 1 {name=l313 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 850 0 0 {name=MN21 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2820 820 2820 790 {lab=Q_N}
C {lab_pin.sym} 2820 790 0 1 {name=l314 sig_type=std_logic lab=Q_N}
N 2820 880 2820 910 {lab=VSS}
C {lab_pin.sym} 2820 910 0 1 {name=l315 sig_type=std_logic lab=VSS}
N 2780 850 2740 850 {lab=sq}
C {lab_pin.sym} 2740 850 0 0 {name=l316 sig_type=std_logic lab=sq}
N 2820 850 2900 850 {lab=VSS}
C {lab_pin.sym} 2900 850 0 1 {name=l317 sig_type=std_logic lab=VSS}
T {clock: cb = !CLK, second finger} -80 1070 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1250 0 0 {name=MP0B l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 1220 20 1190 {lab=VDD}
C {lab_pin.sym} 20 1190 0 1 {name=l408 sig_type=std_logic lab=VDD}
N 20 1280 20 1310 {lab=cb}
C {lab_pin.sym} 20 1310 0 1 {name=l409 sig_type=std_logic lab=cb}
N -20 1250 -60 1250 {lab=CLK}
C {lab_pin.sym} -60 1250 0 0 {name=l410 sig_type=std_logic lab=CLK}
N 20 1250 100 1250 {lab=VDD}
C {lab_pin.sym} 100 1250 0 1 {name=l411 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1550 0 0 {name=MN0B l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 1520 20 1490 {lab=cb}
C {lab_pin.sym} 20 1490 0 1 {name=l412 sig_type=std_logic lab=cb}
N 20 1580 20 1610 {lab=VSS}
C {lab_pin.sym} 20 1610 0 1 {name=l413 sig_type=std_logic lab=VSS}
N -20 1550 -60 1550 {lab=CLK}
C {lab_pin.sym} -60 1550 0 0 {name=l414 sig_type=std_logic lab=CLK}
N 20 1550 100 1550 {lab=VSS}
C {lab_pin.sym} 100 1550 0 1 {name=l415 sig_type=std_logic lab=VSS}
