v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {NMOS output stage with feedforward} 60 -300 0 0 0.5 0.5 {}
T {five times MP21, sets the
quiescent current by ratio} 430 -110 0 0 0.2 0.2 {layer=8}
T {65 uA, gm3 near 1 mS
wide for a low saturation
voltage at 0.15 V out
short L for a small Cp2} 430 50 0 0 0.2 0.2 {layer=8}
N 60 -200 320 -200 {lab=VDD}
N 320 -200 320 -110 {lab=VDD}
N 320 -80 330 -80 {lab=VDD}
N 330 -80 330 -110 {lab=VDD}
N 330 -110 320 -110 {lab=VDD}
N 60 200 320 200 {lab=VSS}
N 320 200 320 110 {lab=VSS}
N 320 80 330 80 {lab=VSS}
N 330 80 330 110 {lab=VSS}
N 330 110 320 110 {lab=VSS}
N 320 -50 320 50 {lab=VOUT}
N 320 0 560 0 {lab=VOUT}
N 60 -80 280 -80 {lab=V1}
N 60 80 280 80 {lab=V2}
C {iopin.sym} 60 -200 0 1 {name=p0 lab=VDD}
C {iopin.sym} 60 200 0 1 {name=p1 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -80 0 0 {name=MP30 l=0.5u w=80u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 80 0 0 {name=MN3 l=0.25u w=44u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {opin.sym} 560 0 0 0 {name=p4 lab=VOUT}
C {ipin.sym} 60 -80 0 0 {name=p5 lab=V1}
C {ipin.sym} 60 80 0 0 {name=p6 lab=V2}
