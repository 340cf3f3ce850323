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
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 0 -80 0 -60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
T {VDD} 0 -57 0 0 0.2 0.2 {hcenter=true}
L 4 0 60 0 80 {}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {VSS} 0 45 0 0 0.2 0.2 {hcenter=true}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=IREF dir=in}
T {IREF} -75 -6 0 0 0.2 0.2 {}
L 4 80 -30 100 -30 {}
B 5 97.5 -32.5 102.5 -27.5 {name=VBN dir=out}
T {VBN} 75 -36 0 1 0.2 0.2 {}
L 4 80 -10 100 -10 {}
B 5 97.5 -12.5 102.5 -7.5 {name=VBNC dir=out}
T {VBNC} 75 -16 0 1 0.2 0.2 {}
L 4 80 10 100 10 {}
B 5 97.5 7.5 102.5 12.5 {name=VBP dir=out}
T {VBP} 75 4 0 1 0.2 0.2 {}
L 4 80 30 100 30 {}
B 5 97.5 27.5 102.5 32.5 {name=VBPC dir=out}
T {VBPC} 75 24 0 1 0.2 0.2 {}
T {@symname} -80 65 0 0 0.2 0.2 {}
T {@name} -80 -80 0 0 0.2 0.2 {}
