v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 0 -100 0 -80 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
T {VDD} 0 -77 0 0 0.2 0.2 {hcenter=true}
L 4 0 80 0 100 {}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {VSS} 0 65 0 0 0.2 0.2 {hcenter=true}
L 4 -100 -50 -80 -50 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=INP dir=in}
T {INP} -75 -56 0 0 0.2 0.2 {}
L 4 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=INM dir=in}
T {INM} -75 -36 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=V1 dir=out}
T {V1} 75 -6 0 1 0.2 0.2 {}
L 4 -100 -10 -80 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=VBN dir=in}
T {VBN} -75 -16 0 0 0.2 0.2 {}
L 4 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=VBNC dir=in}
T {VBNC} -75 4 0 0 0.2 0.2 {}
L 4 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=VBP dir=in}
T {VBP} -75 24 0 0 0.2 0.2 {}
L 4 -100 50 -80 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=VBPC dir=in}
T {VBPC} -75 44 0 0 0.2 0.2 {}
T {@symname} -80 85 0 0 0.2 0.2 {}
T {@name} -80 -100 0 0 0.2 0.2 {}
