v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -80 80 80 {}
T {@symname} -75 -100 0 0 0.25 0.25 {}
T {@name} -75 85 0 0 0.25 0.25 {}
L 4 80 -40 100 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=Q dir=out}
T {Q} 75 -46 0 1 0.2 0.2 {}
L 4 80 -20 100 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=Q_N dir=out}
T {Q_N} 75 -26 0 1 0.2 0.2 {}
L 4 -100 -60 -80 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=CLK dir=in}
T {CLK} -75 -66 0 0 0.2 0.2 {}
L 4 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=D dir=in}
T {D} -75 -46 0 0 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=RESET_B dir=in}
T {RESET_B} -75 -26 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=SCD dir=in}
T {SCD} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=SCE dir=in}
T {SCE} -75 14 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=VDD dir=inout}
T {VDD} -75 34 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=VSS dir=inout}
T {VSS} -75 54 0 0 0.2 0.2 {}
