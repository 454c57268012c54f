v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {grpadff_inv_1: inverter, Y = !A (LVS reference cells/inv/inv.cdl)} -400 -560 0 0 0.5 0.5 {}
T {MOS L = 0.13u, ng = 1, m = 1; one instance per layout finger} -400 -510 0 0 0.3 0.3 {}
C {opin.sym} -400 -350 0 0 {name=p1 lab=Y}
C {ipin.sym} -400 -310 0 0 {name=p2 lab=A}
C {iopin.sym} -400 -270 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 -230 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN0 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 170 20 140 {lab=Y}
C {lab_pin.sym} 20 140 0 1 {name=l2 sig_type=std_logic lab=Y}
N 20 230 20 260 {lab=VSS}
C {lab_pin.sym} 20 260 0 1 {name=l3 sig_type=std_logic lab=VSS}
N -20 200 -60 200 {lab=A}
C {lab_pin.sym} -60 200 0 0 {name=l4 sig_type=std_logic lab=A}
N 20 200 100 200 {lab=VSS}
C {lab_pin.sym} 100 200 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MP0 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -330 20 -360 {lab=VDD}
C {lab_pin.sym} 20 -360 0 1 {name=l6 sig_type=std_logic lab=VDD}
N 20 -270 20 -240 {lab=Y}
C {lab_pin.sym} 20 -240 0 1 {name=l7 sig_type=std_logic lab=Y}
N -20 -300 -60 -300 {lab=A}
C {lab_pin.sym} -60 -300 0 0 {name=l8 sig_type=std_logic lab=A}
N 20 -300 100 -300 {lab=VDD}
C {lab_pin.sym} 100 -300 0 1 {name=l9 sig_type=std_logic lab=VDD}
