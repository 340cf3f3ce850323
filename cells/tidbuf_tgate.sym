v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 80 -50 80 50 {}
L 4 80 50 -80 50 {}
L 4 -80 50 -80 -50 {}
L 4 0 -70 0 -50 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
T {VDD} 0 -47 0 0 0.2 0.2 {hcenter=true}
L 4 0 50 0 70 {}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
T {VSS} 0 35 0 0 0.2 0.2 {hcenter=true}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VREF_IN dir=in}
T {VREF_IN} -75 -26 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VTEST dir=in}
T {VTEST} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=TEST dir=in}
T {TEST} -75 14 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=VINP dir=out}
T {VINP} 75 -6 0 1 0.2 0.2 {}
T {@symname} -80 55 0 0 0.2 0.2 {}
T {@name} -80 -70 0 0 0.2 0.2 {}
