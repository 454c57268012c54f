v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {grpadff_drecl: dynamic-reference single-ended ECL receiver, Q2 follows C1 (LVS reference cells/receiver/receiver.cdl)} -400 -560 0 0 0.5 0.5 {}
T {all npn13G2 Nx=1 (we 0.07u, le 0.9u fixed); resistor bodies on VSS} -400 -510 0 0 0.3 0.3 {}
C {ipin.sym} -400 -350 0 0 {name=p1 lab=VIN}
C {opin.sym} -400 -310 0 0 {name=p2 lab=Q}
C {opin.sym} -400 -270 0 0 {name=p3 lab=QB}
C {ipin.sym} -400 -230 0 0 {name=p4 lab=VCS}
C {iopin.sym} -400 -190 0 0 {name=p5 lab=VCC_RX}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=VSS}
T {loads: R1 common, R3 / R4 collector loads} -80 -440 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=R1 w=1u l=2.15u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 -330 0 -360 {lab=VCC_RX}
C {lab_pin.sym} 0 -360 0 1 {name=l7 sig_type=std_logic lab=VCC_RX}
N 0 -270 0 -240 {lab=A}
C {lab_pin.sym} 0 -240 0 1 {name=l8 sig_type=std_logic lab=A}
C {sg13g2_pr/rppd.sym} 200 -300 0 0 {name=R3 w=1u l=2.65u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 200 -330 200 -360 {lab=A}
C {lab_pin.sym} 200 -360 0 1 {name=l9 sig_type=std_logic lab=A}
N 200 -270 200 -240 {lab=C1}
C {lab_pin.sym} 200 -240 0 1 {name=l10 sig_type=std_logic lab=C1}
C {sg13g2_pr/rppd.sym} 400 -300 0 0 {name=R4 w=1u l=2.65u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 400 -330 400 -360 {lab=A}
C {lab_pin.sym} 400 -360 0 1 {name=l11 sig_type=std_logic lab=A}
N 400 -270 400 -240 {lab=C3}
C {lab_pin.sym} 400 -240 0 1 {name=l12 sig_type=std_logic lab=C3}
T {cascodes (base A) over the differential pair} -80 -160 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 0 -50 0 0 {name=QC1 model=npn13G2 spiceprefix=X Nx=1}
N 20 -80 20 -110 {lab=C1}
C {lab_pin.sym} 20 -110 0 1 {name=l13 sig_type=std_logic lab=C1}
N 20 -20 20 10 {lab=X1}
C {lab_pin.sym} 20 10 0 1 {name=l14 sig_type=std_logic lab=X1}
N -20 -50 -60 -50 {lab=A}
C {lab_pin.sym} -60 -50 0 0 {name=l15 sig_type=std_logic lab=A}
N 20 -50 100 -50 {lab=VSS}
C {lab_pin.sym} 100 -50 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 300 -50 0 0 {name=QC3 model=npn13G2 spiceprefix=X Nx=1}
N 320 -80 320 -110 {lab=C3}
C {lab_pin.sym} 320 -110 0 1 {name=l17 sig_type=std_logic lab=C3}
N 320 -20 320 10 {lab=X3}
C {lab_pin.sym} 320 10 0 1 {name=l18 sig_type=std_logic lab=X3}
N 280 -50 240 -50 {lab=A}
C {lab_pin.sym} 240 -50 0 0 {name=l19 sig_type=std_logic lab=A}
N 320 -50 400 -50 {lab=VSS}
C {lab_pin.sym} 400 -50 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 200 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
N 20 170 20 140 {lab=X1}
C {lab_pin.sym} 20 140 0 1 {name=l21 sig_type=std_logic lab=X1}
N 20 230 20 260 {lab=EC}
C {lab_pin.sym} 20 260 0 1 {name=l22 sig_type=std_logic lab=EC}
N -20 200 -60 200 {lab=VIN}
C {lab_pin.sym} -60 200 0 0 {name=l23 sig_type=std_logic lab=VIN}
N 20 200 100 200 {lab=VSS}
C {lab_pin.sym} 100 200 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 300 200 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
N 320 170 320 140 {lab=X3}
C {lab_pin.sym} 320 140 0 1 {name=l25 sig_type=std_logic lab=X3}
N 320 230 320 260 {lab=EC}
C {lab_pin.sym} 320 260 0 1 {name=l26 sig_type=std_logic lab=EC}
N 280 200 240 200 {lab=REF}
C {lab_pin.sym} 240 200 0 0 {name=l27 sig_type=std_logic lab=REF}
N 320 200 400 200 {lab=VSS}
C {lab_pin.sym} 400 200 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {tail current source} -80 330 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 0 450 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
N 20 420 20 390 {lab=EC}
C {lab_pin.sym} 20 390 0 1 {name=l29 sig_type=std_logic lab=EC}
N 20 480 20 510 {lab=ET}
C {lab_pin.sym} 20 510 0 1 {name=l30 sig_type=std_logic lab=ET}
N -20 450 -60 450 {lab=VCS}
C {lab_pin.sym} -60 450 0 0 {name=l31 sig_type=std_logic lab=VCS}
N 20 450 100 450 {lab=VSS}
C {lab_pin.sym} 100 450 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 300 450 0 0 {name=RE w=0.5u l=1.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 300 420 300 390 {lab=ET}
C {lab_pin.sym} 300 390 0 1 {name=l33 sig_type=std_logic lab=ET}
N 300 480 300 510 {lab=VSS}
C {lab_pin.sym} 300 510 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {dynamic reference: level shift C1 -> REF} 620 -440 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 900 200 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
N 920 170 920 140 {lab=VCC_RX}
C {lab_pin.sym} 920 140 0 1 {name=l35 sig_type=std_logic lab=VCC_RX}
N 920 230 920 260 {lab=REF}
C {lab_pin.sym} 920 260 0 1 {name=l36 sig_type=std_logic lab=REF}
N 880 200 840 200 {lab=C1}
C {lab_pin.sym} 840 200 0 0 {name=l37 sig_type=std_logic lab=C1}
N 920 200 1000 200 {lab=VSS}
C {lab_pin.sym} 1000 200 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 900 450 0 0 {name=R2 w=0.5u l=11u model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 900 420 900 390 {lab=REF}
C {lab_pin.sym} 900 390 0 1 {name=l39 sig_type=std_logic lab=REF}
N 900 480 900 510 {lab=VSS}
C {lab_pin.sym} 900 510 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {output followers} 1180 -160 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1300 -50 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
N 1320 -80 1320 -110 {lab=VCC_RX}
C {lab_pin.sym} 1320 -110 0 1 {name=l41 sig_type=std_logic lab=VCC_RX}
N 1320 -20 1320 10 {lab=Q}
C {lab_pin.sym} 1320 10 0 1 {name=l42 sig_type=std_logic lab=Q}
N 1280 -50 1240 -50 {lab=C1}
C {lab_pin.sym} 1240 -50 0 0 {name=l43 sig_type=std_logic lab=C1}
N 1320 -50 1400 -50 {lab=VSS}
C {lab_pin.sym} 1400 -50 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1300 200 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
N 1320 170 1320 140 {lab=VCC_RX}
C {lab_pin.sym} 1320 140 0 1 {name=l45 sig_type=std_logic lab=VCC_RX}
N 1320 230 1320 260 {lab=QB}
C {lab_pin.sym} 1320 260 0 1 {name=l46 sig_type=std_logic lab=QB}
N 1280 200 1240 200 {lab=C3}
C {lab_pin.sym} 1240 200 0 0 {name=l47 sig_type=std_logic lab=C3}
N 1320 200 1400 200 {lab=VSS}
C {lab_pin.sym} 1400 200 0 1 {name=l48 sig_type=std_logic lab=VSS}
