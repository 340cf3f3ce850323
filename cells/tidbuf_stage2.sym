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
L 4 80 -40 80 40 {}
L 4 80 40 -80 40 {}
L 4 -80 40 -80 -40 {}
L 4 0 -60 0 -40 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
T {VDD} 0 -37 0 0 0.2 0.2 {hcenter=true}
L 4 0 40 0 60 {}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {VSS} 0 25 0 0 0.2 0.2 {hcenter=true}
L 4 -100 -10 -80 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=V1 dir=in}
T {V1} -75 -16 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=V2 dir=out}
T {V2} 75 -6 0 1 0.2 0.2 {}
L 4 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=VBN dir=in}
T {VBN} -75 4 0 0 0.2 0.2 {}
T {@symname} -80 45 0 0 0.2 0.2 {}
T {@name} -80 -60 0 0 0.2 0.2 {}
