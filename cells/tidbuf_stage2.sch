v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Common-source second stage on VSS} 60 -330 0 0 0.5 0.5 {}
T {mirror diode, L of 1 um
keeps the mirror pole high} 90 -170 0 0 0.2 0.2 {layer=8}
T {W/L 2 at about 20 uA holds v1
one Vgs up, above the fold's drain
(0.40 V at ff, 125 C, 0.50 V at ss)} 420 50 0 0 0.2 0.2 {layer=8}
T {matched to MP22} 880 -130 0 0 0.2 0.2 {layer=8}
T {20 uA load on VBN, built
from the fold sinks' finger} 880 70 0 0 0.2 0.2 {layer=8}
N 60 -240 780 -240 {lab=VDD}
N 320 -240 320 -130 {lab=VDD}
N 320 -100 310 -100 {lab=VDD}
N 310 -100 310 -130 {lab=VDD}
N 310 -130 320 -130 {lab=VDD}
N 60 220 780 220 {lab=VSS}
N 320 130 320 220 {lab=VSS}
N 320 100 330 100 {lab=VSS}
N 330 100 330 130 {lab=VSS}
N 330 130 320 130 {lab=VSS}
N 320 -70 320 70 {lab=N2}
N 60 100 280 100 {lab=V1}
N 780 -240 780 -130 {lab=VDD}
N 780 -100 790 -100 {lab=VDD}
N 790 -100 790 -130 {lab=VDD}
N 790 -130 780 -130 {lab=VDD}
N 780 130 780 220 {lab=VSS}
N 780 100 790 100 {lab=VSS}
N 790 100 790 130 {lab=VSS}
N 790 130 780 130 {lab=VSS}
N 780 -70 780 70 {lab=V2}
N 360 -100 740 -100 {lab=N2}
N 400 -100 400 -30 {lab=N2}
N 400 -30 320 -30 {lab=N2}
N 780 0 1000 0 {lab=V2}
N 60 180 700 180 {lab=VBN}
N 700 180 700 100 {lab=VBN}
N 700 100 740 100 {lab=VBN}
C {iopin.sym} 60 -240 0 1 {name=p0 lab=VDD}
C {iopin.sym} 60 220 0 1 {name=p1 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MN21 l=4u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -100 0 1 {name=MP22 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {ipin.sym} 60 100 0 0 {name=p4 lab=V1}
C {lab_wire.sym} 320 30 0 1 {name=l5 lab=N2}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -100 0 0 {name=MP23 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 100 0 0 {name=MN24 l=8u w=60u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {opin.sym} 1000 0 0 0 {name=p8 lab=V2}
C {ipin.sym} 60 180 0 0 {name=p9 lab=VBN}
