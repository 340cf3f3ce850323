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
L 4 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=VIN dir=in}
T {VIN} -75 -36 0 0 0.2 0.2 {}
L 4 -100 -10 -80 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=VTH dir=in}
T {VTH} -75 -16 0 0 0.2 0.2 {}
L 4 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=STROBE dir=in}
T {STROBE} -75 4 0 0 0.2 0.2 {}
L 4 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=TEST dir=in}
T {TEST} -75 24 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=DECISION dir=out}
T {DECISION} 75 -6 0 1 0.2 0.2 {}
T {@symname} -80 65 0 0 0.2 0.2 {}
T {@name} -80 -80 0 0 0.2 0.2 {}
