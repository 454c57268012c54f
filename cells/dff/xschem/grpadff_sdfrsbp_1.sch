v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {grpadff_sdfrsbp_1: scan D flip-flop (SCE = 1 selects SCD), rising CLK, async active-low SET_B and RESET_B, reset wins (hand-drawn; LVS reference cells/dff/sdfrs.cdl)} -400 -500 0 0 0.5 0.5 {}
T {PMOS row above NMOS row; each column one P/N pair; all L = 0.13u, ng = 1, m = 1} -400 -450 0 0 0.3 0.3 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=CLK}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=D}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=RESET_B}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=SCD}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=SCE}
C {ipin.sym} -400 -120 0 0 {name=p10 lab=SET_B}
C {opin.sym} -400 -100 0 0 {name=p6 lab=Q}
C {opin.sym} -400 -60 0 0 {name=p7 lab=Q_N}
C {iopin.sym} -400 -20 0 0 {name=p8 lab=VDD}
C {iopin.sym} -400 20 0 0 {name=p9 lab=VSS}
T {select: sb = !SCE} -80 -330 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MP30 l=0.13u w=0.90u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -180 20 -210 {lab=VDD}
C {lab_pin.sym} 20 -210 0 1 {name=l10 sig_type=std_logic lab=VDD}
N 20 -120 20 -90 {lab=sb}
C {lab_pin.sym} 20 -90 0 1 {name=l11 sig_type=std_logic lab=sb}
N -20 -150 -60 -150 {lab=SCE}
C {lab_pin.sym} -60 -150 0 0 {name=l12 sig_type=std_logic lab=SCE}
N 20 -150 100 -150 {lab=VDD}
C {lab_pin.sym} 100 -150 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MN30 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 120 20 90 {lab=sb}
C {lab_pin.sym} 20 90 0 1 {name=l14 sig_type=std_logic lab=sb}
N 20 180 20 210 {lab=VSS}
C {lab_pin.sym} 20 210 0 1 {name=l15 sig_type=std_logic lab=VSS}
N -20 150 -60 150 {lab=SCE}
C {lab_pin.sym} -60 150 0 0 {name=l16 sig_type=std_logic lab=SCE}
N 20 150 100 150 {lab=VSS}
C {lab_pin.sym} 100 150 0 1 {name=l17 sig_type=std_logic lab=VSS}
T {D stage: ym = !D, SCE = 0} 200 -330 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -150 0 0 {name=MP31 l=0.13u w=0.90u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 300 -180 300 -210 {lab=p0}
C {lab_pin.sym} 300 -210 0 1 {name=l18 sig_type=std_logic lab=p0}
N 300 -120 300 -90 {lab=VDD}
C {lab_pin.sym} 300 -90 0 1 {name=l19 sig_type=std_logic lab=VDD}
N 260 -150 220 -150 {lab=D}
C {lab_pin.sym} 220 -150 0 0 {name=l20 sig_type=std_logic lab=D}
N 300 -150 380 -150 {lab=VDD}
C {lab_pin.sym} 380 -150 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 150 0 0 {name=MN31 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 300 120 300 90 {lab=VSS}
C {lab_pin.sym} 300 90 0 1 {name=l22 sig_type=std_logic lab=VSS}
N 300 180 300 210 {lab=n0}
C {lab_pin.sym} 300 210 0 1 {name=l23 sig_type=std_logic lab=n0}
N 260 150 220 150 {lab=D}
C {lab_pin.sym} 220 150 0 0 {name=l24 sig_type=std_logic lab=D}
N 300 150 380 150 {lab=VSS}
C {lab_pin.sym} 380 150 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -150 0 0 {name=MP32 l=0.13u w=0.90u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 580 -180 580 -210 {lab=ym}
C {lab_pin.sym} 580 -210 0 1 {name=l26 sig_type=std_logic lab=ym}
N 580 -120 580 -90 {lab=p0}
C {lab_pin.sym} 580 -90 0 1 {name=l27 sig_type=std_logic lab=p0}
N 540 -150 500 -150 {lab=SCE}
C {lab_pin.sym} 500 -150 0 0 {name=l28 sig_type=std_logic lab=SCE}
N 580 -150 660 -150 {lab=VDD}
C {lab_pin.sym} 660 -150 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 150 0 0 {name=MN32 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 580 120 580 90 {lab=n0}
C {lab_pin.sym} 580 90 0 1 {name=l30 sig_type=std_logic lab=n0}
N 580 180 580 210 {lab=ym}
C {lab_pin.sym} 580 210 0 1 {name=l31 sig_type=std_logic lab=ym}
N 540 150 500 150 {lab=sb}
C {lab_pin.sym} 500 150 0 0 {name=l32 sig_type=std_logic lab=sb}
N 580 150 660 150 {lab=VSS}
C {lab_pin.sym} 660 150 0 1 {name=l33 sig_type=std_logic lab=VSS}
T {SCD stage: ym = !SCD, SCE = 1} 760 -330 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -150 0 0 {name=MP33 l=0.13u w=0.90u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 860 -180 860 -210 {lab=p1}
C {lab_pin.sym} 860 -210 0 1 {name=l34 sig_type=std_logic lab=p1}
N 860 -120 860 -90 {lab=ym}
C {lab_pin.sym} 860 -90 0 1 {name=l35 sig_type=std_logic lab=ym}
N 820 -150 780 -150 {lab=sb}
C {lab_pin.sym} 780 -150 0 0 {name=l36 sig_type=std_logic lab=sb}
N 860 -150 940 -150 {lab=VDD}
C {lab_pin.sym} 940 -150 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 150 0 0 {name=MN33 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 860 120 860 90 {lab=ym}
C {lab_pin.sym} 860 90 0 1 {name=l38 sig_type=std_logic lab=ym}
N 860 180 860 210 {lab=n1}
C {lab_pin.sym} 860 210 0 1 {name=l39 sig_type=std_logic lab=n1}
N 820 150 780 150 {lab=SCE}
C {lab_pin.sym} 780 150 0 0 {name=l40 sig_type=std_logic lab=SCE}
N 860 150 940 150 {lab=VSS}
C {lab_pin.sym} 940 150 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -150 0 0 {name=MP34 l=0.13u w=0.90u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1140 -180 1140 -210 {lab=VDD}
C {lab_pin.sym} 1140 -210 0 1 {name=l42 sig_type=std_logic lab=VDD}
N 1140 -120 1140 -90 {lab=p1}
C {lab_pin.sym} 1140 -90 0 1 {name=l43 sig_type=std_logic lab=p1}
N 1100 -150 1060 -150 {lab=SCD}
C {lab_pin.sym} 1060 -150 0 0 {name=l44 sig_type=std_logic lab=SCD}
N 1140 -150 1220 -150 {lab=VDD}
C {lab_pin.sym} 1220 -150 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 150 0 0 {name=MN34 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1140 120 1140 90 {lab=n1}
C {lab_pin.sym} 1140 90 0 1 {name=l46 sig_type=std_logic lab=n1}
N 1140 180 1140 210 {lab=VSS}
C {lab_pin.sym} 1140 210 0 1 {name=l47 sig_type=std_logic lab=VSS}
N 1100 150 1060 150 {lab=SCD}
C {lab_pin.sym} 1060 150 0 0 {name=l48 sig_type=std_logic lab=SCD}
N 1140 150 1220 150 {lab=VSS}
C {lab_pin.sym} 1220 150 0 1 {name=l49 sig_type=std_logic lab=VSS}
T {dm = !ym} 1320 -330 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -150 0 0 {name=MP35 l=0.13u w=0.90u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1420 -180 1420 -210 {lab=VDD}
C {lab_pin.sym} 1420 -210 0 1 {name=l50 sig_type=std_logic lab=VDD}
N 1420 -120 1420 -90 {lab=dm}
C {lab_pin.sym} 1420 -90 0 1 {name=l51 sig_type=std_logic lab=dm}
N 1380 -150 1340 -150 {lab=ym}
C {lab_pin.sym} 1340 -150 0 0 {name=l52 sig_type=std_logic lab=ym}
N 1420 -150 1500 -150 {lab=VDD}
C {lab_pin.sym} 1500 -150 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 150 0 0 {name=MN35 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1420 120 1420 90 {lab=dm}
C {lab_pin.sym} 1420 90 0 1 {name=l54 sig_type=std_logic lab=dm}
N 1420 180 1420 210 {lab=VSS}
C {lab_pin.sym} 1420 210 0 1 {name=l55 sig_type=std_logic lab=VSS}
N 1380 150 1340 150 {lab=ym}
C {lab_pin.sym} 1340 150 0 0 {name=l56 sig_type=std_logic lab=ym}
N 1420 150 1500 150 {lab=VSS}
C {lab_pin.sym} 1500 150 0 1 {name=l57 sig_type=std_logic lab=VSS}
T {clock: cb = !CLK} -80 370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 550 0 0 {name=MP0 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 520 20 490 {lab=VDD}
C {lab_pin.sym} 20 490 0 1 {name=l58 sig_type=std_logic lab=VDD}
N 20 580 20 610 {lab=cb}
C {lab_pin.sym} 20 610 0 1 {name=l59 sig_type=std_logic lab=cb}
N -20 550 -60 550 {lab=CLK}
C {lab_pin.sym} -60 550 0 0 {name=l60 sig_type=std_logic lab=CLK}
N 20 550 100 550 {lab=VDD}
C {lab_pin.sym} 100 550 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 850 0 0 {name=MN0 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 820 20 790 {lab=cb}
C {lab_pin.sym} 20 790 0 1 {name=l62 sig_type=std_logic lab=cb}
N 20 880 20 910 {lab=VSS}
C {lab_pin.sym} 20 910 0 1 {name=l63 sig_type=std_logic lab=VSS}
N -20 850 -60 850 {lab=CLK}
C {lab_pin.sym} -60 850 0 0 {name=l64 sig_type=std_logic lab=CLK}
N 20 850 100 850 {lab=VSS}
C {lab_pin.sym} 100 850 0 1 {name=l65 sig_type=std_logic lab=VSS}
T {c = !cb} 200 370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 550 0 0 {name=MP1 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 300 520 300 490 {lab=VDD}
C {lab_pin.sym} 300 490 0 1 {name=l66 sig_type=std_logic lab=VDD}
N 300 580 300 610 {lab=c}
C {lab_pin.sym} 300 610 0 1 {name=l67 sig_type=std_logic lab=c}
N 260 550 220 550 {lab=cb}
C {lab_pin.sym} 220 550 0 0 {name=l68 sig_type=std_logic lab=cb}
N 300 550 380 550 {lab=VDD}
C {lab_pin.sym} 380 550 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 850 0 0 {name=MN1 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 300 820 300 790 {lab=c}
C {lab_pin.sym} 300 790 0 1 {name=l70 sig_type=std_logic lab=c}
N 300 880 300 910 {lab=VSS}
C {lab_pin.sym} 300 910 0 1 {name=l71 sig_type=std_logic lab=VSS}
N 260 850 220 850 {lab=cb}
C {lab_pin.sym} 220 850 0 0 {name=l72 sig_type=std_logic lab=cb}
N 300 850 380 850 {lab=VSS}
C {lab_pin.sym} 380 850 0 1 {name=l73 sig_type=std_logic lab=VSS}
T {master input: NAND(dm,RESET_B) -> m1, CLK low} 480 370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 550 0 0 {name=MP3 l=0.13u w=0.90u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 580 520 580 490 {lab=VDD}
C {lab_pin.sym} 580 490 0 1 {name=l74 sig_type=std_logic lab=VDD}
N 580 580 580 610 {lab=m1}
C {lab_pin.sym} 580 610 0 1 {name=l75 sig_type=std_logic lab=m1}
N 540 550 500 550 {lab=RESET_B}
C {lab_pin.sym} 500 550 0 0 {name=l76 sig_type=std_logic lab=RESET_B}
N 580 550 660 550 {lab=VDD}
C {lab_pin.sym} 660 550 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 850 0 0 {name=MN3 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 580 820 580 790 {lab=VSS}
C {lab_pin.sym} 580 790 0 1 {name=l78 sig_type=std_logic lab=VSS}
N 580 880 580 910 {lab=y}
C {lab_pin.sym} 580 910 0 1 {name=l79 sig_type=std_logic lab=y}
N 540 850 500 850 {lab=RESET_B}
C {lab_pin.sym} 500 850 0 0 {name=l80 sig_type=std_logic lab=RESET_B}
N 580 850 660 850 {lab=VSS}
C {lab_pin.sym} 660 850 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 550 0 0 {name=MP4 l=0.13u w=0.90u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 860 520 860 490 {lab=a}
C {lab_pin.sym} 860 490 0 1 {name=l82 sig_type=std_logic lab=a}
N 860 580 860 610 {lab=VDD}
C {lab_pin.sym} 860 610 0 1 {name=l83 sig_type=std_logic lab=VDD}
N 820 550 780 550 {lab=dm}
C {lab_pin.sym} 780 550 0 0 {name=l84 sig_type=std_logic lab=dm}
N 860 550 940 550 {lab=VDD}
C {lab_pin.sym} 940 550 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 850 0 0 {name=MN4 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 860 820 860 790 {lab=y}
C {lab_pin.sym} 860 790 0 1 {name=l86 sig_type=std_logic lab=y}
N 860 880 860 910 {lab=x}
C {lab_pin.sym} 860 910 0 1 {name=l87 sig_type=std_logic lab=x}
N 820 850 780 850 {lab=dm}
C {lab_pin.sym} 780 850 0 0 {name=l88 sig_type=std_logic lab=dm}
N 860 850 940 850 {lab=VSS}
C {lab_pin.sym} 940 850 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 550 0 0 {name=MP5 l=0.13u w=0.90u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1140 520 1140 490 {lab=m1}
C {lab_pin.sym} 1140 490 0 1 {name=l90 sig_type=std_logic lab=m1}
N 1140 580 1140 610 {lab=a}
C {lab_pin.sym} 1140 610 0 1 {name=l91 sig_type=std_logic lab=a}
N 1100 550 1060 550 {lab=c}
C {lab_pin.sym} 1060 550 0 0 {name=l92 sig_type=std_logic lab=c}
N 1140 550 1220 550 {lab=VDD}
C {lab_pin.sym} 1220 550 0 1 {name=l93 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 850 0 0 {name=MN5 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1140 820 1140 790 {lab=x}
C {lab_pin.sym} 1140 790 0 1 {name=l94 sig_type=std_logic lab=x}
N 1140 880 1140 910 {lab=m1}
C {lab_pin.sym} 1140 910 0 1 {name=l95 sig_type=std_logic lab=m1}
N 1100 850 1060 850 {lab=cb}
C {lab_pin.sym} 1060 850 0 0 {name=l96 sig_type=std_logic lab=cb}
N 1140 850 1220 850 {lab=VSS}
C {lab_pin.sym} 1220 850 0 1 {name=l97 sig_type=std_logic lab=VSS}
T {master feedback: NAND(m2,RESET_B) -> m1, CLK high} 1320 370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 550 0 0 {name=MP6 l=0.13u w=0.90u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1420 520 1420 490 {lab=a2}
C {lab_pin.sym} 1420 490 0 1 {name=l98 sig_type=std_logic lab=a2}
N 1420 580 1420 610 {lab=m1}
C {lab_pin.sym} 1420 610 0 1 {name=l99 sig_type=std_logic lab=m1}
N 1380 550 1340 550 {lab=cb}
C {lab_pin.sym} 1340 550 0 0 {name=l100 sig_type=std_logic lab=cb}
N 1420 550 1500 550 {lab=VDD}
C {lab_pin.sym} 1500 550 0 1 {name=l101 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 850 0 0 {name=MN6 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1420 820 1420 790 {lab=m1}
C {lab_pin.sym} 1420 790 0 1 {name=l102 sig_type=std_logic lab=m1}
N 1420 880 1420 910 {lab=x2}
C {lab_pin.sym} 1420 910 0 1 {name=l103 sig_type=std_logic lab=x2}
N 1380 850 1340 850 {lab=c}
C {lab_pin.sym} 1340 850 0 0 {name=l104 sig_type=std_logic lab=c}
N 1420 850 1500 850 {lab=VSS}
C {lab_pin.sym} 1500 850 0 1 {name=l105 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 550 0 0 {name=MP7 l=0.13u w=0.90u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1700 520 1700 490 {lab=VDD}
C {lab_pin.sym} 1700 490 0 1 {name=l106 sig_type=std_logic lab=VDD}
N 1700 580 1700 610 {lab=a2}
C {lab_pin.sym} 1700 610 0 1 {name=l107 sig_type=std_logic lab=a2}
N 1660 550 1620 550 {lab=m2}
C {lab_pin.sym} 1620 550 0 0 {name=l108 sig_type=std_logic lab=m2}
N 1700 550 1780 550 {lab=VDD}
C {lab_pin.sym} 1780 550 0 1 {name=l109 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 850 0 0 {name=MN7 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1700 820 1700 790 {lab=x2}
C {lab_pin.sym} 1700 790 0 1 {name=l110 sig_type=std_logic lab=x2}
N 1700 880 1700 910 {lab=z}
C {lab_pin.sym} 1700 910 0 1 {name=l111 sig_type=std_logic lab=z}
N 1660 850 1620 850 {lab=m2}
C {lab_pin.sym} 1620 850 0 0 {name=l112 sig_type=std_logic lab=m2}
N 1700 850 1780 850 {lab=VSS}
C {lab_pin.sym} 1780 850 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 550 0 0 {name=MP8 l=0.13u w=0.90u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1980 520 1980 490 {lab=m1}
C {lab_pin.sym} 1980 490 0 1 {name=l114 sig_type=std_logic lab=m1}
N 1980 580 1980 610 {lab=VDD}
C {lab_pin.sym} 1980 610 0 1 {name=l115 sig_type=std_logic lab=VDD}
N 1940 550 1900 550 {lab=RESET_B}
C {lab_pin.sym} 1900 550 0 0 {name=l116 sig_type=std_logic lab=RESET_B}
N 1980 550 2060 550 {lab=VDD}
C {lab_pin.sym} 2060 550 0 1 {name=l117 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 850 0 0 {name=MN8 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1980 820 1980 790 {lab=z}
C {lab_pin.sym} 1980 790 0 1 {name=l118 sig_type=std_logic lab=z}
N 1980 880 1980 910 {lab=VSS}
C {lab_pin.sym} 1980 910 0 1 {name=l119 sig_type=std_logic lab=VSS}
N 1940 850 1900 850 {lab=RESET_B}
C {lab_pin.sym} 1900 850 0 0 {name=l120 sig_type=std_logic lab=RESET_B}
N 1980 850 2060 850 {lab=VSS}
C {lab_pin.sym} 2060 850 0 1 {name=l121 sig_type=std_logic lab=VSS}
T {m2 = NAND(m1, se): MP10, MN10 with MP18, MN18} -80 1070 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1250 0 0 {name=MP10 l=0.13u w=0.90u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 1220 20 1190 {lab=VDD}
C {lab_pin.sym} 20 1190 0 1 {name=l122 sig_type=std_logic lab=VDD}
N 20 1280 20 1310 {lab=m2}
C {lab_pin.sym} 20 1310 0 1 {name=l123 sig_type=std_logic lab=m2}
N -20 1250 -60 1250 {lab=m1}
C {lab_pin.sym} -60 1250 0 0 {name=l124 sig_type=std_logic lab=m1}
N 20 1250 100 1250 {lab=VDD}
C {lab_pin.sym} 100 1250 0 1 {name=l125 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1550 0 0 {name=MN10 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 1520 20 1490 {lab=m2}
C {lab_pin.sym} 20 1490 0 1 {name=l126 sig_type=std_logic lab=m2}
N 20 1580 20 1610 {lab=k1}
C {lab_pin.sym} 20 1610 0 1 {name=l127 sig_type=std_logic lab=k1}
N -20 1550 -60 1550 {lab=m1}
C {lab_pin.sym} -60 1550 0 0 {name=l128 sig_type=std_logic lab=m1}
N 20 1550 100 1550 {lab=VSS}
C {lab_pin.sym} 100 1550 0 1 {name=l129 sig_type=std_logic lab=VSS}
T {slave forward: s1 = !m2, CLK high} 200 1070 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 1250 0 0 {name=MP11 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 300 1220 300 1190 {lab=a3}
C {lab_pin.sym} 300 1190 0 1 {name=l130 sig_type=std_logic lab=a3}
N 300 1280 300 1310 {lab=VDD}
C {lab_pin.sym} 300 1310 0 1 {name=l131 sig_type=std_logic lab=VDD}
N 260 1250 220 1250 {lab=m2}
C {lab_pin.sym} 220 1250 0 0 {name=l132 sig_type=std_logic lab=m2}
N 300 1250 380 1250 {lab=VDD}
C {lab_pin.sym} 380 1250 0 1 {name=l133 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 1550 0 0 {name=MN11 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 300 1520 300 1490 {lab=VSS}
C {lab_pin.sym} 300 1490 0 1 {name=l134 sig_type=std_logic lab=VSS}
N 300 1580 300 1610 {lab=x3}
C {lab_pin.sym} 300 1610 0 1 {name=l135 sig_type=std_logic lab=x3}
N 260 1550 220 1550 {lab=m2}
C {lab_pin.sym} 220 1550 0 0 {name=l136 sig_type=std_logic lab=m2}
N 300 1550 380 1550 {lab=VSS}
C {lab_pin.sym} 380 1550 0 1 {name=l137 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1250 0 0 {name=MP12 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 580 1220 580 1190 {lab=s1}
C {lab_pin.sym} 580 1190 0 1 {name=l138 sig_type=std_logic lab=s1}
N 580 1280 580 1310 {lab=a3}
C {lab_pin.sym} 580 1310 0 1 {name=l139 sig_type=std_logic lab=a3}
N 540 1250 500 1250 {lab=cb}
C {lab_pin.sym} 500 1250 0 0 {name=l140 sig_type=std_logic lab=cb}
N 580 1250 660 1250 {lab=VDD}
C {lab_pin.sym} 660 1250 0 1 {name=l141 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1550 0 0 {name=MN12 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 580 1520 580 1490 {lab=x3}
C {lab_pin.sym} 580 1490 0 1 {name=l142 sig_type=std_logic lab=x3}
N 580 1580 580 1610 {lab=s1}
C {lab_pin.sym} 580 1610 0 1 {name=l143 sig_type=std_logic lab=s1}
N 540 1550 500 1550 {lab=c}
C {lab_pin.sym} 500 1550 0 0 {name=l144 sig_type=std_logic lab=c}
N 580 1550 660 1550 {lab=VSS}
C {lab_pin.sym} 660 1550 0 1 {name=l145 sig_type=std_logic lab=VSS}
T {slave feedback: NAND(sq,RESET_B) -> s1, CLK low} 760 1070 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1250 0 0 {name=MP13 l=0.13u w=0.90u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 860 1220 860 1190 {lab=a4}
C {lab_pin.sym} 860 1190 0 1 {name=l146 sig_type=std_logic lab=a4}
N 860 1280 860 1310 {lab=s1}
C {lab_pin.sym} 860 1310 0 1 {name=l147 sig_type=std_logic lab=s1}
N 820 1250 780 1250 {lab=c}
C {lab_pin.sym} 780 1250 0 0 {name=l148 sig_type=std_logic lab=c}
N 860 1250 940 1250 {lab=VDD}
C {lab_pin.sym} 940 1250 0 1 {name=l149 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1550 0 0 {name=MN13 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 860 1520 860 1490 {lab=s1}
C {lab_pin.sym} 860 1490 0 1 {name=l150 sig_type=std_logic lab=s1}
N 860 1580 860 1610 {lab=x4}
C {lab_pin.sym} 860 1610 0 1 {name=l151 sig_type=std_logic lab=x4}
N 820 1550 780 1550 {lab=cb}
C {lab_pin.sym} 780 1550 0 0 {name=l152 sig_type=std_logic lab=cb}
N 860 1550 940 1550 {lab=VSS}
C {lab_pin.sym} 940 1550 0 1 {name=l153 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 1250 0 0 {name=MP14 l=0.13u w=0.90u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1140 1220 1140 1190 {lab=VDD}
C {lab_pin.sym} 1140 1190 0 1 {name=l154 sig_type=std_logic lab=VDD}
N 1140 1280 1140 1310 {lab=a4}
C {lab_pin.sym} 1140 1310 0 1 {name=l155 sig_type=std_logic lab=a4}
N 1100 1250 1060 1250 {lab=sq}
C {lab_pin.sym} 1060 1250 0 0 {name=l156 sig_type=std_logic lab=sq}
N 1140 1250 1220 1250 {lab=VDD}
C {lab_pin.sym} 1220 1250 0 1 {name=l157 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1550 0 0 {name=MN14 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1140 1520 1140 1490 {lab=x4}
C {lab_pin.sym} 1140 1490 0 1 {name=l158 sig_type=std_logic lab=x4}
N 1140 1580 1140 1610 {lab=y4}
C {lab_pin.sym} 1140 1610 0 1 {name=l159 sig_type=std_logic lab=y4}
N 1100 1550 1060 1550 {lab=sq}
C {lab_pin.sym} 1060 1550 0 0 {name=l160 sig_type=std_logic lab=sq}
N 1140 1550 1220 1550 {lab=VSS}
C {lab_pin.sym} 1220 1550 0 1 {name=l161 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1250 0 0 {name=MP15 l=0.13u w=0.90u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1420 1220 1420 1190 {lab=s1}
C {lab_pin.sym} 1420 1190 0 1 {name=l162 sig_type=std_logic lab=s1}
N 1420 1280 1420 1310 {lab=VDD}
C {lab_pin.sym} 1420 1310 0 1 {name=l163 sig_type=std_logic lab=VDD}
N 1380 1250 1340 1250 {lab=RESET_B}
C {lab_pin.sym} 1340 1250 0 0 {name=l164 sig_type=std_logic lab=RESET_B}
N 1420 1250 1500 1250 {lab=VDD}
C {lab_pin.sym} 1500 1250 0 1 {name=l165 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1550 0 0 {name=MN15 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1420 1520 1420 1490 {lab=y4}
C {lab_pin.sym} 1420 1490 0 1 {name=l166 sig_type=std_logic lab=y4}
N 1420 1580 1420 1610 {lab=VSS}
C {lab_pin.sym} 1420 1610 0 1 {name=l167 sig_type=std_logic lab=VSS}
N 1380 1550 1340 1550 {lab=RESET_B}
C {lab_pin.sym} 1340 1550 0 0 {name=l168 sig_type=std_logic lab=RESET_B}
N 1420 1550 1500 1550 {lab=VSS}
C {lab_pin.sym} 1500 1550 0 1 {name=l169 sig_type=std_logic lab=VSS}
T {Q = !s1} 1600 1070 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1250 0 0 {name=MP17 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1700 1220 1700 1190 {lab=VDD}
C {lab_pin.sym} 1700 1190 0 1 {name=l170 sig_type=std_logic lab=VDD}
N 1700 1280 1700 1310 {lab=Q}
C {lab_pin.sym} 1700 1310 0 1 {name=l171 sig_type=std_logic lab=Q}
N 1660 1250 1620 1250 {lab=s1}
C {lab_pin.sym} 1620 1250 0 0 {name=l172 sig_type=std_logic lab=s1}
N 1700 1250 1780 1250 {lab=VDD}
C {lab_pin.sym} 1780 1250 0 1 {name=l173 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1550 0 0 {name=MN17 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1700 1520 1700 1490 {lab=Q}
C {lab_pin.sym} 1700 1490 0 1 {name=l174 sig_type=std_logic lab=Q}
N 1700 1580 1700 1610 {lab=VSS}
C {lab_pin.sym} 1700 1610 0 1 {name=l175 sig_type=std_logic lab=VSS}
N 1660 1550 1620 1550 {lab=s1}
C {lab_pin.sym} 1620 1550 0 0 {name=l176 sig_type=std_logic lab=s1}
N 1700 1550 1780 1550 {lab=VSS}
C {lab_pin.sym} 1780 1550 0 1 {name=l177 sig_type=std_logic lab=VSS}
T {Q_N = !sq} 1880 1070 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 1250 0 0 {name=MP20 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1980 1220 1980 1190 {lab=VDD}
C {lab_pin.sym} 1980 1190 0 1 {name=l178 sig_type=std_logic lab=VDD}
N 1980 1280 1980 1310 {lab=Q_N}
C {lab_pin.sym} 1980 1310 0 1 {name=l179 sig_type=std_logic lab=Q_N}
N 1940 1250 1900 1250 {lab=sq}
C {lab_pin.sym} 1900 1250 0 0 {name=l180 sig_type=std_logic lab=sq}
N 1980 1250 2060 1250 {lab=VDD}
C {lab_pin.sym} 2060 1250 0 1 {name=l181 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 1550 0 0 {name=MN20 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1980 1520 1980 1490 {lab=Q_N}
C {lab_pin.sym} 1980 1490 0 1 {name=l182 sig_type=std_logic lab=Q_N}
N 1980 1580 1980 1610 {lab=VSS}
C {lab_pin.sym} 1980 1610 0 1 {name=l183 sig_type=std_logic lab=VSS}
N 1940 1550 1900 1550 {lab=sq}
C {lab_pin.sym} 1900 1550 0 0 {name=l184 sig_type=std_logic lab=sq}
N 1980 1550 2060 1550 {lab=VSS}
C {lab_pin.sym} 2060 1550 0 1 {name=l185 sig_type=std_logic lab=VSS}
T {sq = NAND(s1, se): MP16, MN16 with MP19, MN19} 2160 1070 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 1250 0 0 {name=MP16 l=0.13u w=0.90u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2260 1220 2260 1190 {lab=VDD}
C {lab_pin.sym} 2260 1190 0 1 {name=l186 sig_type=std_logic lab=VDD}
N 2260 1280 2260 1310 {lab=sq}
C {lab_pin.sym} 2260 1310 0 1 {name=l187 sig_type=std_logic lab=sq}
N 2220 1250 2180 1250 {lab=s1}
C {lab_pin.sym} 2180 1250 0 0 {name=l188 sig_type=std_logic lab=s1}
N 2260 1250 2340 1250 {lab=VDD}
C {lab_pin.sym} 2340 1250 0 1 {name=l189 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 1550 0 0 {name=MN16 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2260 1520 2260 1490 {lab=sq}
C {lab_pin.sym} 2260 1490 0 1 {name=l190 sig_type=std_logic lab=sq}
N 2260 1580 2260 1610 {lab=k2}
C {lab_pin.sym} 2260 1610 0 1 {name=l191 sig_type=std_logic lab=k2}
N 2220 1550 2180 1550 {lab=s1}
C {lab_pin.sym} 2180 1550 0 0 {name=l192 sig_type=std_logic lab=s1}
N 2260 1550 2340 1550 {lab=VSS}
C {lab_pin.sym} 2340 1550 0 1 {name=l193 sig_type=std_logic lab=VSS}
T {set chain: sn = !SET_B, se = NAND(sn, RESET_B)} 2480 -330 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 -150 0 0 {name=MP40 l=0.13u w=0.90u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2580 -180 2580 -210 {lab=VDD}
C {lab_pin.sym} 2580 -210 0 1 {name=l301 sig_type=std_logic lab=VDD}
N 2580 -120 2580 -90 {lab=sn}
C {lab_pin.sym} 2580 -90 0 1 {name=l302 sig_type=std_logic lab=sn}
N 2540 -150 2500 -150 {lab=SET_B}
C {lab_pin.sym} 2500 -150 0 0 {name=l303 sig_type=std_logic lab=SET_B}
N 2580 -150 2660 -150 {lab=VDD}
C {lab_pin.sym} 2660 -150 0 1 {name=l304 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 150 0 0 {name=MN40 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2580 120 2580 90 {lab=sn}
C {lab_pin.sym} 2580 90 0 1 {name=l305 sig_type=std_logic lab=sn}
N 2580 180 2580 210 {lab=VSS}
C {lab_pin.sym} 2580 210 0 1 {name=l306 sig_type=std_logic lab=VSS}
N 2540 150 2500 150 {lab=SET_B}
C {lab_pin.sym} 2500 150 0 0 {name=l307 sig_type=std_logic lab=SET_B}
N 2580 150 2660 150 {lab=VSS}
C {lab_pin.sym} 2660 150 0 1 {name=l308 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2840 -150 0 0 {name=MP41 l=0.13u w=0.90u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2860 -180 2860 -210 {lab=VDD}
C {lab_pin.sym} 2860 -210 0 1 {name=l309 sig_type=std_logic lab=VDD}
N 2860 -120 2860 -90 {lab=se}
C {lab_pin.sym} 2860 -90 0 1 {name=l310 sig_type=std_logic lab=se}
N 2820 -150 2780 -150 {lab=RESET_B}
C {lab_pin.sym} 2780 -150 0 0 {name=l311 sig_type=std_logic lab=RESET_B}
N 2860 -150 2940 -150 {lab=VDD}
C {lab_pin.sym} 2940 -150 0 1 {name=l312 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2840 150 0 0 {name=MN41 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2860 120 2860 90 {lab=k3}
C {lab_pin.sym} 2860 90 0 1 {name=l313 sig_type=std_logic lab=k3}
N 2860 180 2860 210 {lab=VSS}
C {lab_pin.sym} 2860 210 0 1 {name=l314 sig_type=std_logic lab=VSS}
N 2820 150 2780 150 {lab=RESET_B}
C {lab_pin.sym} 2780 150 0 0 {name=l315 sig_type=std_logic lab=RESET_B}
N 2860 150 2940 150 {lab=VSS}
C {lab_pin.sym} 2940 150 0 1 {name=l316 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 -150 0 0 {name=MP42 l=0.13u w=0.90u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3140 -180 3140 -210 {lab=VDD}
C {lab_pin.sym} 3140 -210 0 1 {name=l317 sig_type=std_logic lab=VDD}
N 3140 -120 3140 -90 {lab=se}
C {lab_pin.sym} 3140 -90 0 1 {name=l318 sig_type=std_logic lab=se}
N 3100 -150 3060 -150 {lab=sn}
C {lab_pin.sym} 3060 -150 0 0 {name=l319 sig_type=std_logic lab=sn}
N 3140 -150 3220 -150 {lab=VDD}
C {lab_pin.sym} 3220 -150 0 1 {name=l320 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 150 0 0 {name=MN42 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3140 120 3140 90 {lab=se}
C {lab_pin.sym} 3140 90 0 1 {name=l321 sig_type=std_logic lab=se}
N 3140 180 3140 210 {lab=k3}
C {lab_pin.sym} 3140 210 0 1 {name=l322 sig_type=std_logic lab=k3}
N 3100 150 3060 150 {lab=sn}
C {lab_pin.sym} 3060 150 0 0 {name=l323 sig_type=std_logic lab=sn}
N 3140 150 3220 150 {lab=VSS}
C {lab_pin.sym} 3220 150 0 1 {name=l324 sig_type=std_logic lab=VSS}
T {NAND halves on se} 2480 370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 550 0 0 {name=MP18 l=0.13u w=0.90u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2580 520 2580 490 {lab=VDD}
C {lab_pin.sym} 2580 490 0 1 {name=l325 sig_type=std_logic lab=VDD}
N 2580 580 2580 610 {lab=m2}
C {lab_pin.sym} 2580 610 0 1 {name=l326 sig_type=std_logic lab=m2}
N 2540 550 2500 550 {lab=se}
C {lab_pin.sym} 2500 550 0 0 {name=l327 sig_type=std_logic lab=se}
N 2580 550 2660 550 {lab=VDD}
C {lab_pin.sym} 2660 550 0 1 {name=l328 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 850 0 0 {name=MN18 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2580 820 2580 790 {lab=k1}
C {lab_pin.sym} 2580 790 0 1 {name=l329 sig_type=std_logic lab=k1}
N 2580 880 2580 910 {lab=VSS}
C {lab_pin.sym} 2580 910 0 1 {name=l330 sig_type=std_logic lab=VSS}
N 2540 850 2500 850 {lab=se}
C {lab_pin.sym} 2500 850 0 0 {name=l331 sig_type=std_logic lab=se}
N 2580 850 2660 850 {lab=VSS}
C {lab_pin.sym} 2660 850 0 1 {name=l332 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2840 550 0 0 {name=MP19 l=0.13u w=0.90u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2860 520 2860 490 {lab=VDD}
C {lab_pin.sym} 2860 490 0 1 {name=l333 sig_type=std_logic lab=VDD}
N 2860 580 2860 610 {lab=sq}
C {lab_pin.sym} 2860 610 0 1 {name=l334 sig_type=std_logic lab=sq}
N 2820 550 2780 550 {lab=se}
C {lab_pin.sym} 2780 550 0 0 {name=l335 sig_type=std_logic lab=se}
N 2860 550 2940 550 {lab=VDD}
C {lab_pin.sym} 2940 550 0 1 {name=l336 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2840 850 0 0 {name=MN19 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2860 820 2860 790 {lab=k2}
C {lab_pin.sym} 2860 790 0 1 {name=l337 sig_type=std_logic lab=k2}
N 2860 880 2860 910 {lab=VSS}
C {lab_pin.sym} 2860 910 0 1 {name=l338 sig_type=std_logic lab=VSS}
N 2820 850 2780 850 {lab=se}
C {lab_pin.sym} 2780 850 0 0 {name=l339 sig_type=std_logic lab=se}
N 2860 850 2940 850 {lab=VSS}
C {lab_pin.sym} 2940 850 0 1 {name=l340 sig_type=std_logic lab=VSS}
T {clock: cb = !CLK, second pull-down finger} -80 1770 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1850 0 0 {name=MN0B l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 1820 20 1790 {lab=cb}
C {lab_pin.sym} 20 1790 0 1 {name=l400 sig_type=std_logic lab=cb}
N 20 1880 20 1910 {lab=VSS}
C {lab_pin.sym} 20 1910 0 1 {name=l401 sig_type=std_logic lab=VSS}
N -20 1850 -60 1850 {lab=CLK}
C {lab_pin.sym} -60 1850 0 0 {name=l402 sig_type=std_logic lab=CLK}
N 20 1850 100 1850 {lab=VSS}
C {lab_pin.sym} 100 1850 0 1 {name=l403 sig_type=std_logic lab=VSS}
