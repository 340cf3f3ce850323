v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 80 -40 80 70 {}
L 4 80 70 -80 70 {}
L 4 -80 70 -80 -40 {}
L 4 0 -60 0 -40 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
T {VDD} 0 -37 0 0 0.2 0.2 {hcenter=true}
L 4 0 70 0 90 {}
B 5 -2.5 87.5 2.5 92.5 {name=VSS dir=inout}
T {VSS} 0 55 0 0 0.2 0.2 {hcenter=true}
L 4 -100 -10 -80 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=V1 dir=in}
T {V1} -75 -16 0 0 0.2 0.2 {}
L 4 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=V2 dir=in}
T {V2} -75 4 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=VOUT dir=out}
T {VOUT} 75 -6 0 1 0.2 0.2 {}
L 4 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=VBN dir=in}
T {VBN} -75 24 0 0 0.2 0.2 {}
L 4 -100 50 -80 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=VBP dir=in}
T {VBP} -75 44 0 0 0.2 0.2 {}
L 4 80 30 100 30 {}
B 5 97.5 27.5 102.5 32.5 {name=VB30 dir=out}
T {VB30} 75 24 0 1 0.2 0.2 {}
T {@symname} -80 75 0 0 0.2 0.2 {}
T {@name} -80 -60 0 0 0.2 0.2 {}
