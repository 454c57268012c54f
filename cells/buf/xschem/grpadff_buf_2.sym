v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -60 80 60 {}
T {@symname} -75 -80 0 0 0.25 0.25 {}
T {@name} -75 65 0 0 0.25 0.25 {}
L 4 80 -30 100 -30 {}
B 5 97.5 -32.5 102.5 -27.5 {name=X dir=out}
T {X} 75 -36 0 1 0.2 0.2 {}
L 4 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=A dir=in}
T {A} -75 -36 0 0 0.2 0.2 {}
L 4 -100 -10 -80 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=VDD dir=inout}
T {VDD} -75 -16 0 0 0.2 0.2 {}
L 4 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=VSS dir=inout}
T {VSS} -75 4 0 0 0.2 0.2 {}
