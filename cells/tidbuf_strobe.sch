v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Strobe buffer} 60 -320 0 0 0.5 0.5 {}
T {twice the NMOS} 280 -160 0 0 0.2 0.2 {layer=8}
T {light load on the bridge} 280 140 0 0 0.2 0.2 {layer=8}
T {twice the NMOS} 640 -160 0 0 0.2 0.2 {layer=8}
T {fan-out of four} 640 140 0 0 0.2 0.2 {layer=8}
T {wire load} 440 130 0 0 0.2 0.2 {layer=8}
T {wire load} 800 130 0 0 0.2 0.2 {layer=8}
N 260 -220 260 -110 {lab=VDD}
N 260 -80 270 -80 {lab=VDD}
N 270 -80 270 -110 {lab=VDD}
N 270 -110 260 -110 {lab=VDD}
N 260 110 260 220 {lab=VSS}
N 260 80 270 80 {lab=VSS}
N 270 80 270 110 {lab=VSS}
N 270 110 260 110 {lab=VSS}
N 260 -50 260 50 {lab=MID}
N 220 -80 180 -80 {lab=IN}
N 180 -80 180 80 {lab=IN}
N 180 80 220 80 {lab=IN}
N 60 0 180 0 {lab=IN}
N 620 -220 620 -110 {lab=VDD}
N 620 -80 630 -80 {lab=VDD}
N 630 -80 630 -110 {lab=VDD}
N 630 -110 620 -110 {lab=VDD}
N 620 110 620 220 {lab=VSS}
N 620 80 630 80 {lab=VSS}
N 630 80 630 110 {lab=VSS}
N 630 110 620 110 {lab=VSS}
N 620 -50 620 50 {lab=OUT}
N 580 -80 540 -80 {lab=MID}
N 540 -80 540 80 {lab=MID}
N 540 80 580 80 {lab=MID}
N 260 0 540 0 {lab=MID}
N 420 0 420 50 {lab=MID}
N 420 110 420 220 {lab=VSS}
N 620 0 900 0 {lab=OUT}
N 780 0 780 50 {lab=OUT}
N 780 110 780 220 {lab=VSS}
N 60 -220 620 -220 {lab=VDD}
N 60 220 780 220 {lab=VSS}
C {iopin.sym} 60 -220 0 1 {name=p0 lab=VDD}
C {iopin.sym} 60 220 0 1 {name=p1 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -80 0 0 {name=MAP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 80 0 0 {name=MAN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {ipin.sym} 60 0 0 0 {name=p4 lab=IN}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -80 0 0 {name=MBP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 80 0 0 {name=MBN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 330 0 0 0 {name=l7 lab=MID}
C {sg13g2_pr/cap_cpara.sym} 420 80 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 780 80 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {opin.sym} 900 0 0 0 {name=p10 lab=OUT}
