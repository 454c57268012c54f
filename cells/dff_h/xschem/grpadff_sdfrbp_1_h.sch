v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {grpadff_sdfrbp_1_h: hardened scan D flip-flop (SCE = 1 selects SCD), rising CLK, async active-low RESET_B, DICE master and slave (hand-drawn; LVS reference cells/dff_h/dice.cdl)} -800 -1400 0 0 0.5 0.5 {}
T {PMOS drawn above NMOS; all L = 0.13u, ng = 1, m = 1; nets between groups joined by name} -800 -1340 0 0 0.3 0.3 {}
T {master written while CLK low (c = 0, cb = 1), holding while CLK high; slave written while CLK high, holding while CLK low} -800 -1300 0 0 0.3 0.3 {}
T {each DICE latch: node k pulled up by a PMOS gated by node k-1, pulled down by an NMOS gated by node k+1; k1 = k3, k2 = k4 = !k1 when settled} -800 -1260 0 0 0.3 0.3 {}
T {pins (CDL order)} -800 -1160 0 0 0.25 0.25 {}
C {opin.sym} -760 -1100 0 0 {name=p1 lab=Q}
C {opin.sym} -760 -1060 0 0 {name=p2 lab=Q_N}
C {ipin.sym} -760 -1020 0 0 {name=p3 lab=CLK}
C {ipin.sym} -760 -980 0 0 {name=p4 lab=D}
C {ipin.sym} -760 -940 0 0 {name=p5 lab=RESET_B}
C {ipin.sym} -760 -900 0 0 {name=p6 lab=SCD}
C {ipin.sym} -760 -860 0 0 {name=p7 lab=SCE}
C {iopin.sym} -760 -820 0 0 {name=p8 lab=VDD}
C {iopin.sym} -760 -780 0 0 {name=p9 lab=VSS}
T {scan mux: ym = !D (SCE = 0) or !SCD (SCE = 1), dm = !ym} -420 -1150 0 0 0.3 0.3 {}
T {select: sb = !SCE} -420 -1110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -1000 0 0 {name=MP50 l=0.13u w=0.90u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -860 0 0 {name=MN50 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -280 -1030 -280 -1050 {lab=VDD}
C {lab_pin.sym} -280 -1050 0 1 {name=l1 sig_type=std_logic lab=VDD}
N -280 -830 -280 -810 {lab=VSS}
C {lab_pin.sym} -280 -810 0 1 {name=l2 sig_type=std_logic lab=VSS}
N -280 -1000 -250 -1000 {lab=VDD}
C {lab_pin.sym} -250 -1000 0 1 {name=l3 sig_type=std_logic lab=VDD}
N -280 -860 -250 -860 {lab=VSS}
C {lab_pin.sym} -250 -860 0 1 {name=l4 sig_type=std_logic lab=VSS}
N -280 -970 -280 -930 {lab=sb}
N -280 -930 -280 -890 {lab=sb}
N -280 -930 -210 -930 {lab=sb}
C {lab_pin.sym} -210 -930 0 1 {name=l5 sig_type=std_logic lab=sb}
N -320 -1000 -340 -1000 {lab=SCE}
N -340 -1000 -340 -930 {lab=SCE}
N -340 -930 -340 -860 {lab=SCE}
N -340 -860 -320 -860 {lab=SCE}
N -340 -930 -380 -930 {lab=SCE}
C {lab_pin.sym} -380 -930 0 0 {name=l6 sig_type=std_logic lab=SCE}
T {D stage (SCE = 0)} -80 -1110 0 0 0.25 0.25 {}
T {SCD stage (SCE = 1)} 240 -1110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -1000 0 0 {name=MP51 l=0.13u w=0.90u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -900 0 0 {name=MP52 l=0.13u w=0.90u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -780 0 0 {name=MN52 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -680 0 0 {name=MN51 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 60 -1030 60 -1050 {lab=VDD}
C {lab_pin.sym} 60 -1050 0 1 {name=l7 sig_type=std_logic lab=VDD}
N 60 -650 60 -630 {lab=VSS}
C {lab_pin.sym} 60 -630 0 1 {name=l8 sig_type=std_logic lab=VSS}
N 60 -1000 90 -1000 {lab=VDD}
C {lab_pin.sym} 90 -1000 0 1 {name=l9 sig_type=std_logic lab=VDD}
N 60 -900 90 -900 {lab=VDD}
C {lab_pin.sym} 90 -900 0 1 {name=l10 sig_type=std_logic lab=VDD}
N 60 -780 90 -780 {lab=VSS}
C {lab_pin.sym} 90 -780 0 1 {name=l11 sig_type=std_logic lab=VSS}
N 60 -680 90 -680 {lab=VSS}
C {lab_pin.sym} 90 -680 0 1 {name=l12 sig_type=std_logic lab=VSS}
N 60 -970 60 -950 {lab=p0}
N 60 -950 60 -930 {lab=p0}
N 60 -950 90 -950 {lab=p0}
C {lab_pin.sym} 90 -950 0 1 {name=l13 sig_type=std_logic lab=p0}
N 60 -750 60 -730 {lab=n0}
N 60 -730 60 -710 {lab=n0}
N 60 -730 90 -730 {lab=n0}
C {lab_pin.sym} 90 -730 0 1 {name=l14 sig_type=std_logic lab=n0}
N 60 -870 60 -840 {lab=ym}
N 60 -840 60 -810 {lab=ym}
N 20 -1000 -40 -1000 {lab=D}
N -40 -1000 -40 -840 {lab=D}
N -40 -840 -40 -680 {lab=D}
N -40 -680 20 -680 {lab=D}
N -40 -840 -80 -840 {lab=D}
C {lab_pin.sym} -80 -840 0 0 {name=l15 sig_type=std_logic lab=D}
N 20 -900 0 -900 {lab=SCE}
C {lab_pin.sym} 0 -900 0 0 {name=l16 sig_type=std_logic lab=SCE}
N 20 -780 0 -780 {lab=sb}
C {lab_pin.sym} 0 -780 0 0 {name=l17 sig_type=std_logic lab=sb}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -1000 0 1 {name=MP54 l=0.13u w=0.90u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -900 0 1 {name=MP53 l=0.13u w=0.90u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -780 0 1 {name=MN53 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -680 0 1 {name=MN54 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 340 -1030 340 -1050 {lab=VDD}
C {lab_pin.sym} 340 -1050 0 1 {name=l18 sig_type=std_logic lab=VDD}
N 340 -650 340 -630 {lab=VSS}
C {lab_pin.sym} 340 -630 0 1 {name=l19 sig_type=std_logic lab=VSS}
N 340 -1000 310 -1000 {lab=VDD}
C {lab_pin.sym} 310 -1000 0 0 {name=l20 sig_type=std_logic lab=VDD}
N 340 -900 310 -900 {lab=VDD}
C {lab_pin.sym} 310 -900 0 0 {name=l21 sig_type=std_logic lab=VDD}
N 340 -780 310 -780 {lab=VSS}
C {lab_pin.sym} 310 -780 0 0 {name=l22 sig_type=std_logic lab=VSS}
N 340 -680 310 -680 {lab=VSS}
C {lab_pin.sym} 310 -680 0 0 {name=l23 sig_type=std_logic lab=VSS}
N 340 -970 340 -950 {lab=p1}
N 340 -950 340 -930 {lab=p1}
N 340 -950 310 -950 {lab=p1}
C {lab_pin.sym} 310 -950 0 0 {name=l24 sig_type=std_logic lab=p1}
N 340 -750 340 -730 {lab=n1}
N 340 -730 340 -710 {lab=n1}
N 340 -730 310 -730 {lab=n1}
C {lab_pin.sym} 310 -730 0 0 {name=l25 sig_type=std_logic lab=n1}
N 340 -870 340 -840 {lab=ym}
N 340 -840 340 -810 {lab=ym}
N 380 -1000 440 -1000 {lab=SCD}
N 440 -1000 440 -840 {lab=SCD}
N 440 -840 440 -680 {lab=SCD}
N 440 -680 380 -680 {lab=SCD}
N 440 -840 480 -840 {lab=SCD}
C {lab_pin.sym} 480 -840 0 1 {name=l26 sig_type=std_logic lab=SCD}
N 380 -900 400 -900 {lab=sb}
C {lab_pin.sym} 400 -900 0 1 {name=l27 sig_type=std_logic lab=sb}
N 380 -780 400 -780 {lab=SCE}
C {lab_pin.sym} 400 -780 0 1 {name=l28 sig_type=std_logic lab=SCE}
N 60 -840 200 -840 {lab=ym}
N 200 -840 340 -840 {lab=ym}
C {lab_pin.sym} 200 -840 0 1 {name=l29 sig_type=std_logic lab=ym}
T {dm = !ym} 540 -1110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 -1000 0 0 {name=MP55 l=0.13u w=0.90u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 -860 0 0 {name=MN55 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 680 -1030 680 -1050 {lab=VDD}
C {lab_pin.sym} 680 -1050 0 1 {name=l30 sig_type=std_logic lab=VDD}
N 680 -830 680 -810 {lab=VSS}
C {lab_pin.sym} 680 -810 0 1 {name=l31 sig_type=std_logic lab=VSS}
N 680 -1000 710 -1000 {lab=VDD}
C {lab_pin.sym} 710 -1000 0 1 {name=l32 sig_type=std_logic lab=VDD}
N 680 -860 710 -860 {lab=VSS}
C {lab_pin.sym} 710 -860 0 1 {name=l33 sig_type=std_logic lab=VSS}
N 680 -970 680 -930 {lab=dm}
N 680 -930 680 -890 {lab=dm}
N 680 -930 750 -930 {lab=dm}
C {lab_pin.sym} 750 -930 0 1 {name=l34 sig_type=std_logic lab=dm}
N 640 -1000 620 -1000 {lab=ym}
N 620 -1000 620 -930 {lab=ym}
N 620 -930 620 -860 {lab=ym}
N 620 -860 640 -860 {lab=ym}
N 620 -930 580 -930 {lab=ym}
C {lab_pin.sym} 580 -930 0 0 {name=l35 sig_type=std_logic lab=ym}
T {input: dn = NAND(dm, RESET_B), da = !dn} 880 -1150 0 0 0.3 0.3 {}
T {(dm while RESET_B is high, 0 in reset)} 880 -1110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -1000 0 0 {name=MP3 l=0.13u w=0.90u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -1000 0 0 {name=MP4 l=0.13u w=0.90u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -860 0 0 {name=MN3 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -760 0 0 {name=MN4 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1020 -1000 1050 -1000 {lab=VDD}
C {lab_pin.sym} 1050 -1000 0 1 {name=l36 sig_type=std_logic lab=VDD}
N 1280 -1000 1310 -1000 {lab=VDD}
C {lab_pin.sym} 1310 -1000 0 1 {name=l37 sig_type=std_logic lab=VDD}
N 1020 -860 1050 -860 {lab=VSS}
C {lab_pin.sym} 1050 -860 0 1 {name=l38 sig_type=std_logic lab=VSS}
N 1020 -760 1050 -760 {lab=VSS}
C {lab_pin.sym} 1050 -760 0 1 {name=l39 sig_type=std_logic lab=VSS}
N 1020 -1030 1020 -1050 {lab=VDD}
C {lab_pin.sym} 1020 -1050 0 1 {name=l40 sig_type=std_logic lab=VDD}
N 1280 -1030 1280 -1050 {lab=VDD}
C {lab_pin.sym} 1280 -1050 0 1 {name=l41 sig_type=std_logic lab=VDD}
N 1020 -730 1020 -710 {lab=VSS}
C {lab_pin.sym} 1020 -710 0 1 {name=l42 sig_type=std_logic lab=VSS}
N 1020 -970 1020 -940 {lab=dn}
N 1020 -940 1280 -940 {lab=dn}
N 1280 -940 1280 -970 {lab=dn}
N 1020 -940 1020 -890 {lab=dn}
N 1280 -940 1340 -940 {lab=dn}
C {lab_pin.sym} 1340 -940 0 1 {name=l43 sig_type=std_logic lab=dn}
N 1020 -830 1020 -810 {lab=y}
N 1020 -810 1020 -790 {lab=y}
N 1020 -810 1060 -810 {lab=y}
C {lab_pin.sym} 1060 -810 0 1 {name=l44 sig_type=std_logic lab=y}
N 980 -1000 960 -1000 {lab=dm}
N 960 -1000 960 -930 {lab=dm}
N 960 -930 960 -860 {lab=dm}
N 960 -860 980 -860 {lab=dm}
N 960 -930 920 -930 {lab=dm}
C {lab_pin.sym} 920 -930 0 0 {name=l45 sig_type=std_logic lab=dm}
N 1240 -1000 1210 -1000 {lab=RESET_B}
C {lab_pin.sym} 1210 -1000 0 0 {name=l46 sig_type=std_logic lab=RESET_B}
N 980 -760 950 -760 {lab=RESET_B}
C {lab_pin.sym} 950 -760 0 0 {name=l47 sig_type=std_logic lab=RESET_B}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 -1000 0 0 {name=MP5 l=0.13u w=0.90u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 -860 0 0 {name=MN5 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1500 -1030 1500 -1050 {lab=VDD}
C {lab_pin.sym} 1500 -1050 0 1 {name=l48 sig_type=std_logic lab=VDD}
N 1500 -830 1500 -810 {lab=VSS}
C {lab_pin.sym} 1500 -810 0 1 {name=l49 sig_type=std_logic lab=VSS}
N 1500 -1000 1530 -1000 {lab=VDD}
C {lab_pin.sym} 1530 -1000 0 1 {name=l50 sig_type=std_logic lab=VDD}
N 1500 -860 1530 -860 {lab=VSS}
C {lab_pin.sym} 1530 -860 0 1 {name=l51 sig_type=std_logic lab=VSS}
N 1500 -970 1500 -930 {lab=da}
N 1500 -930 1500 -890 {lab=da}
N 1500 -930 1570 -930 {lab=da}
C {lab_pin.sym} 1570 -930 0 1 {name=l52 sig_type=std_logic lab=da}
N 1460 -1000 1440 -1000 {lab=dn}
N 1440 -1000 1440 -930 {lab=dn}
N 1440 -930 1440 -860 {lab=dn}
N 1440 -860 1460 -860 {lab=dn}
N 1440 -930 1400 -930 {lab=dn}
C {lab_pin.sym} 1400 -930 0 0 {name=l53 sig_type=std_logic lab=dn}
T {clock inverters: cb = !CLK, c = !cb} 1760 -1150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 -1000 0 0 {name=MP0 l=0.13u w=1.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 -860 0 0 {name=MN0 l=0.13u w=0.90u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1900 -1030 1900 -1050 {lab=VDD}
C {lab_pin.sym} 1900 -1050 0 1 {name=l54 sig_type=std_logic lab=VDD}
N 1900 -830 1900 -810 {lab=VSS}
C {lab_pin.sym} 1900 -810 0 1 {name=l55 sig_type=std_logic lab=VSS}
N 1900 -1000 1930 -1000 {lab=VDD}
C {lab_pin.sym} 1930 -1000 0 1 {name=l56 sig_type=std_logic lab=VDD}
N 1900 -860 1930 -860 {lab=VSS}
C {lab_pin.sym} 1930 -860 0 1 {name=l57 sig_type=std_logic lab=VSS}
N 1900 -970 1900 -930 {lab=cb}
N 1900 -930 1900 -890 {lab=cb}
N 1900 -930 1970 -930 {lab=cb}
C {lab_pin.sym} 1970 -930 0 1 {name=l58 sig_type=std_logic lab=cb}
N 1860 -1000 1840 -1000 {lab=CLK}
N 1840 -1000 1840 -930 {lab=CLK}
N 1840 -930 1840 -860 {lab=CLK}
N 1840 -860 1860 -860 {lab=CLK}
N 1840 -930 1800 -930 {lab=CLK}
C {lab_pin.sym} 1800 -930 0 0 {name=l59 sig_type=std_logic lab=CLK}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 -1000 0 0 {name=MP1 l=0.13u w=1.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 -860 0 0 {name=MN1 l=0.13u w=0.90u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2200 -1030 2200 -1050 {lab=VDD}
C {lab_pin.sym} 2200 -1050 0 1 {name=l60 sig_type=std_logic lab=VDD}
N 2200 -830 2200 -810 {lab=VSS}
C {lab_pin.sym} 2200 -810 0 1 {name=l61 sig_type=std_logic lab=VSS}
N 2200 -1000 2230 -1000 {lab=VDD}
C {lab_pin.sym} 2230 -1000 0 1 {name=l62 sig_type=std_logic lab=VDD}
N 2200 -860 2230 -860 {lab=VSS}
C {lab_pin.sym} 2230 -860 0 1 {name=l63 sig_type=std_logic lab=VSS}
N 2200 -970 2200 -930 {lab=c}
N 2200 -930 2200 -890 {lab=c}
N 2200 -930 2270 -930 {lab=c}
C {lab_pin.sym} 2270 -930 0 1 {name=l64 sig_type=std_logic lab=c}
N 2160 -1000 2140 -1000 {lab=cb}
N 2140 -1000 2140 -930 {lab=cb}
N 2140 -930 2140 -860 {lab=cb}
N 2140 -860 2160 -860 {lab=cb}
N 2140 -930 2100 -930 {lab=cb}
C {lab_pin.sym} 2100 -930 0 0 {name=l65 sig_type=std_logic lab=cb}
T {reset inverter: rst = !RESET_B} 2460 -1150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2580 -1000 0 0 {name=MP2 l=0.13u w=0.90u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2580 -860 0 0 {name=MN2 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2600 -1030 2600 -1050 {lab=VDD}
C {lab_pin.sym} 2600 -1050 0 1 {name=l66 sig_type=std_logic lab=VDD}
N 2600 -830 2600 -810 {lab=VSS}
C {lab_pin.sym} 2600 -810 0 1 {name=l67 sig_type=std_logic lab=VSS}
N 2600 -1000 2630 -1000 {lab=VDD}
C {lab_pin.sym} 2630 -1000 0 1 {name=l68 sig_type=std_logic lab=VDD}
N 2600 -860 2630 -860 {lab=VSS}
C {lab_pin.sym} 2630 -860 0 1 {name=l69 sig_type=std_logic lab=VSS}
N 2600 -970 2600 -930 {lab=rst}
N 2600 -930 2600 -890 {lab=rst}
N 2600 -930 2670 -930 {lab=rst}
C {lab_pin.sym} 2670 -930 0 1 {name=l70 sig_type=std_logic lab=rst}
N 2560 -1000 2540 -1000 {lab=RESET_B}
N 2540 -1000 2540 -930 {lab=RESET_B}
N 2540 -930 2540 -860 {lab=RESET_B}
N 2540 -860 2560 -860 {lab=RESET_B}
N 2540 -930 2500 -930 {lab=RESET_B}
C {lab_pin.sym} 2500 -930 0 0 {name=l71 sig_type=std_logic lab=RESET_B}
T {master writers (clocked inverters, on while CLK low): m1 = m3 = !da, m2 = m4 = !dn} -420 -450 0 0 0.3 0.3 {}
T {m1 = !da} -420 -400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -300 0 0 {name=MP6 l=0.13u w=0.46u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -200 0 0 {name=MP7 l=0.13u w=0.46u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -80 0 0 {name=MN7 l=0.13u w=0.46u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 20 0 0 {name=MN6 l=0.13u w=0.46u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -280 -330 -280 -350 {lab=VDD}
C {lab_pin.sym} -280 -350 0 1 {name=l72 sig_type=std_logic lab=VDD}
N -280 50 -280 70 {lab=VSS}
C {lab_pin.sym} -280 70 0 1 {name=l73 sig_type=std_logic lab=VSS}
N -280 -300 -250 -300 {lab=VDD}
C {lab_pin.sym} -250 -300 0 1 {name=l74 sig_type=std_logic lab=VDD}
N -280 -200 -250 -200 {lab=VDD}
C {lab_pin.sym} -250 -200 0 1 {name=l75 sig_type=std_logic lab=VDD}
N -280 -80 -250 -80 {lab=VSS}
C {lab_pin.sym} -250 -80 0 1 {name=l76 sig_type=std_logic lab=VSS}
N -280 20 -250 20 {lab=VSS}
C {lab_pin.sym} -250 20 0 1 {name=l77 sig_type=std_logic lab=VSS}
N -280 -270 -280 -250 {lab=a1}
N -280 -250 -280 -230 {lab=a1}
N -280 -250 -250 -250 {lab=a1}
C {lab_pin.sym} -250 -250 0 1 {name=l78 sig_type=std_logic lab=a1}
N -280 -50 -280 -30 {lab=x1}
N -280 -30 -280 -10 {lab=x1}
N -280 -30 -250 -30 {lab=x1}
C {lab_pin.sym} -250 -30 0 1 {name=l79 sig_type=std_logic lab=x1}
N -280 -170 -280 -140 {lab=m1}
N -280 -140 -280 -110 {lab=m1}
N -280 -140 -190 -140 {lab=m1}
C {lab_pin.sym} -190 -140 0 1 {name=l80 sig_type=std_logic lab=m1}
N -320 -300 -380 -300 {lab=da}
N -380 -300 -380 -140 {lab=da}
N -380 -140 -380 20 {lab=da}
N -380 20 -320 20 {lab=da}
N -380 -140 -420 -140 {lab=da}
C {lab_pin.sym} -420 -140 0 0 {name=l81 sig_type=std_logic lab=da}
N -320 -200 -340 -200 {lab=c}
C {lab_pin.sym} -340 -200 0 0 {name=l82 sig_type=std_logic lab=c}
N -320 -80 -340 -80 {lab=cb}
C {lab_pin.sym} -340 -80 0 0 {name=l83 sig_type=std_logic lab=cb}
T {m2 = !dn} -100 -400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 -300 0 0 {name=MP17 l=0.13u w=0.46u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 -200 0 0 {name=MP18 l=0.13u w=0.46u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 -80 0 0 {name=MN18 l=0.13u w=0.46u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 20 0 0 {name=MN17 l=0.13u w=0.46u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 40 -330 40 -350 {lab=VDD}
C {lab_pin.sym} 40 -350 0 1 {name=l84 sig_type=std_logic lab=VDD}
N 40 50 40 70 {lab=VSS}
C {lab_pin.sym} 40 70 0 1 {name=l85 sig_type=std_logic lab=VSS}
N 40 -300 70 -300 {lab=VDD}
C {lab_pin.sym} 70 -300 0 1 {name=l86 sig_type=std_logic lab=VDD}
N 40 -200 70 -200 {lab=VDD}
C {lab_pin.sym} 70 -200 0 1 {name=l87 sig_type=std_logic lab=VDD}
N 40 -80 70 -80 {lab=VSS}
C {lab_pin.sym} 70 -80 0 1 {name=l88 sig_type=std_logic lab=VSS}
N 40 20 70 20 {lab=VSS}
C {lab_pin.sym} 70 20 0 1 {name=l89 sig_type=std_logic lab=VSS}
N 40 -270 40 -250 {lab=a2}
N 40 -250 40 -230 {lab=a2}
N 40 -250 70 -250 {lab=a2}
C {lab_pin.sym} 70 -250 0 1 {name=l90 sig_type=std_logic lab=a2}
N 40 -50 40 -30 {lab=x2}
N 40 -30 40 -10 {lab=x2}
N 40 -30 70 -30 {lab=x2}
C {lab_pin.sym} 70 -30 0 1 {name=l91 sig_type=std_logic lab=x2}
N 40 -170 40 -140 {lab=m2}
N 40 -140 40 -110 {lab=m2}
N 40 -140 130 -140 {lab=m2}
C {lab_pin.sym} 130 -140 0 1 {name=l92 sig_type=std_logic lab=m2}
N 0 -300 -60 -300 {lab=dn}
N -60 -300 -60 -140 {lab=dn}
N -60 -140 -60 20 {lab=dn}
N -60 20 0 20 {lab=dn}
N -60 -140 -100 -140 {lab=dn}
C {lab_pin.sym} -100 -140 0 0 {name=l93 sig_type=std_logic lab=dn}
N 0 -200 -20 -200 {lab=c}
C {lab_pin.sym} -20 -200 0 0 {name=l94 sig_type=std_logic lab=c}
N 0 -80 -20 -80 {lab=cb}
C {lab_pin.sym} -20 -80 0 0 {name=l95 sig_type=std_logic lab=cb}
T {m3 = !da} 220 -400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -300 0 0 {name=MP8 l=0.13u w=0.46u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -200 0 0 {name=MP9 l=0.13u w=0.46u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -80 0 0 {name=MN9 l=0.13u w=0.46u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 20 0 0 {name=MN8 l=0.13u w=0.46u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 360 -330 360 -350 {lab=VDD}
C {lab_pin.sym} 360 -350 0 1 {name=l96 sig_type=std_logic lab=VDD}
N 360 50 360 70 {lab=VSS}
C {lab_pin.sym} 360 70 0 1 {name=l97 sig_type=std_logic lab=VSS}
N 360 -300 390 -300 {lab=VDD}
C {lab_pin.sym} 390 -300 0 1 {name=l98 sig_type=std_logic lab=VDD}
N 360 -200 390 -200 {lab=VDD}
C {lab_pin.sym} 390 -200 0 1 {name=l99 sig_type=std_logic lab=VDD}
N 360 -80 390 -80 {lab=VSS}
C {lab_pin.sym} 390 -80 0 1 {name=l100 sig_type=std_logic lab=VSS}
N 360 20 390 20 {lab=VSS}
C {lab_pin.sym} 390 20 0 1 {name=l101 sig_type=std_logic lab=VSS}
N 360 -270 360 -250 {lab=a3}
N 360 -250 360 -230 {lab=a3}
N 360 -250 390 -250 {lab=a3}
C {lab_pin.sym} 390 -250 0 1 {name=l102 sig_type=std_logic lab=a3}
N 360 -50 360 -30 {lab=x3}
N 360 -30 360 -10 {lab=x3}
N 360 -30 390 -30 {lab=x3}
C {lab_pin.sym} 390 -30 0 1 {name=l103 sig_type=std_logic lab=x3}
N 360 -170 360 -140 {lab=m3}
N 360 -140 360 -110 {lab=m3}
N 360 -140 450 -140 {lab=m3}
C {lab_pin.sym} 450 -140 0 1 {name=l104 sig_type=std_logic lab=m3}
N 320 -300 260 -300 {lab=da}
N 260 -300 260 -140 {lab=da}
N 260 -140 260 20 {lab=da}
N 260 20 320 20 {lab=da}
N 260 -140 220 -140 {lab=da}
C {lab_pin.sym} 220 -140 0 0 {name=l105 sig_type=std_logic lab=da}
N 320 -200 300 -200 {lab=c}
C {lab_pin.sym} 300 -200 0 0 {name=l106 sig_type=std_logic lab=c}
N 320 -80 300 -80 {lab=cb}
C {lab_pin.sym} 300 -80 0 0 {name=l107 sig_type=std_logic lab=cb}
T {m4 = !dn} 540 -400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 -300 0 0 {name=MP19 l=0.13u w=0.46u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 -200 0 0 {name=MP20 l=0.13u w=0.46u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 -80 0 0 {name=MN20 l=0.13u w=0.46u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 20 0 0 {name=MN19 l=0.13u w=0.46u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 680 -330 680 -350 {lab=VDD}
C {lab_pin.sym} 680 -350 0 1 {name=l108 sig_type=std_logic lab=VDD}
N 680 50 680 70 {lab=VSS}
C {lab_pin.sym} 680 70 0 1 {name=l109 sig_type=std_logic lab=VSS}
N 680 -300 710 -300 {lab=VDD}
C {lab_pin.sym} 710 -300 0 1 {name=l110 sig_type=std_logic lab=VDD}
N 680 -200 710 -200 {lab=VDD}
C {lab_pin.sym} 710 -200 0 1 {name=l111 sig_type=std_logic lab=VDD}
N 680 -80 710 -80 {lab=VSS}
C {lab_pin.sym} 710 -80 0 1 {name=l112 sig_type=std_logic lab=VSS}
N 680 20 710 20 {lab=VSS}
C {lab_pin.sym} 710 20 0 1 {name=l113 sig_type=std_logic lab=VSS}
N 680 -270 680 -250 {lab=a4}
N 680 -250 680 -230 {lab=a4}
N 680 -250 710 -250 {lab=a4}
C {lab_pin.sym} 710 -250 0 1 {name=l114 sig_type=std_logic lab=a4}
N 680 -50 680 -30 {lab=x4}
N 680 -30 680 -10 {lab=x4}
N 680 -30 710 -30 {lab=x4}
C {lab_pin.sym} 710 -30 0 1 {name=l115 sig_type=std_logic lab=x4}
N 680 -170 680 -140 {lab=m4}
N 680 -140 680 -110 {lab=m4}
N 680 -140 770 -140 {lab=m4}
C {lab_pin.sym} 770 -140 0 1 {name=l116 sig_type=std_logic lab=m4}
N 640 -300 580 -300 {lab=dn}
N 580 -300 580 -140 {lab=dn}
N 580 -140 580 20 {lab=dn}
N 580 20 640 20 {lab=dn}
N 580 -140 540 -140 {lab=dn}
C {lab_pin.sym} 540 -140 0 0 {name=l117 sig_type=std_logic lab=dn}
N 640 -200 620 -200 {lab=c}
C {lab_pin.sym} 620 -200 0 0 {name=l118 sig_type=std_logic lab=c}
N 640 -80 620 -80 {lab=cb}
C {lab_pin.sym} 620 -80 0 0 {name=l119 sig_type=std_logic lab=cb}
T {master DICE ring m1 -> m2 -> m3 -> m4 -> m1} 980 -450 0 0 0.3 0.3 {}
T {mk up by m(k-1), down by m(k+1); the outer wires close the ring} 980 -410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -240 0 0 {name=MP11 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 -40 0 1 {name=MN11 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1120 -270 1120 -290 {lab=VDD}
C {lab_pin.sym} 1120 -290 0 1 {name=l120 sig_type=std_logic lab=VDD}
N 1120 -10 1120 10 {lab=VSS}
C {lab_pin.sym} 1120 10 0 1 {name=l121 sig_type=std_logic lab=VSS}
N 1120 -240 1150 -240 {lab=VDD}
C {lab_pin.sym} 1150 -240 0 1 {name=l122 sig_type=std_logic lab=VDD}
N 1120 -40 1090 -40 {lab=VSS}
C {lab_pin.sym} 1090 -40 0 0 {name=l123 sig_type=std_logic lab=VSS}
N 1120 -210 1120 -180 {lab=m1}
N 1120 -180 1120 -140 {lab=m1}
N 1120 -140 1120 -100 {lab=m1}
N 1120 -100 1120 -70 {lab=m1}
N 1120 -140 1080 -140 {lab=m1}
C {lab_pin.sym} 1080 -140 0 0 {name=l124 sig_type=std_logic lab=m1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 -240 0 0 {name=MP12 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -40 0 1 {name=MN12 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1380 -270 1380 -290 {lab=VDD}
C {lab_pin.sym} 1380 -290 0 1 {name=l125 sig_type=std_logic lab=VDD}
N 1380 -10 1380 10 {lab=VSS}
C {lab_pin.sym} 1380 10 0 1 {name=l126 sig_type=std_logic lab=VSS}
N 1380 -240 1410 -240 {lab=VDD}
C {lab_pin.sym} 1410 -240 0 1 {name=l127 sig_type=std_logic lab=VDD}
N 1380 -40 1350 -40 {lab=VSS}
C {lab_pin.sym} 1350 -40 0 0 {name=l128 sig_type=std_logic lab=VSS}
N 1380 -210 1380 -180 {lab=m2}
N 1380 -180 1380 -140 {lab=m2}
N 1380 -140 1380 -100 {lab=m2}
N 1380 -100 1380 -70 {lab=m2}
N 1380 -140 1340 -140 {lab=m2}
C {lab_pin.sym} 1340 -140 0 0 {name=l129 sig_type=std_logic lab=m2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 -240 0 0 {name=MP13 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 -40 0 1 {name=MN13 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1640 -270 1640 -290 {lab=VDD}
C {lab_pin.sym} 1640 -290 0 1 {name=l130 sig_type=std_logic lab=VDD}
N 1640 -10 1640 10 {lab=VSS}
C {lab_pin.sym} 1640 10 0 1 {name=l131 sig_type=std_logic lab=VSS}
N 1640 -240 1670 -240 {lab=VDD}
C {lab_pin.sym} 1670 -240 0 1 {name=l132 sig_type=std_logic lab=VDD}
N 1640 -40 1610 -40 {lab=VSS}
C {lab_pin.sym} 1610 -40 0 0 {name=l133 sig_type=std_logic lab=VSS}
N 1640 -210 1640 -180 {lab=m3}
N 1640 -180 1640 -140 {lab=m3}
N 1640 -140 1640 -100 {lab=m3}
N 1640 -100 1640 -70 {lab=m3}
N 1640 -140 1600 -140 {lab=m3}
C {lab_pin.sym} 1600 -140 0 0 {name=l134 sig_type=std_logic lab=m3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 -240 0 0 {name=MP14 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 -40 0 1 {name=MN14 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1900 -270 1900 -290 {lab=VDD}
C {lab_pin.sym} 1900 -290 0 1 {name=l135 sig_type=std_logic lab=VDD}
N 1900 -10 1900 10 {lab=VSS}
C {lab_pin.sym} 1900 10 0 1 {name=l136 sig_type=std_logic lab=VSS}
N 1900 -240 1930 -240 {lab=VDD}
C {lab_pin.sym} 1930 -240 0 1 {name=l137 sig_type=std_logic lab=VDD}
N 1900 -40 1870 -40 {lab=VSS}
C {lab_pin.sym} 1870 -40 0 0 {name=l138 sig_type=std_logic lab=VSS}
N 1900 -210 1900 -180 {lab=m4}
N 1900 -180 1900 -140 {lab=m4}
N 1900 -140 1900 -100 {lab=m4}
N 1900 -100 1900 -70 {lab=m4}
N 1900 -140 1860 -140 {lab=m4}
C {lab_pin.sym} 1860 -140 0 0 {name=l139 sig_type=std_logic lab=m4}
N 1120 -180 1310 -180 {lab=m1}
N 1310 -180 1310 -240 {lab=m1}
N 1310 -240 1340 -240 {lab=m1}
N 1380 -100 1200 -100 {lab=m2}
N 1200 -100 1200 -40 {lab=m2}
N 1200 -40 1160 -40 {lab=m2}
N 1380 -180 1570 -180 {lab=m2}
N 1570 -180 1570 -240 {lab=m2}
N 1570 -240 1600 -240 {lab=m2}
N 1640 -100 1460 -100 {lab=m3}
N 1460 -100 1460 -40 {lab=m3}
N 1460 -40 1420 -40 {lab=m3}
N 1640 -180 1830 -180 {lab=m3}
N 1830 -180 1830 -240 {lab=m3}
N 1830 -240 1860 -240 {lab=m3}
N 1900 -100 1720 -100 {lab=m4}
N 1720 -100 1720 -40 {lab=m4}
N 1720 -40 1680 -40 {lab=m4}
N 1900 -180 1980 -180 {lab=m4}
N 1980 -180 1980 -330 {lab=m4}
N 1980 -330 1050 -330 {lab=m4}
N 1050 -330 1050 -240 {lab=m4}
N 1050 -240 1080 -240 {lab=m4}
N 1120 -100 1010 -100 {lab=m1}
N 1010 -100 1010 50 {lab=m1}
N 1010 50 2000 50 {lab=m1}
N 2000 50 2000 -40 {lab=m1}
N 2000 -40 1940 -40 {lab=m1}
T {master reset: m1, m3 up, m2, m4 down} 2240 -450 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 -260 0 0 {name=MP15 l=0.13u w=0.46u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2380 -290 2380 -310 {lab=VDD}
C {lab_pin.sym} 2380 -310 0 1 {name=l140 sig_type=std_logic lab=VDD}
N 2380 -230 2380 -210 {lab=m1}
C {lab_pin.sym} 2380 -210 0 1 {name=l141 sig_type=std_logic lab=m1}
N 2380 -260 2410 -260 {lab=VDD}
C {lab_pin.sym} 2410 -260 0 1 {name=l142 sig_type=std_logic lab=VDD}
N 2340 -260 2310 -260 {lab=RESET_B}
C {lab_pin.sym} 2310 -260 0 0 {name=l143 sig_type=std_logic lab=RESET_B}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 -260 0 0 {name=MP16 l=0.13u w=0.46u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2580 -290 2580 -310 {lab=VDD}
C {lab_pin.sym} 2580 -310 0 1 {name=l144 sig_type=std_logic lab=VDD}
N 2580 -230 2580 -210 {lab=m3}
C {lab_pin.sym} 2580 -210 0 1 {name=l145 sig_type=std_logic lab=m3}
N 2580 -260 2610 -260 {lab=VDD}
C {lab_pin.sym} 2610 -260 0 1 {name=l146 sig_type=std_logic lab=VDD}
N 2540 -260 2510 -260 {lab=RESET_B}
C {lab_pin.sym} 2510 -260 0 0 {name=l147 sig_type=std_logic lab=RESET_B}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 -60 0 0 {name=MN15 l=0.13u w=0.46u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2380 -90 2380 -110 {lab=m2}
C {lab_pin.sym} 2380 -110 0 1 {name=l148 sig_type=std_logic lab=m2}
N 2380 -30 2380 -10 {lab=VSS}
C {lab_pin.sym} 2380 -10 0 1 {name=l149 sig_type=std_logic lab=VSS}
N 2380 -60 2410 -60 {lab=VSS}
C {lab_pin.sym} 2410 -60 0 1 {name=l150 sig_type=std_logic lab=VSS}
N 2340 -60 2310 -60 {lab=rst}
C {lab_pin.sym} 2310 -60 0 0 {name=l151 sig_type=std_logic lab=rst}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 -60 0 0 {name=MN16 l=0.13u w=0.46u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2580 -90 2580 -110 {lab=m4}
C {lab_pin.sym} 2580 -110 0 1 {name=l152 sig_type=std_logic lab=m4}
N 2580 -30 2580 -10 {lab=VSS}
C {lab_pin.sym} 2580 -10 0 1 {name=l153 sig_type=std_logic lab=VSS}
N 2580 -60 2610 -60 {lab=VSS}
C {lab_pin.sym} 2610 -60 0 1 {name=l154 sig_type=std_logic lab=VSS}
N 2540 -60 2510 -60 {lab=rst}
C {lab_pin.sym} 2510 -60 0 0 {name=l155 sig_type=std_logic lab=rst}
T {slave writers (clocked inverters, on while CLK high): s1 = !m2, s2 = !m1, s3 = !m4, s4 = !m3} -420 250 0 0 0.3 0.3 {}
T {s1 = !m2} -420 300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 400 0 0 {name=MP21 l=0.13u w=0.46u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 500 0 0 {name=MP22 l=0.13u w=0.46u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 620 0 0 {name=MN22 l=0.13u w=0.46u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 720 0 0 {name=MN21 l=0.13u w=0.46u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -280 370 -280 350 {lab=VDD}
C {lab_pin.sym} -280 350 0 1 {name=l156 sig_type=std_logic lab=VDD}
N -280 750 -280 770 {lab=VSS}
C {lab_pin.sym} -280 770 0 1 {name=l157 sig_type=std_logic lab=VSS}
N -280 400 -250 400 {lab=VDD}
C {lab_pin.sym} -250 400 0 1 {name=l158 sig_type=std_logic lab=VDD}
N -280 500 -250 500 {lab=VDD}
C {lab_pin.sym} -250 500 0 1 {name=l159 sig_type=std_logic lab=VDD}
N -280 620 -250 620 {lab=VSS}
C {lab_pin.sym} -250 620 0 1 {name=l160 sig_type=std_logic lab=VSS}
N -280 720 -250 720 {lab=VSS}
C {lab_pin.sym} -250 720 0 1 {name=l161 sig_type=std_logic lab=VSS}
N -280 430 -280 450 {lab=a5}
N -280 450 -280 470 {lab=a5}
N -280 450 -250 450 {lab=a5}
C {lab_pin.sym} -250 450 0 1 {name=l162 sig_type=std_logic lab=a5}
N -280 650 -280 670 {lab=x5}
N -280 670 -280 690 {lab=x5}
N -280 670 -250 670 {lab=x5}
C {lab_pin.sym} -250 670 0 1 {name=l163 sig_type=std_logic lab=x5}
N -280 530 -280 560 {lab=s1}
N -280 560 -280 590 {lab=s1}
N -280 560 -190 560 {lab=s1}
C {lab_pin.sym} -190 560 0 1 {name=l164 sig_type=std_logic lab=s1}
N -320 400 -380 400 {lab=m2}
N -380 400 -380 560 {lab=m2}
N -380 560 -380 720 {lab=m2}
N -380 720 -320 720 {lab=m2}
N -380 560 -420 560 {lab=m2}
C {lab_pin.sym} -420 560 0 0 {name=l165 sig_type=std_logic lab=m2}
N -320 500 -340 500 {lab=cb}
C {lab_pin.sym} -340 500 0 0 {name=l166 sig_type=std_logic lab=cb}
N -320 620 -340 620 {lab=c}
C {lab_pin.sym} -340 620 0 0 {name=l167 sig_type=std_logic lab=c}
T {s2 = !m1} -100 300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 400 0 0 {name=MP25 l=0.13u w=0.46u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 500 0 0 {name=MP26 l=0.13u w=0.46u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 620 0 0 {name=MN26 l=0.13u w=0.46u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 720 0 0 {name=MN25 l=0.13u w=0.46u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 40 370 40 350 {lab=VDD}
C {lab_pin.sym} 40 350 0 1 {name=l168 sig_type=std_logic lab=VDD}
N 40 750 40 770 {lab=VSS}
C {lab_pin.sym} 40 770 0 1 {name=l169 sig_type=std_logic lab=VSS}
N 40 400 70 400 {lab=VDD}
C {lab_pin.sym} 70 400 0 1 {name=l170 sig_type=std_logic lab=VDD}
N 40 500 70 500 {lab=VDD}
C {lab_pin.sym} 70 500 0 1 {name=l171 sig_type=std_logic lab=VDD}
N 40 620 70 620 {lab=VSS}
C {lab_pin.sym} 70 620 0 1 {name=l172 sig_type=std_logic lab=VSS}
N 40 720 70 720 {lab=VSS}
C {lab_pin.sym} 70 720 0 1 {name=l173 sig_type=std_logic lab=VSS}
N 40 430 40 450 {lab=a6}
N 40 450 40 470 {lab=a6}
N 40 450 70 450 {lab=a6}
C {lab_pin.sym} 70 450 0 1 {name=l174 sig_type=std_logic lab=a6}
N 40 650 40 670 {lab=x6}
N 40 670 40 690 {lab=x6}
N 40 670 70 670 {lab=x6}
C {lab_pin.sym} 70 670 0 1 {name=l175 sig_type=std_logic lab=x6}
N 40 530 40 560 {lab=s2}
N 40 560 40 590 {lab=s2}
N 40 560 130 560 {lab=s2}
C {lab_pin.sym} 130 560 0 1 {name=l176 sig_type=std_logic lab=s2}
N 0 400 -60 400 {lab=m1}
N -60 400 -60 560 {lab=m1}
N -60 560 -60 720 {lab=m1}
N -60 720 0 720 {lab=m1}
N -60 560 -100 560 {lab=m1}
C {lab_pin.sym} -100 560 0 0 {name=l177 sig_type=std_logic lab=m1}
N 0 500 -20 500 {lab=cb}
C {lab_pin.sym} -20 500 0 0 {name=l178 sig_type=std_logic lab=cb}
N 0 620 -20 620 {lab=c}
C {lab_pin.sym} -20 620 0 0 {name=l179 sig_type=std_logic lab=c}
T {s3 = !m4} 220 300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 400 0 0 {name=MP23 l=0.13u w=0.46u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 500 0 0 {name=MP24 l=0.13u w=0.46u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 620 0 0 {name=MN24 l=0.13u w=0.46u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 720 0 0 {name=MN23 l=0.13u w=0.46u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 360 370 360 350 {lab=VDD}
C {lab_pin.sym} 360 350 0 1 {name=l180 sig_type=std_logic lab=VDD}
N 360 750 360 770 {lab=VSS}
C {lab_pin.sym} 360 770 0 1 {name=l181 sig_type=std_logic lab=VSS}
N 360 400 390 400 {lab=VDD}
C {lab_pin.sym} 390 400 0 1 {name=l182 sig_type=std_logic lab=VDD}
N 360 500 390 500 {lab=VDD}
C {lab_pin.sym} 390 500 0 1 {name=l183 sig_type=std_logic lab=VDD}
N 360 620 390 620 {lab=VSS}
C {lab_pin.sym} 390 620 0 1 {name=l184 sig_type=std_logic lab=VSS}
N 360 720 390 720 {lab=VSS}
C {lab_pin.sym} 390 720 0 1 {name=l185 sig_type=std_logic lab=VSS}
N 360 430 360 450 {lab=a7}
N 360 450 360 470 {lab=a7}
N 360 450 390 450 {lab=a7}
C {lab_pin.sym} 390 450 0 1 {name=l186 sig_type=std_logic lab=a7}
N 360 650 360 670 {lab=x7}
N 360 670 360 690 {lab=x7}
N 360 670 390 670 {lab=x7}
C {lab_pin.sym} 390 670 0 1 {name=l187 sig_type=std_logic lab=x7}
N 360 530 360 560 {lab=s3}
N 360 560 360 590 {lab=s3}
N 360 560 450 560 {lab=s3}
C {lab_pin.sym} 450 560 0 1 {name=l188 sig_type=std_logic lab=s3}
N 320 400 260 400 {lab=m4}
N 260 400 260 560 {lab=m4}
N 260 560 260 720 {lab=m4}
N 260 720 320 720 {lab=m4}
N 260 560 220 560 {lab=m4}
C {lab_pin.sym} 220 560 0 0 {name=l189 sig_type=std_logic lab=m4}
N 320 500 300 500 {lab=cb}
C {lab_pin.sym} 300 500 0 0 {name=l190 sig_type=std_logic lab=cb}
N 320 620 300 620 {lab=c}
C {lab_pin.sym} 300 620 0 0 {name=l191 sig_type=std_logic lab=c}
T {s4 = !m3} 540 300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 400 0 0 {name=MP27 l=0.13u w=0.46u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 500 0 0 {name=MP28 l=0.13u w=0.46u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 620 0 0 {name=MN28 l=0.13u w=0.46u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 720 0 0 {name=MN27 l=0.13u w=0.46u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 680 370 680 350 {lab=VDD}
C {lab_pin.sym} 680 350 0 1 {name=l192 sig_type=std_logic lab=VDD}
N 680 750 680 770 {lab=VSS}
C {lab_pin.sym} 680 770 0 1 {name=l193 sig_type=std_logic lab=VSS}
N 680 400 710 400 {lab=VDD}
C {lab_pin.sym} 710 400 0 1 {name=l194 sig_type=std_logic lab=VDD}
N 680 500 710 500 {lab=VDD}
C {lab_pin.sym} 710 500 0 1 {name=l195 sig_type=std_logic lab=VDD}
N 680 620 710 620 {lab=VSS}
C {lab_pin.sym} 710 620 0 1 {name=l196 sig_type=std_logic lab=VSS}
N 680 720 710 720 {lab=VSS}
C {lab_pin.sym} 710 720 0 1 {name=l197 sig_type=std_logic lab=VSS}
N 680 430 680 450 {lab=a8}
N 680 450 680 470 {lab=a8}
N 680 450 710 450 {lab=a8}
C {lab_pin.sym} 710 450 0 1 {name=l198 sig_type=std_logic lab=a8}
N 680 650 680 670 {lab=x8}
N 680 670 680 690 {lab=x8}
N 680 670 710 670 {lab=x8}
C {lab_pin.sym} 710 670 0 1 {name=l199 sig_type=std_logic lab=x8}
N 680 530 680 560 {lab=s4}
N 680 560 680 590 {lab=s4}
N 680 560 770 560 {lab=s4}
C {lab_pin.sym} 770 560 0 1 {name=l200 sig_type=std_logic lab=s4}
N 640 400 580 400 {lab=m3}
N 580 400 580 560 {lab=m3}
N 580 560 580 720 {lab=m3}
N 580 720 640 720 {lab=m3}
N 580 560 540 560 {lab=m3}
C {lab_pin.sym} 540 560 0 0 {name=l201 sig_type=std_logic lab=m3}
N 640 500 620 500 {lab=cb}
C {lab_pin.sym} 620 500 0 0 {name=l202 sig_type=std_logic lab=cb}
N 640 620 620 620 {lab=c}
C {lab_pin.sym} 620 620 0 0 {name=l203 sig_type=std_logic lab=c}
T {slave DICE ring s1 -> s2 -> s3 -> s4 -> s1} 980 250 0 0 0.3 0.3 {}
T {sk up by s(k-1), down by s(k+1); the outer wires close the ring} 980 290 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 460 0 0 {name=MP31 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 660 0 1 {name=MN31 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1120 430 1120 410 {lab=VDD}
C {lab_pin.sym} 1120 410 0 1 {name=l204 sig_type=std_logic lab=VDD}
N 1120 690 1120 710 {lab=VSS}
C {lab_pin.sym} 1120 710 0 1 {name=l205 sig_type=std_logic lab=VSS}
N 1120 460 1150 460 {lab=VDD}
C {lab_pin.sym} 1150 460 0 1 {name=l206 sig_type=std_logic lab=VDD}
N 1120 660 1090 660 {lab=VSS}
C {lab_pin.sym} 1090 660 0 0 {name=l207 sig_type=std_logic lab=VSS}
N 1120 490 1120 520 {lab=s1}
N 1120 520 1120 560 {lab=s1}
N 1120 560 1120 600 {lab=s1}
N 1120 600 1120 630 {lab=s1}
N 1120 560 1080 560 {lab=s1}
C {lab_pin.sym} 1080 560 0 0 {name=l208 sig_type=std_logic lab=s1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 460 0 0 {name=MP32 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 660 0 1 {name=MN32 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1380 430 1380 410 {lab=VDD}
C {lab_pin.sym} 1380 410 0 1 {name=l209 sig_type=std_logic lab=VDD}
N 1380 690 1380 710 {lab=VSS}
C {lab_pin.sym} 1380 710 0 1 {name=l210 sig_type=std_logic lab=VSS}
N 1380 460 1410 460 {lab=VDD}
C {lab_pin.sym} 1410 460 0 1 {name=l211 sig_type=std_logic lab=VDD}
N 1380 660 1350 660 {lab=VSS}
C {lab_pin.sym} 1350 660 0 0 {name=l212 sig_type=std_logic lab=VSS}
N 1380 490 1380 520 {lab=s2}
N 1380 520 1380 560 {lab=s2}
N 1380 560 1380 600 {lab=s2}
N 1380 600 1380 630 {lab=s2}
N 1380 560 1340 560 {lab=s2}
C {lab_pin.sym} 1340 560 0 0 {name=l213 sig_type=std_logic lab=s2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 460 0 0 {name=MP33 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 660 0 1 {name=MN33 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1640 430 1640 410 {lab=VDD}
C {lab_pin.sym} 1640 410 0 1 {name=l214 sig_type=std_logic lab=VDD}
N 1640 690 1640 710 {lab=VSS}
C {lab_pin.sym} 1640 710 0 1 {name=l215 sig_type=std_logic lab=VSS}
N 1640 460 1670 460 {lab=VDD}
C {lab_pin.sym} 1670 460 0 1 {name=l216 sig_type=std_logic lab=VDD}
N 1640 660 1610 660 {lab=VSS}
C {lab_pin.sym} 1610 660 0 0 {name=l217 sig_type=std_logic lab=VSS}
N 1640 490 1640 520 {lab=s3}
N 1640 520 1640 560 {lab=s3}
N 1640 560 1640 600 {lab=s3}
N 1640 600 1640 630 {lab=s3}
N 1640 560 1600 560 {lab=s3}
C {lab_pin.sym} 1600 560 0 0 {name=l218 sig_type=std_logic lab=s3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 460 0 0 {name=MP34 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 660 0 1 {name=MN34 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1900 430 1900 410 {lab=VDD}
C {lab_pin.sym} 1900 410 0 1 {name=l219 sig_type=std_logic lab=VDD}
N 1900 690 1900 710 {lab=VSS}
C {lab_pin.sym} 1900 710 0 1 {name=l220 sig_type=std_logic lab=VSS}
N 1900 460 1930 460 {lab=VDD}
C {lab_pin.sym} 1930 460 0 1 {name=l221 sig_type=std_logic lab=VDD}
N 1900 660 1870 660 {lab=VSS}
C {lab_pin.sym} 1870 660 0 0 {name=l222 sig_type=std_logic lab=VSS}
N 1900 490 1900 520 {lab=s4}
N 1900 520 1900 560 {lab=s4}
N 1900 560 1900 600 {lab=s4}
N 1900 600 1900 630 {lab=s4}
N 1900 560 1860 560 {lab=s4}
C {lab_pin.sym} 1860 560 0 0 {name=l223 sig_type=std_logic lab=s4}
N 1120 520 1310 520 {lab=s1}
N 1310 520 1310 460 {lab=s1}
N 1310 460 1340 460 {lab=s1}
N 1380 600 1200 600 {lab=s2}
N 1200 600 1200 660 {lab=s2}
N 1200 660 1160 660 {lab=s2}
N 1380 520 1570 520 {lab=s2}
N 1570 520 1570 460 {lab=s2}
N 1570 460 1600 460 {lab=s2}
N 1640 600 1460 600 {lab=s3}
N 1460 600 1460 660 {lab=s3}
N 1460 660 1420 660 {lab=s3}
N 1640 520 1830 520 {lab=s3}
N 1830 520 1830 460 {lab=s3}
N 1830 460 1860 460 {lab=s3}
N 1900 600 1720 600 {lab=s4}
N 1720 600 1720 660 {lab=s4}
N 1720 660 1680 660 {lab=s4}
N 1900 520 1980 520 {lab=s4}
N 1980 520 1980 370 {lab=s4}
N 1980 370 1050 370 {lab=s4}
N 1050 370 1050 460 {lab=s4}
N 1050 460 1080 460 {lab=s4}
N 1120 600 1010 600 {lab=s1}
N 1010 600 1010 750 {lab=s1}
N 1010 750 2000 750 {lab=s1}
N 2000 750 2000 660 {lab=s1}
N 2000 660 1940 660 {lab=s1}
T {slave reset: s1, s3 up, s2, s4 down} 2240 250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 440 0 0 {name=MP35 l=0.13u w=0.46u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2380 410 2380 390 {lab=VDD}
C {lab_pin.sym} 2380 390 0 1 {name=l224 sig_type=std_logic lab=VDD}
N 2380 470 2380 490 {lab=s1}
C {lab_pin.sym} 2380 490 0 1 {name=l225 sig_type=std_logic lab=s1}
N 2380 440 2410 440 {lab=VDD}
C {lab_pin.sym} 2410 440 0 1 {name=l226 sig_type=std_logic lab=VDD}
N 2340 440 2310 440 {lab=RESET_B}
C {lab_pin.sym} 2310 440 0 0 {name=l227 sig_type=std_logic lab=RESET_B}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 440 0 0 {name=MP36 l=0.13u w=0.46u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2580 410 2580 390 {lab=VDD}
C {lab_pin.sym} 2580 390 0 1 {name=l228 sig_type=std_logic lab=VDD}
N 2580 470 2580 490 {lab=s3}
C {lab_pin.sym} 2580 490 0 1 {name=l229 sig_type=std_logic lab=s3}
N 2580 440 2610 440 {lab=VDD}
C {lab_pin.sym} 2610 440 0 1 {name=l230 sig_type=std_logic lab=VDD}
N 2540 440 2510 440 {lab=RESET_B}
C {lab_pin.sym} 2510 440 0 0 {name=l231 sig_type=std_logic lab=RESET_B}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 640 0 0 {name=MN35 l=0.13u w=0.46u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2380 610 2380 590 {lab=s2}
C {lab_pin.sym} 2380 590 0 1 {name=l232 sig_type=std_logic lab=s2}
N 2380 670 2380 690 {lab=VSS}
C {lab_pin.sym} 2380 690 0 1 {name=l233 sig_type=std_logic lab=VSS}
N 2380 640 2410 640 {lab=VSS}
C {lab_pin.sym} 2410 640 0 1 {name=l234 sig_type=std_logic lab=VSS}
N 2340 640 2310 640 {lab=rst}
C {lab_pin.sym} 2310 640 0 0 {name=l235 sig_type=std_logic lab=rst}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 640 0 0 {name=MN36 l=0.13u w=0.46u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2580 610 2580 590 {lab=s4}
C {lab_pin.sym} 2580 590 0 1 {name=l236 sig_type=std_logic lab=s4}
N 2580 670 2580 690 {lab=VSS}
C {lab_pin.sym} 2580 690 0 1 {name=l237 sig_type=std_logic lab=VSS}
N 2580 640 2610 640 {lab=VSS}
C {lab_pin.sym} 2610 640 0 1 {name=l238 sig_type=std_logic lab=VSS}
N 2540 640 2510 640 {lab=rst}
C {lab_pin.sym} 2510 640 0 0 {name=l239 sig_type=std_logic lab=rst}
T {outputs: Q = NOR(s3, rst), Q_N = !Q} 2760 250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 440 0 0 {name=MP40 l=0.13u w=2.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 580 0 0 {name=MN40 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2900 410 2900 390 {lab=nq}
C {lab_pin.sym} 2900 390 0 1 {name=l240 sig_type=std_logic lab=nq}
N 2900 610 2900 630 {lab=VSS}
C {lab_pin.sym} 2900 630 0 1 {name=l241 sig_type=std_logic lab=VSS}
N 2900 440 2930 440 {lab=VDD}
C {lab_pin.sym} 2930 440 0 1 {name=l242 sig_type=std_logic lab=VDD}
N 2900 580 2930 580 {lab=VSS}
C {lab_pin.sym} 2930 580 0 1 {name=l243 sig_type=std_logic lab=VSS}
N 2900 470 2900 510 {lab=Q}
N 2900 510 2900 550 {lab=Q}
N 2900 510 2970 510 {lab=Q}
C {lab_pin.sym} 2970 510 0 1 {name=l244 sig_type=std_logic lab=Q}
N 2860 440 2840 440 {lab=s3}
N 2840 440 2840 510 {lab=s3}
N 2840 510 2840 580 {lab=s3}
N 2840 580 2860 580 {lab=s3}
N 2840 510 2800 510 {lab=s3}
C {lab_pin.sym} 2800 510 0 0 {name=l245 sig_type=std_logic lab=s3}
C {sg13g2_pr/sg13_lv_pmos.sym} 3180 440 0 0 {name=MP41 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3180 580 0 0 {name=MN41 l=0.13u w=0.90u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3200 410 3200 390 {lab=VDD}
C {lab_pin.sym} 3200 390 0 1 {name=l246 sig_type=std_logic lab=VDD}
N 3200 610 3200 630 {lab=VSS}
C {lab_pin.sym} 3200 630 0 1 {name=l247 sig_type=std_logic lab=VSS}
N 3200 440 3230 440 {lab=VDD}
C {lab_pin.sym} 3230 440 0 1 {name=l248 sig_type=std_logic lab=VDD}
N 3200 580 3230 580 {lab=VSS}
C {lab_pin.sym} 3230 580 0 1 {name=l249 sig_type=std_logic lab=VSS}
N 3200 470 3200 510 {lab=Q_N}
N 3200 510 3200 550 {lab=Q_N}
N 3200 510 3270 510 {lab=Q_N}
C {lab_pin.sym} 3270 510 0 1 {name=l250 sig_type=std_logic lab=Q_N}
N 3160 440 3140 440 {lab=Q}
N 3140 440 3140 510 {lab=Q}
N 3140 510 3140 580 {lab=Q}
N 3140 580 3160 580 {lab=Q}
N 3140 510 3100 510 {lab=Q}
C {lab_pin.sym} 3100 510 0 0 {name=l251 sig_type=std_logic lab=Q}
T {second fingers of the clock inverters} 3500 -1150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -1000 0 0 {name=MP0B l=0.13u w=0.46u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -970 0 1 {name=l252 sig_type=std_logic lab=cb}
C {lab_pin.sym} 3620 -1030 0 1 {name=l253 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3620 -1000 0 1 {name=l254 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3580 -1000 0 0 {name=l255 sig_type=std_logic lab=CLK}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -860 0 0 {name=MN0B l=0.13u w=0.46u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -890 0 1 {name=l256 sig_type=std_logic lab=cb}
C {lab_pin.sym} 3620 -830 0 1 {name=l257 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3620 -860 0 1 {name=l258 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3580 -860 0 0 {name=l259 sig_type=std_logic lab=CLK}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 -1000 0 0 {name=MP1B l=0.13u w=0.46u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 -970 0 1 {name=l260 sig_type=std_logic lab=c}
C {lab_pin.sym} 3820 -1030 0 1 {name=l261 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3820 -1000 0 1 {name=l262 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3780 -1000 0 0 {name=l263 sig_type=std_logic lab=cb}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 -860 0 0 {name=MN1B l=0.13u w=0.46u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 -890 0 1 {name=l264 sig_type=std_logic lab=c}
C {lab_pin.sym} 3820 -830 0 1 {name=l265 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3820 -860 0 1 {name=l266 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3780 -860 0 0 {name=l267 sig_type=std_logic lab=cb}
T {Q = NOR(s3, rst): MP42 above MP40, MN42 beside MN40} 3500 250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 380 0 0 {name=MP42 l=0.13u w=2.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 410 0 1 {name=l268 sig_type=std_logic lab=nq}
C {lab_pin.sym} 3620 350 0 1 {name=l269 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3620 380 0 1 {name=l270 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3580 380 0 0 {name=l271 sig_type=std_logic lab=rst}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 580 0 0 {name=MN42 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 550 0 1 {name=l272 sig_type=std_logic lab=Q}
C {lab_pin.sym} 3620 610 0 1 {name=l273 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3620 580 0 1 {name=l274 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3580 580 0 0 {name=l275 sig_type=std_logic lab=rst}
