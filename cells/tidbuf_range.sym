v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -60 {}
L 4 0 -80 0 -60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
T {VDD} 0 -57 0 0 0.2 0.2 {hcenter=true}
L 4 0 80 0 100 {}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {VSS} 0 65 0 0 0.2 0.2 {hcenter=true}
L 4 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=RANGE dir=in}
T {RANGE} -75 -36 0 0 0.2 0.2 {}
L 4 -100 -10 -80 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=VBN dir=in}
T {VBN} -75 -16 0 0 0.2 0.2 {}
L 4 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=VB30 dir=in}
T {VB30} -75 4 0 0 0.2 0.2 {}
L 4 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=V1 dir=inout}
T {V1} -75 24 0 0 0.2 0.2 {}
L 4 -100 50 -80 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=RAC dir=inout}
T {RAC} -75 44 0 0 0.2 0.2 {}
L 4 80 -10 100 -10 {}
B 5 97.5 -12.5 102.5 -7.5 {name=CM2 dir=inout}
T {CM2} 75 -16 0 1 0.2 0.2 {}
L 4 80 10 100 10 {}
B 5 97.5 7.5 102.5 12.5 {name=CA2 dir=inout}
T {CA2} 75 4 0 1 0.2 0.2 {}
L 4 80 30 100 30 {}
B 5 97.5 27.5 102.5 32.5 {name=V1REP dir=out}
T {V1REP} 75 24 0 1 0.2 0.2 {}
T {@symname} -80 85 0 0 0.2 0.2 {}
T {@name} -80 -80 0 0 0.2 0.2 {}
